# ----------------------------------------------------------------------------------------------
# __init__.py: fatmix production trim
# ----------------------------------------------------------------------------------------------
from .procedure import (
    TARGET_AC_OHM,
    TrimError,
    centre_target,
    check_sweep,
    choose_code,
    read_sweep,
    trim_file,
    write_sweep,
)

__all__ = ["TARGET_AC_OHM", "TrimError", "centre_target", "check_sweep", "choose_code", "read_sweep",
           "trim_file", "write_sweep"]
