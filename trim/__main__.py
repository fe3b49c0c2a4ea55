# ----------------------------------------------------------------------------------------------
# __main__.py: command line of the production trim
# ----------------------------------------------------------------------------------------------
import argparse
import math
import sys

from . import lo_leak
from .procedure import TARGET_AC_OHM, TrimError, trim_file

LAYOUT_FAULT = 3

LO_EXITS = f"""exit status:
  0  code chosen (three reads) or checked (four reads), floor under the limit
  2  bad reads file, failed check read or usage error
  {LAYOUT_FAULT}  layout fault: the fitted floor is over the limit, which no DC trim reaches
"""


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["lo"]:
        return main_lo(argv[1:])

    parser = argparse.ArgumentParser(prog="python -m trim", description="fatmix production trim: the code "
                                     "whose LO-static Re(Zin) at 100 MHz lies nearest the target.",
                                     epilog="The LO-leakage trim runs as python -m trim lo FILE [--limit DBM] "
                                     "(python -m trim lo --help).")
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


def main_lo(argv):
    parser = argparse.ArgumentParser(prog="python -m trim lo", epilog=LO_EXITS,
                                     formatter_class=argparse.RawDescriptionHelpFormatter,
                                     description="fatmix LO-leakage trim: with the three first reads, the code at\n"
                                     "the vertex of the parabola of power through them; with the check read\n"
                                     "appended, that read checked against the fit.")
    parser.add_argument("reads", metavar="FILE", help="reads file written by the bench driver")
    parser.add_argument("--limit", metavar="DBM", type=float, default=lo_leak.LIMIT_DBM,
                        help=f"row limit on the fitted floor in dBm (default {lo_leak.LIMIT_DBM:g})")
    args = parser.parse_args(argv)
    if not math.isfinite(args.limit):
        print(f"trim lo: row limit {args.limit} is not a finite number of dBm", file=sys.stderr)
        return 2

    try:
        reads = lo_leak.read_reads(args.reads)
        if reads.check is None:
            fit = lo_leak.fit_file(args.reads)
            code, floor_dbm, vertex, check = fit.code, fit.floor_dbm, fit.vertex, None
        else:
            result = lo_leak.check_lo_code(args.reads, args.limit)
            code, floor_dbm, vertex = result.code, result.floor_dbm, result.vertex
            check = f"check = {result.fourth_dbm:.2f} dBm (fit {result.predicted_dbm:.2f} dBm)"
            if result.code != reads.check[0]:
                check += f"\nkept = code {result.code} ({result.code_dbm:.2f} dBm), which read less than the check"
    except TrimError as error:
        print(f"trim lo: {error}", file=sys.stderr)
        return 2

    print(f"code = {code}")
    print(f"floor = {floor_dbm:.2f} dBm")
    print(f"vertex = {vertex:.2f}" + ("" if -0.5 <= vertex <= 31.5 else " (beyond the DAC, clipped)"))
    if check:
        print(check)
    if floor_dbm > args.limit:
        print(f"trim lo: {args.reads}: layout fault: the fitted floor {floor_dbm:.2f} dBm is over the limit "
              f"{args.limit:g} dBm; the leakage left at the vertex is coupling in quadrature, which no DC "
              "trim reaches", file=sys.stderr)
        return LAYOUT_FAULT
    return 0


if __name__ == "__main__":
    sys.exit(main())
