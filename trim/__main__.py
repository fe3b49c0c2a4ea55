# ----------------------------------------------------------------------------------------------
# __main__.py: command line of the production trim
# ----------------------------------------------------------------------------------------------
import argparse
import sys

from .procedure import TARGET_AC_OHM, TrimError, trim_file


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m trim", description="fatmix production trim: the code "
                                     "whose LO-static Re(Zin) at 100 MHz lies nearest the target.")
    parser.add_argument("sweep", metavar="FILE", help="sweep file written by the bench driver")
    parser.add_argument("--target", metavar="OHM", type=float, default=TARGET_AC_OHM,
                        help=f"LO-static AC target in ohm (default TARGET_AC_OHM = {TARGET_AC_OHM:g})")

    # argparse exits 2 on a usage error, the same code as a rejected sweep
    args = parser.parse_args(argv)
    try:
        code = trim_file(args.sweep, args.target)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
