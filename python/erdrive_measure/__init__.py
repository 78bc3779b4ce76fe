from .fourier import fundamental
from .levels import code_from_levels, rising_crossing
from .power import (available_dbm, dbm_from_peak, differential_available_dbm, differential_emf,
                    gain_at_output)
from .stability import rollett, worst_stability
from .wrdata import read_wrdata

__all__ = [
    "available_dbm",
    "code_from_levels",
    "differential_available_dbm",
    "differential_emf",
    "dbm_from_peak",
    "fundamental",
    "gain_at_output",
    "read_wrdata",
    "rising_crossing",
    "rollett",
    "worst_stability",
]
