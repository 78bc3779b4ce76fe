from .compression import compression, gain_at_drive, next_code_steps
from .fourier import fundamental
from .large_signal import (am_pm, curve_tone_flatness, deviation_at_output,
                           efficiency_at_compression, gain_flatness, one_db_compression,
                           power_added_efficiency, saturated_output, small_signal_gain,
                           tone_flatness, worst)
from .levels import code_from_levels, rising_crossing, settling_time
from .power import (available_dbm, dbm_from_peak, differential_available_dbm, differential_emf,
                    gain_at_output)
from .records import read_records, write_records
from .stability import rollett, worst_stability
from .stress import peak_across, return_loss_db, swing_share
from .sweep_table import read_code_rows, write_code_rows
from .windows import carrier_window, window_mean
from .wrdata import read_wrdata

__all__ = [
    "am_pm",
    "available_dbm",
    "carrier_window",
    "code_from_levels",
    "compression",
    "curve_tone_flatness",
    "dbm_from_peak",
    "deviation_at_output",
    "differential_available_dbm",
    "differential_emf",
    "efficiency_at_compression",
    "fundamental",
    "gain_at_drive",
    "gain_at_output",
    "gain_flatness",
    "next_code_steps",
    "one_db_compression",
    "peak_across",
    "power_added_efficiency",
    "read_code_rows",
    "read_records",
    "read_wrdata",
    "return_loss_db",
    "rising_crossing",
    "rollett",
    "saturated_output",
    "settling_time",
    "small_signal_gain",
    "swing_share",
    "tone_flatness",
    "window_mean",
    "worst",
    "worst_stability",
    "write_code_rows",
    "write_records",
]
