# ----------------------------------------------------------------------------------------------
# reduce.py: extracted core with its parallel fingers merged
# ----------------------------------------------------------------------------------------------
# Magic writes one transistor a gate finger (710 in the core), which makes every whole-circuit
# transient five times slower. Fingers with the same terminals, model, width and length are
# written as one instance with m = count and mult = count: m multiplies the current and the
# charges, mult is the kit's own instance parameter that scales mismatch with the total area, and
# the per-finger width keeps the kit's narrow-width terms. Junction areas and perimeters are the
# fingers' sums shared out evenly, so every junction keeps its total. Capacitors and resistors are
# copied as they are.
import re
import sys
from collections import OrderedDict
from pathlib import Path

USAGE = "usage: python3 layout/reduce.py EXTRACTED.spice REDUCED.spice"
SCALE = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
JUNCTIONS = ("ad", "as", "pd", "ps")


class ReduceError(ValueError):
    """An extracted netlist that cannot be reduced."""


def number(text):
    low = text.lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if low.endswith(suffix):
            return float(low[:-len(suffix)]) * SCALE[suffix]
    return float(low)


def joined(text):
    """Continuation lines joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device(words):
    """(drain, gate, source, body, model, parameters) of a transistor line, or None."""
    if len(words) < 6 or words[0][0] not in "xX" or not MOS.match(words[5]):
        return None
    params = {}
    for word in words[6:]:
        key, sign, value = word.partition("=")
        if not sign:
            raise ReduceError(f"unparsed parameter {word!r} in: {' '.join(words)}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise ReduceError(f"no {key} in: {' '.join(words)}")
    if "m" in params or "nf" in params or "mult" in params:
        raise ReduceError(f"already multiplied: {' '.join(words)}")
    return words[1], words[2], words[3], words[4], words[5], params


def reduce(text):
    """The netlist with every group of parallel fingers written as one instance."""
    out, groups, count = [], None, 0
    for line in joined(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            groups = OrderedDict()
        elif head == ".ends" and groups is not None:
            for (model, drain, source, gate, body, width, length), total in groups.items():
                n = total["n"]
                shares = " ".join(f"{key}={total[key] / n:.6g}" for key in JUNCTIONS)
                out.append(f"XM{count} {drain} {gate} {source} {body} {model} w={width} l={length} "
                           f"{shares} m={n} mult={n}")
                count += 1
            groups = None
        found = device(words) if groups is not None else None
        if found is None:
            out.append(line)
            continue
        drain, gate, source, body, model, params = found
        first, second = sorted((drain, source))
        key = (model, first, second, gate, body, number(params["w"]), number(params["l"]))
        total = groups.setdefault(key, {"n": 0, **{k: 0.0 for k in JUNCTIONS}})
        values = {k: number(params.get(k, "0")) for k in JUNCTIONS}
        if drain != first:
            values = {"ad": values["as"], "as": values["ad"], "pd": values["ps"], "ps": values["pd"]}
        total["n"] += 1
        for k in JUNCTIONS:
            total[k] += values[k]
    if groups is not None:
        raise ReduceError("a .subckt has no .ends")
    return "\n".join(out) + "\n", count


def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        text = Path(argv[1]).read_text()
        reduced, count = reduce(text)
    except (OSError, ReduceError, ValueError) as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 2
    if count == 0:
        print(f"reduce: {argv[1]} has no transistors", file=sys.stderr)
        return 2
    Path(argv[2]).write_text(reduced)
    print(f"reduce: {argv[2]}: {count} transistor instances")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
