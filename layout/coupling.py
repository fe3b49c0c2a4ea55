# ----------------------------------------------------------------------------------------------
# coupling.py: LO coupling and net loads of the extracted core, side against side
# ----------------------------------------------------------------------------------------------
# A net's mirror swaps its p and n suffixes (g_p and g_n, op and on). The double-balanced quad
# cancels the LO at its outputs only while op couples equally to both LO lines, and on likewise,
# so each LO line is printed against each victim pair twice: against its mirror, which a layout
# symmetric about its axis balances, and against the other LO line on the same victim. The
# residue C(xp, yp) - C(xn, yp) - C(xp, yn) + C(xn, yn) is the differential part that the balun
# passes. The second table gives each net's total capacitance against its mirror's: the quad's
# common-source nodes swing at 2 f_LO, and an unequal load there commutates into f_LO.
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from reduce import joined, number  # noqa: E402

USAGE = "usage: python3 layout/coupling.py EXTRACTED.spice [AGGRESSOR_P:VICTIM_P ...]"
LO_NETS = ["xquad_g_p", "lo_p"]
VICTIMS = ["op", "rf_p", "s_p", "d1p", "xgm_d1p", "xgm_g1p", "xgm_g2p", "xgm_x2p"]
LOADS = ["op", "s_p", "d1p", "xgm_d1p", "xgm_g1p", "xgm_x2p", "xgm_g2p", "xgm_m2p", "if_p", "rf_p", "xquad_g_p", "lo_p"]



def mirror(net):
    if net in ("op", "on"):
        return {"op": "on", "on": "op"}[net]
    found = re.fullmatch(r"(.*[_\d])([pn])", net)
    if not found:
        return net
    return found[1] + {"p": "n", "n": "p"}[found[2]]


def couplings(text):
    """Coupling capacitors of the extracted core, summed by unordered net pair, in fF."""
    found = {}
    for line in joined(text):
        words = line.split()
        if len(words) < 4 or words[0][0] not in "cC":
            continue
        key = frozenset((words[1].lower(), words[2].lower()))
        found[key] = found.get(key, 0.0) + 1e15 * number(words[3])
    return found


def lo_table(found, pairs):
    def c(a, b):
        return found.get(frozenset((a, b)), 0.0)

    lines = [f"{'pair':<22}{'fF':>7}  {'mirror':<22}{'fF':>7}{'diff':>8}   "
             f"{'other LO line':<22}{'fF':>7}{'residue':>9}"]
    for aggressor, victim in pairs:
        ap, an, vp, vn = aggressor, mirror(aggressor), victim, mirror(victim)
        if not any(c(a, v) for a in (ap, an) for v in (vp, vn)):
            continue
        residue = c(ap, vp) - c(an, vp) - c(ap, vn) + c(an, vn)
        for (a, v), (b, w) in (((ap, vp), (an, vn)), ((ap, vn), (an, vp))):
            lines.append(f"{a + ', ' + v:<22}{c(a, v):7.3f}  {b + ', ' + w:<22}{c(b, w):7.3f}"
                         f"{c(a, v) - c(b, w):8.3f}   {b + ', ' + v:<22}{c(b, v):7.3f}"
                         + (f"{residue:9.3f}" if v == vp else ""))
    return "\n".join(lines)


def load_table(found, nets):
    total = {}
    for key, value in found.items():
        for net in key:
            total[net] = total.get(net, 0.0) + value
    lines = [f"{'net':<12}{'fF':>9}  {'mirror':<12}{'fF':>9}{'diff':>8}"]
    for net in nets:
        other = mirror(net)
        if net in total and other in total:
            lines.append(f"{net:<12}{total[net]:9.2f}  {other:<12}{total[other]:9.2f}{total[net] - total[other]:8.3f}")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        found = couplings(Path(argv[1]).read_text())
    except (OSError, ValueError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 2
    if not found:
        print(f"coupling: {argv[1]} has no capacitors", file=sys.stderr)
        return 2
    nets = {net for key in found for net in key}
    pairs = [tuple(arg.split(":")) for arg in argv[2:]] or [(a, v) for a in LO_NETS for v in VICTIMS]
    missing = [net for pair in pairs for net in pair if net not in nets]
    if argv[2:] and missing:
        print(f"coupling: {argv[1]} has no net {', '.join(missing)}", file=sys.stderr)
        return 2
    print(lo_table(found, [pair for pair in pairs if pair[0] in nets and pair[1] in nets]))
    print()
    print(load_table(found, LOADS))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
