# ----------------------------------------------------------------------------------------------
# derive.py: trim target centred on a whole zin run
# ----------------------------------------------------------------------------------------------
import sys
from pathlib import Path

from .procedure import TARGET_AC_OHM, TrimError, centre_target
from .spreads import ValuesError, read_values

USAGE       = "usage: python -m trim.derive build/signoff/fatmix.sim.zin/spec/values.csv"
TARGET_FILE = Path(__file__).with_name("target.py")
ROWS        = ("zin", "zin_mismatch")
RULE        = "# " + "-" * 94


def trimmed_values(path):
    """Trimmed LO-running Re(Zin) of every corner and sample of a whole zin run."""
    values = read_values(path, ROWS)
    for row in ROWS:
        if not values[row]:
            raise TrimError(f"{path}: no values of row {row}: the run must hold every corner and sample")
    return values


def main(argv):
    if len(argv) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        values = trimmed_values(argv[1])
        every = [v for row in ROWS for v in values[row].values()]
        target = centre_target(TARGET_AC_OHM, every)
    except (TrimError, ValuesError) as error:
        print(f"trim.derive: {error}", file=sys.stderr)
        return 2

    low, high = min(every), max(every)
    TARGET_FILE.write_text(
        f"{RULE}\n"
        "# target.py: trim target centred on a whole zin run\n"
        f"{RULE}\n"
        "# Written by make trim-target (python -m trim.derive); do not edit by hand.\n"
        "# LO-static AC value of differential Re(Zin) at 100 MHz that the trim aims at, scaled so that\n"
        "# the trimmed LO-running values of the corners and samples centre on 100 ohm.\n"
        f"# From {argv[1]}: {len(every)} values, {low:.2f} to {high:.2f} ohm, trimmed to {TARGET_AC_OHM:.4f} ohm.\n"
        f"TARGET_AC_OHM = {target:.4f}\n")
    print(f"TARGET_AC_OHM = {target:.4f} (from {TARGET_AC_OHM:.4f}: {len(every)} values, {low:.2f} to {high:.2f} ohm)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
