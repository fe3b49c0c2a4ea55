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
from .lo_leak import (
    FIRST_CODES,
    CheckReadError,
    Fit,
    LoTrimError,
    Result,
    append_read,
    check_lo_code,
    choose_lo_code,
    fit,
    read_reads,
    write_reads,
)

__all__ = ["TARGET_AC_OHM", "TrimError", "centre_target", "check_sweep", "choose_code", "read_sweep",
           "trim_file", "write_sweep",
           "FIRST_CODES", "CheckReadError", "Fit", "LoTrimError", "Result", "append_read", "check_lo_code",
           "choose_lo_code", "fit", "read_reads", "write_reads"]
