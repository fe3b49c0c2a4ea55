"""fatmix production trim: reads the 32-code AC sweep of Re(Zin) and returns the code (DR-10)."""

from .procedure import (
    TARGET_AC_OHM,
    TrimError,
    check_sweep,
    choose_code,
    derive_target,
    read_sweep,
    trim_file,
    write_sweep,
)

__all__ = ["TARGET_AC_OHM", "TrimError", "check_sweep", "choose_code", "derive_target", "read_sweep",
           "trim_file", "write_sweep"]
