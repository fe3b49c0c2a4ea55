# ----------------------------------------------------------------------------------------------
# stab.py: return ratio of the gm stage's feedback loop
# ----------------------------------------------------------------------------------------------
# Middlebrook's double injection at M2's gates: a series voltage probe between the sense path
# (y) and the gates (x), and a shunt current probe at x, both sides in antiphase.
#   Tv = -v_y / v_x,  Ti = i_y / i_x,  T = (Tv Ti - 1) / (Tv + Ti + 2)
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from mixer import BenchError, Core  # noqa: E402

CODES = (0, 16, 31)
UNITS = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


def schematic_m2_width():
    """Total width of one M2 in the schematic, which the probed devices must add up to."""
    text = (ROOT / "cells" / "gm_stage.spice").read_text()
    found = re.search(r"(?im)^xm2p\s.*\bw=([\d.]+)", text)
    if not found:
        raise BenchError("cells/gm_stage.spice has no xm2p with a width")
    return float(found[1])


def width_um(words):
    """A transistor line's total width: w, times m where the line multiplies."""
    multiplier = 1
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() == "m":
            multiplier = int(float(value))
    return multiplier * finger_width_um(words)


def finger_width_um(words):
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() == "w":
            number = re.fullmatch(r"([\d.eE+-]+)([a-zA-Z]?)", value)
            if number and number[2].lower() in UNITS:
                width = float(number[1]) * UNITS[number[2].lower()]
                # a bare number under a nanometre is in metres
                return width * 1e6 if width < 1e-3 else width
    raise BenchError(f"no width in device line: {' '.join(words)}")


def probed_netlist(text, core, expected_width):
    """The netlist with probes between the sense path and every device gated by g2p or g2n."""
    name = "fatmix_core" if core.extracted else "gm_stage"
    head = re.search(rf"(?im)^\.subckt\s+{name}\b.*$", text)
    end = re.search(r"(?im)^\.ends\b.*$", text[head.end():]) if head else None
    if not head or not end:
        raise BenchError(f"the netlist has no .subckt {name}")
    body = text[head.end():head.end() + end.start()]
    gates = {side: core.local(f"g2{side}", "xgm").lower() for side in "pn"}
    width = {"p": 0.0, "n": 0.0}
    lines = []
    for line in body.splitlines():
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xXmM" and "fet" in line.lower():
            side = next((s for s, gate in gates.items() if words[2].lower() == gate), None)
            if side:
                width[side] += width_um(words)
                words[2] = f"{gates[side]}_m"
                line = " ".join(words)
        lines.append(line)
    for side in "pn":
        if abs(width[side] / expected_width - 1) > 0.01:
            raise BenchError(f"the devices gated by {gates[side]} add up to {width[side]:.4g} um, "
                             f"not M2's {expected_width:.4g} um: a probe would miss part of the loop")
    probes = [
        "* stab probes: series voltage and shunt current at M2's gates",
        f"vzp {gates['p']}_m {gates['p']} dc 0 ac {{vinj}}", f"izp 0 {gates['p']}_m dc 0 ac {{iinj}}",
        f"vzn {gates['n']}_m {gates['n']} dc 0 ac {{-vinj}}", f"izn 0 {gates['n']}_m dc 0 ac {{-iinj}}",
    ]
    return text[:head.end()] + "\n" + "\n".join(probes + lines) + "\n" + text[head.end() + end.start():]


def deck(header, netlist, code, vdd, core):
    b = [(code >> k) & 1 for k in range(5)]
    block = "x1.xcore" if core.extracted else "x1.xcore.xgm"
    gate = core.net("g2p", "xgm")
    return "\n".join([
        "* fatmix stab: gm stage return ratio",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/cells/fatmix.spice"',
        ".param vinj=1 iinj=0",
        f"vsupply vdd 0 dc {vdd}",
        "x1 vdd 0 if_p if_n lo_p lo_n rf_p rf_n t4 t3 t2 t1 t0 l4 l3 l2 l1 l0 en fatmix",
        *[f"vt{k} t{k} 0 dc {b[k] * vdd}" for k in range(5)],
        "* LO-leakage DAC at code 16, no offset",
        *[f"vl{k} l{k} 0 dc {vdd if k == 4 else 0}" for k in range(5)],
        f"ven en 0 dc {vdd}",
        "rif if_p if_n 100",
        "rlop lo_p 0 50", "rlon lo_n 0 50",
        "rop rf_p rf_n 100",
        ".control",
        "op",
        "ac dec 50 100k 20g",
        f"let tv = -v({gate})/v({gate}_m)",
        "alterparam vinj=0", "alterparam iinj=1", "reset",
        "op",
        "ac dec 50 100k 20g",
        f"let iy = i(v.{block}.vzp)",
        "let ti = iy/(1 - iy)",
        "let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)",
        "wrdata stab.data real(t) imag(t)",
        ".endc",
        ".end", ""])


def margins(f, t):
    """Phase margin where |T| falls through 1 (180 if never) and gain margin where the phase
    crosses -180 degrees (if never, the least of -20 log |T|, a lower bound)."""
    mag = np.abs(t)
    phase = np.unwrap(np.angle(t)) * 180 / np.pi
    pm = 180.0
    for k in range(len(f) - 1):
        if mag[k] >= 1 > mag[k + 1]:
            frac = (mag[k] - 1) / (mag[k] - mag[k + 1])
            pm = min(pm, 180 + (phase[k] + frac * (phase[k + 1] - phase[k])))
    gm = None
    for k in range(len(f) - 1):
        for level in (-180.0, 180.0):
            if (phase[k] - level) * (phase[k + 1] - level) < 0:
                frac = (phase[k] - level) / (phase[k] - phase[k + 1])
                value = -20 * math.log10(mag[k] + frac * (mag[k + 1] - mag[k]))
                gm = value if gm is None else min(gm, value)
    if gm is None:
        gm = -20 * math.log10(mag.max())
    return pm, gm, 20 * math.log10(mag.max())


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        text = Path(netlist).read_text()
        core = Core(text)
        probed = folder / "cells_probed.spice"
        probed.write_text(probed_netlist(text, core, schematic_m2_width()))
    except (KeyError, BenchError) as error:
        print(f"stab: no figures: {error}", file=sys.stderr)
        return 1
    found = []
    for code in CODES:
        path = folder / f"stab{code}.sp"
        path.write_text(deck(header, probed, code, vdd, core))
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=900)
        (folder / f"stab{code}.log").write_text(done.stdout + done.stderr)
        if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b|transient op|singular|no such vector", done.stdout):
            print(f"stab: ngspice failed at code {code}; see {folder}/stab{code}.log", file=sys.stderr)
            return 1
        data = np.loadtxt(folder / "stab.data")
        (folder / "stab.data").rename(folder / f"stab{code}.data")
        f, t = data[:, 0], data[:, 1] + 1j * data[:, 3]
        if not np.all(np.isfinite(t)) or len(f) < 100:
            print(f"stab: the return ratio at code {code} is not finite", file=sys.stderr)
            return 1
        pm, gm, peak = margins(f, t)
        print(f"code {code}: pm {pm:.1f} deg, gm {gm:.1f} dB, |T| peak {peak:.1f} dB", file=sys.stderr)
        found.append((pm, gm, peak))
    print(f"phase_margin_deg = {min(x[0] for x in found):.4g}")
    print(f"gain_margin_db = {min(x[1] for x in found):.4g}")
    print(f"return_ratio_peak_db = {max(x[2] for x in found):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
