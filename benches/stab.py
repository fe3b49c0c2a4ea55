"""stab: return ratio of the gm stage's local feedback loop (M1 -> s -> M2's gate -> port).

The loop is broken at M2's gates by Middlebrook's double injection: a copy of the netlist
gets a series voltage probe between the sense path and each M2 gate and a shunt current
probe at the gate (both sides, in antiphase, for the differential loop). Two AC runs give
    Tv = -v_y / v_x   (voltage injected; x = M2's gate side, y = the sense-path side)
    Ti =  i_y / i_x   (current injected into x; i_y flows on into the sense path)
and the return ratio T = (Tv Ti - 1) / (Tv + Ti + 2), exact for a single loop.
The whole macro runs (bias, DAC, LO held at its common mode through 50 ohm, 100 ohm
differential at the IF port, i.e. 50 ohm per side) at codes 0, 16 and 31; the worst margins
are printed. AC from 100 kHz (below the coupling corners) to 20 GHz.

phase_margin_deg: 180 + phase(T) where |T| falls through 1; 180 where |T| never reaches 1.
gain_margin_db: -20 log10 |T| where the phase of T crosses -180 degrees; where it never
crosses, the least of -20 log10 |T| over the sweep, which is a lower bound of the margin.

Usage (under the sign-off tool): python3 benches/stab.py
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CODES = (0, 16, 31)
GATE_LINE = re.compile(r"(?im)^(x\S*m2([pn]))\s+(\S+)\s+(\S+)\s+")


def probed_netlist(text):
    """The netlist with the probes at M2's gates, inside the gm_stage subcircuit."""
    head = re.search(r"(?im)^\.subckt\s+gm_stage\b.*$", text)
    end = re.search(r"(?im)^\.ends\b.*$", text[head.end():]) if head else None
    if not head or not end:
        raise SystemExit("stab: the netlist has no .subckt gm_stage")
    body = text[head.end():head.end() + end.start()]
    found = 0

    def cut(match):
        nonlocal found
        found += 1
        name, side, drain, gate = match[1], match[2].lower(), match[3], match[4]
        return f"{name} {drain} {gate}_m "

    body = GATE_LINE.sub(cut, body)
    if found != 2:
        raise SystemExit(f"stab: found {found} M2 devices in gm_stage, expected 2 (xm2p, xm2n)")
    probes = "\n".join([
        "* stab probes (bench copy only): series voltage and shunt current at M2's gates",
        "vzp g2p_m g2p dc 0 ac {vinj}", "izp 0 g2p_m dc 0 ac {iinj}",
        "vzn g2n_m g2n dc 0 ac {-vinj}", "izn 0 g2n_m dc 0 ac {-iinj}", ""])
    return text[:head.end()] + "\n" + probes + body.lstrip("\n") + text[head.end() + end.start():]


def deck(header, netlist, code, vdd):
    b = [(code >> k) & 1 for k in range(5)]
    return "\n".join([
        "* fatmix stab: gm stage return ratio",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/cells/fatmix.spice"',
        ".param vinj=1 iinj=0",
        f"vsupply vdd 0 dc {vdd}",
        "x1 vdd 0 if_p if_n lo_p lo_n rf_p rf_n t4 t3 t2 t1 t0 fatmix",
        *[f"vt{k} t{k} 0 dc {b[k] * vdd}" for k in range(5)],
        "rif if_p if_n 100",
        "rlop lo_p 0 50", "rlon lo_n 0 50",
        "rop rf_p rf_n 100",
        ".control",
        "op",
        "ac dec 50 100k 20g",
        "let tv = -v(x1.xcore.xgm.g2p)/v(x1.xcore.xgm.g2p_m)",
        "alterparam vinj=0", "alterparam iinj=1", "reset",
        "op",
        "ac dec 50 100k 20g",
        "let iy = i(v.x1.xcore.xgm.vzp)",
        "let ti = iy/(1 - iy)",
        "let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)",
        "wrdata stab.data real(t) imag(t)",
        ".endc",
        ".end", ""])


def margins(f, t):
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
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    probed = folder / "cells_probed.spice"
    probed.write_text(probed_netlist(Path(netlist).read_text()))
    found = []
    for code in CODES:
        path = folder / f"stab{code}.sp"
        path.write_text(deck(header, probed, code, vdd))
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=900)
        (folder / f"stab{code}.log").write_text(done.stdout + done.stderr)
        if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b|transient op|singular", done.stdout):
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
    worst = (min(f[0] for f in found), min(f[1] for f in found), max(f[2] for f in found))
    print(f"phase_margin_deg = {worst[0]:.4g}")
    print(f"gain_margin_db = {worst[1]:.4g}")
    print(f"return_ratio_peak_db = {worst[2]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
