# ----------------------------------------------------------------------------------------------
# derive.py: trim target centred on a whole zin run
# ----------------------------------------------------------------------------------------------
import sys
from pathlib import Path

from .procedure import TARGET_AC_OHM, TrimError, centre_target, read_sweep
from .spreads import ValuesError, read_values

USAGE       = "usage: python -m trim.derive build/signoff/fatmix.sim.zin/spec/values.csv"
TARGET_FILE = Path(__file__).with_name("target.py")
ROWS        = ("zin", "zin_mismatch")
RULE        = "# " + "-" * 94
REACH_MARGIN = 0.3           # ohm over the highest code-31 value of the run's sweeps


def trimmed_values(path):
    """Trimmed LO-running Re(Zin) of every corner and sample of a whole zin run."""
    values = read_values(path, ROWS)
    for row in ROWS:
        if not values[row]:
            raise TrimError(f"{path}: no values of row {row}: the run must hold every corner and sample")
    return values


def reach(values_path):
    """The lowest target that every corner and sample of the run can still reach: the highest of
    their sweeps' smallest values (code 31), from the trim sweeps beside values.csv."""
    sweeps = sorted(Path(values_path).parent.glob("zin/*/trim_sweep.txt"))
    if not sweeps:
        raise TrimError(f"{values_path}: no trim sweeps beside it (zin/*/trim_sweep.txt)")
    return max(min(read_sweep(path).values()) for path in sweeps), len(sweeps)


def main(argv):
    if len(argv) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        values = trimmed_values(argv[1])
        every = [v for row in ROWS for v in values[row].values()]
        centred = centre_target(TARGET_AC_OHM, every)
        floor, count = reach(argv[1])
    except (TrimError, ValuesError) as error:
        print(f"trim.derive: {error}", file=sys.stderr)
        return 2

    # A centred target under a corner's code-31 value would leave that corner untrimmable, so
    # centring stops at the edge of reach.
    target = max(centred, floor + REACH_MARGIN)
    bound = "centred" if target == centred else f"held at {floor:.4f} + {REACH_MARGIN} ohm, the reach of {count} sweeps"
    low, high = min(every), max(every)
    TARGET_FILE.write_text(
        f"{RULE}\n"
        "# target.py: trim target centred on a whole zin run\n"
        f"{RULE}\n"
        "# Written by make trim-target (python -m trim.derive); do not edit by hand.\n"
        "# LO-static AC value of differential Re(Zin) at 100 MHz that the trim aims at, scaled so that\n"
        "# the trimmed LO-running values of the corners and samples centre on 100 ohm, and held\n"
        "# where that would put it under a corner's code-31 value.\n"
        f"# From {argv[1]}: {len(every)} values, {low:.2f} to {high:.2f} ohm, trimmed to {TARGET_AC_OHM:.4f} ohm;\n"
        f"# centred {centred:.4f} ohm, {bound}.\n"
        f"TARGET_AC_OHM = {target:.4f}\n")
    print(f"TARGET_AC_OHM = {target:.4f} (from {TARGET_AC_OHM:.4f}: {len(every)} values, {low:.2f} to {high:.2f} ohm; {bound})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
