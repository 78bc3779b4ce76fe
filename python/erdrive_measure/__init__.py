from .compression import compression, gain_at_drive, next_code_steps
from .fourier import fundamental
from .levels import code_from_levels, rising_crossing, settling_time
from .power import (available_dbm, dbm_from_peak, differential_available_dbm, differential_emf,
                    gain_at_output)
from .stability import rollett, worst_stability
from .stress import peak_across, return_loss_db, swing_share
from .sweep_table import read_code_rows, write_code_rows
from .wrdata import read_wrdata

__all__ = [
    "available_dbm",
    "code_from_levels",
    "compression",
    "differential_available_dbm",
    "differential_emf",
    "dbm_from_peak",
    "fundamental",
    "gain_at_drive",
    "gain_at_output",
    "next_code_steps",
    "read_code_rows",
    "read_wrdata",
    "peak_across",
    "rising_crossing",
    "return_loss_db",
    "rollett",
    "swing_share",
    "settling_time",
    "worst_stability",
    "write_code_rows",
]
