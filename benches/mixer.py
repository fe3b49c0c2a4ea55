"""Whole-circuit bench driver for fatmix: the conv, zin and spur benches.

One ngspice session per run (so a mismatch sample stays the same sample throughout,
"fatmix: architecture and budgets", section Benches; DR-11), driven through ngspice's pipe mode:

  (a) trim: at 1.8 V and 27 C, LO held at its common mode, an AC sweep of all 32 codes
      gives Re(Zin) at 100 MHz; the production trim procedure (trim/) picks the code;
  (b) LO-running steady state: at the corner's supply and temperature, an operating
      point, then a short LO-only transient; the shift of the quad's source nodes sets
      .ic on the slow coupling nodes (M2's gates, the port) so that the measured run
      starts where the LO-running circuit settles (DR-2);
  (c) the measured transient: 10 ns of settling, then a window of whole periods of
      50 MHz (conv, zin: 20 ns; spur: 40 ns, run at two tone phases), with a floating
      100 ohm differential IF source and the balun model into 50 ohm.

Spectra are DFTs over the window, whose length is a whole number of periods of every
tone involved (LO 3.7 GHz, IF 100 MHz, supply tone 50 MHz), so no window is needed.

The run fails (exit 1, a message on stderr, no figure) on any ngspice error, an operating
point reached only through the transient fallback, a reference current off its live
value by more than 10% at t = 0, a drift of M2's current or of the port's common mode of
more than 1% across the window, or a measure that found nothing (DR-9, DR-2).

Usage (from the project's root, under the sign-off tool, which sets SIGNOFF_*):
    python3 benches/mixer.py conv|zin|spur
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from trim import procedure as trim  # noqa: E402  (the production trim procedure)

# ---- bench conditions ("fatmix: specification"; "fatmix: architecture and budgets", Benches) ----
F_LO = 3.7e9
F_IF = 100e6
F_TONE = 50e6
LO_EMF_PEAK = 0.447          # -3 dBm available per side from 50 ohm: 2*sqrt(2*50*0.5 mW)
R_SOURCE = 100.0             # floating differential IF source
R_LOAD = 50.0                # behind the balun
P_IF_DBM = {"conv": -27.0, "zin": -27.0, "spur": -20.0}
TONE_V = 0.020               # supply tone, spur bench only
SETTLE = 10e-9
WINDOW = {"conv": 20e-9, "zin": 20e-9, "spur": 40e-9}
T_STEP = 2e-12               # largest time step: 135 points a LO period
LO_ONLY = 40 / F_LO          # LO-only run for the steady state: 40 LO periods
TRIM_VDD, TRIM_TEMP = 1.8, 27.0
UNTRIMMED_CODE = 16
CODES = range(32)

# ---- probes (hierarchical names of the top instance x1 = fatmix) ----
CORE = "x1.xcore"
GM = f"{CORE}.xgm"
PROBE_IREF = "@m.x1.xbias.xmr.msky130_fd_pr__nfet_01v8[id]"
PROBE_M2 = {side: f"@m.{GM}.xm2{side}.msky130_fd_pr__nfet_01v8[id]" for side in "pn"}
SLOW_NODES = [f"{GM}.g2p", f"{GM}.g2n", "if_p", "if_n"]


class BenchError(Exception):
    """The run cannot give a figure; the message says why."""


def env(name, default=None):
    value = os.environ.get(name, default)
    if value is None:
        raise BenchError(f"{name} is not set: run this bench through the sign-off tool")
    return value


def dbm(amplitude_v, r=R_LOAD):
    """Power in dBm of a sine of this peak amplitude across r."""
    power = amplitude_v ** 2 / (2 * r)
    return 10 * math.log10(power / 1e-3) if power > 0 else -math.inf


def if_emf(p_dbm):
    """Peak EMF of a source of R_SOURCE that makes p_dbm available."""
    return math.sqrt(8 * R_SOURCE * 1e-3 * 10 ** (p_dbm / 10))


def bits(code):
    return {f"b{k}": (code >> k) & 1 for k in range(5)}


# ---- the deck ----

def deck_text(header, netlist, kind):
    tone = TONE_V if kind == "spur" else 0.0
    lines = [
        f"* fatmix whole-circuit bench: {kind}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/cells/fatmix.spice"',
        f'.include "{ROOT}/benches/balun.spice"',
        ".param vsup=1.8 ifamp=0 loamp=0 tone=0 tphase=0 "
        + " ".join(f"b{k}=0" for k in range(5)) + " "
        + " ".join(f"ic{n}=0" for n in range(len(SLOW_NODES))),
        "* rail: the supply (with the CPU's tone in the spur bench) through 0.5 ohm and 1 nH",
        "vsupply rail 0 dc {vsup} sin({vsup} {tone} %g 0 0 {tphase})" % F_TONE,
        "rrail rail rail1 0.5",
        "lrail rail1 vdd 1n",
        "x1 vdd 0 if_p if_n lo_p lo_n rf_p rf_n t4 t3 t2 t1 t0 fatmix",
        *[f"vt{k} t{k} 0 dc {{b{k}*vsup}}" for k in range(4, -1, -1)],
        "* IF: floating 100 ohm differential source (an ideal balun, as the reference design was measured)",
        "vif ifa ifb dc 0 ac 1 sin(0 {ifamp} %g)" % F_IF,
        "rifp ifa if_p 50",
        "rifn ifb if_n 50",
        "* LO: -3 dBm available per side from 50 ohm, antiphase",
        "vlop lop0 0 dc 0 sin(0 {loamp} %g)" % F_LO,
        "rlop lop0 lo_p 50",
        "vlon lon0 0 dc 0 sin(0 {-loamp} %g)" % F_LO,
        "rlon lon0 lo_n 50",
        "* output: the balun model into 50 ohm",
        "xbal rf_p rf_n out balun",
        "rload out 0 50",
        ".ic " + " ".join(f"v({node})={{ic{n}}}" for n, node in enumerate(SLOW_NODES)),
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---- ngspice in pipe mode ----

ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"no such vector|is not a valid|undefined parameter|unable to open|can't find|singular matrix")
FALLBACK = re.compile(r"(?i)transient op|starting transient.*op")


class Ngspice:
    def __init__(self, deck, folder):
        self.log = open(folder / "ngspice.log", "w")
        self.proc = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=folder, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.cmd("echo started")

    def cmd(self, *commands, check=True):
        """Send commands; return what ngspice printed for them. Errors raise BenchError."""
        self.count += 1
        marker = f"@@done{self.count}@@"
        for command in commands:
            self.proc.stdin.write(command + "\n")
        self.proc.stdin.write(f"echo {marker}\n")
        self.proc.stdin.flush()
        out = []
        for line in self.proc.stdout:
            self.log.write(line)
            if line.strip().endswith(marker) and not line.lstrip().startswith("ngspice"):
                break
            out.append(line)
        else:
            raise BenchError(f"ngspice stopped during: {'; '.join(commands)}")
        self.log.flush()
        text = "".join(out)
        if check and (bad := ERRORS.search(text)):
            line = text[bad.start():].split("\n")[0]
            raise BenchError(f"ngspice: {line.strip()} (during: {'; '.join(commands)})")
        if FALLBACK.search(text):
            raise BenchError("an operating point converged only through ngspice's transient fallback (DR-9)")
        return text

    def values(self, *expressions):
        """Print real expressions and read them back, in order."""
        text = self.cmd("print " + " ".join(expressions))
        found = re.findall(r"(?m)^\s*\S.*?\s=\s([-+0-9.eE]+(?:,[-+0-9.eE]+)?)\s*$", text)
        if len(found) != len(expressions):
            raise BenchError(f"could not read {expressions} from ngspice: {text.strip()[-300:]}")
        result = []
        for word in found:
            parts = [float(x) for x in word.split(",")]
            result.append(complex(parts[0], parts[1]) if len(parts) == 2 else parts[0])
        return result

    def close(self):
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
            self.proc.wait(timeout=30)
        except Exception:
            self.proc.kill()
        self.log.close()


def alter_code(spice, code, vdd):
    for k, bit in bits(code).items():
        spice.cmd(f"alter vt{k[1:]} dc={bit * vdd}")


def set_params(spice, **params):
    spice.cmd(*[f"alterparam {name}={value:.12g}" for name, value in params.items()], "reset")


def read_wrdata(path, count):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise BenchError(f"{path.name}: expected {count} vectors, found {data.shape}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def phasor(t, y, f, t0, t1, points=None):
    """Complex amplitude (peak) of frequency f in y over [t0, t1], a whole number of its periods."""
    n = points or int(round((t1 - t0) / 0.5e-12))
    grid = t0 + (t1 - t0) * np.arange(n) / n
    yy = np.interp(grid, t, y)
    return 2.0 / n * np.sum(yy * np.exp(-2j * np.pi * f * (grid - t0)))


def re_zin(t, d, t0, t1):
    """Differential Re(Zin) at the IF from the port's voltage and current phasors."""
    return (phasor(t, d["if_p"] - d["if_n"], F_IF, t0, t1) / phasor(t, -d["i_if"], F_IF, t0, t1)).real


def window_mean(t, y, t0, t1):
    n = int(round((t1 - t0) / 1e-12))
    grid = t0 + (t1 - t0) * np.arange(n) / n
    return float(np.mean(np.interp(grid, t, y)))


# ---- the run ----

def run(kind, folder):
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vdd, temp = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP"))
    corner = env("SIGNOFF_CORNER", "tt")
    figures = {}
    deck = folder / f"{kind}.sp"
    deck.write_text(deck_text(header, netlist, kind))

    spice = Ngspice(deck, folder)
    try:
        # (a) production trim: 1.8 V, 27 C, LO at its common mode (the LO sources sit at 0 V DC)
        spice.cmd(f"option temp={TRIM_TEMP}", f"alter vsupply dc={TRIM_VDD}")
        sweep = {}
        for code in CODES:
            alter_code(spice, code, TRIM_VDD)
            spice.cmd("op")
            spice.cmd(f"ac lin 1 {F_IF:g} {F_IF:g}")
            z, = spice.values("v(if_p,if_n)/(-i(vif))")
            sweep[code] = complex(z).real
        sweep_file = folder / "trim_sweep.txt"
        trim.write_sweep(sweep_file, sweep, {"corner": corner, "vdd": TRIM_VDD, "temp": TRIM_TEMP,
                                             "freq_hz": F_IF, "lo": "common-mode"})
        code = trim.trim_file(sweep_file)
        figures["code"] = code
        figures["re_zin_ac_ohm"] = sweep[code]
        figures["re_zin_ac_untrimmed_ohm"] = sweep[UNTRIMMED_CODE]
        if kind == "zin":
            # input reflection against 100 ohm from 10 to 510 MHz, trimmed, LO at common mode
            alter_code(spice, code, TRIM_VDD)
            spice.cmd("op", "ac lin 51 10meg 510meg")
            text = spice.cmd("let zz = v(if_p,if_n)/(-i(vif))",
                             "let gam = mag((zz - 100)/(zz + 100))", "print vecmax(gam)")
            gmax = float(re.search(r"=\s*([-+0-9.eE]+)", text.split("vecmax")[-1])[1])
            figures["s11_db"] = 20 * math.log10(gmax)

        def measured(code_now, label):
            """Steps (b) and (c) at the corner for one trim code; returns the transient's phasors."""
            loamp = LO_EMF_PEAK
            base = dict(vsup=vdd, ifamp=0.0, loamp=0.0, tone=0.0, tphase=0.0, **bits(code_now))
            base |= {f"ic{n}": 0.0 for n in range(len(SLOW_NODES))}
            # static operating point at the corner: the .ic must not act here, so read the op first
            set_params(spice, **base)
            spice.cmd("op")
            static = spice.values(*[f"v({node})" for node in SLOW_NODES],
                                  f"v({GM}.x2p)", f"v({GM}.x2n)", f"v({CORE}.s_p)", f"v({CORE}.s_n)")
            ics = dict(zip([f"ic{n}" for n in range(len(SLOW_NODES))], static[:4]))
            # (b) LO-only run from the static point, to find the mean shift of the sense nodes
            set_params(spice, **(base | ics | {"loamp": loamp}))
            spice.cmd(f"save v({GM}.x2p) v({GM}.x2n)", f"tran {T_STEP:g} {LO_ONLY:g} 0 {T_STEP:g}")
            spice.cmd(f"wrdata {folder}/lo_only.data v({GM}.x2p) v({GM}.x2n)")
            t, (x2p, x2n) = read_wrdata(folder / "lo_only.data", 2)
            t1 = LO_ONLY
            t0 = t1 - 20 / F_LO
            shift_p = window_mean(t, x2p, t0, t1) - static[4]
            shift_n = window_mean(t, x2n, t0, t1) - static[5]
            figures[f"s_shift_lo_mv{label}"] = 1e3 * (shift_p + shift_n) / 2
            ics["ic0"] = static[0] - shift_p
            ics["ic1"] = static[1] - shift_n
            return base | ics | {"loamp": loamp, "ifamp": if_emf(P_IF_DBM[kind])}

        def transient(params, window, name):
            set_params(spice, **params)
            vectors = ["v(out)", "v(if_p)", "v(if_n)", "i(vif)", "i(vsupply)", PROBE_M2["p"], PROBE_M2["n"], PROBE_IREF]
            stop = SETTLE + window
            spice.cmd("save " + " ".join(vectors), f"tran {T_STEP:g} {stop:g} 0 {T_STEP:g}")
            spice.cmd(f"wrdata {folder}/{name}.data " + " ".join(vectors))
            t, data = read_wrdata(folder / f"{name}.data", len(vectors))
            return t, dict(zip(["out", "if_p", "if_n", "i_if", "i_sup", "m2p", "m2n", "iref"], data)), stop

        def checks(t, d, stop, params):
            """DR-9 and DR-2 checks and the figures every whole-circuit run prints."""
            t0 = stop - WINDOW[kind]
            iref0 = abs(d["iref"][0])
            figures["i_ref_ua"] = 1e6 * iref0
            live = live_iref(folder, header, netlist, params)
            figures["i_live_ua"] = 1e6 * live
            if live <= 0 or abs(iref0 / live - 1) > 0.10:
                raise BenchError(f"the bias core's I_ref at t = 0 is {1e6 * iref0:.3g} uA, off its live value "
                                 f"{1e6 * live:.3g} uA by more than 10% (DR-9)")
            half = t0 + WINDOW[kind] / 2
            m2 = (d["m2p"] + d["m2n"]) / 2
            cm = (d["if_p"] + d["if_n"]) / 2
            for label, y in (("m2_drift_pct", m2), ("port_cm_drift_pct", cm)):
                first, second = window_mean(t, y, t0, half), window_mean(t, y, half, stop)
                figures[label] = 100 * abs(second - first) / abs(window_mean(t, y, t0, stop))
            sel = t >= t0
            figures["m2_min_ma"] = 1e3 * float(min(d["m2p"][sel].min(), d["m2n"][sel].min()))
            figures["port_cm_v"] = window_mean(t, cm, t0, stop)
            if figures["m2_drift_pct"] > 1 or figures["port_cm_drift_pct"] > 1:
                raise BenchError(f"unsettled: M2's current drifts {figures['m2_drift_pct']:.2f}% and the port's common "
                                 f"mode {figures['port_cm_drift_pct']:.2f}% across the window (limit 1%, DR-2)")
            return t0

        params = measured(code, "")
        if kind in ("conv", "zin"):
            t, d, stop = transient(params, WINDOW[kind], "run")
            t0 = checks(t, d, stop, params)
            p_if = P_IF_DBM[kind]
            out_usb = phasor(t, d["out"], F_LO + F_IF, t0, stop)
            out_lsb = phasor(t, d["out"], F_LO - F_IF, t0, stop)
            out_lo = phasor(t, d["out"], F_LO, t0, stop)
            figures["gain_db"] = dbm(abs(out_usb)) - p_if
            figures["lsb_db"] = dbm(abs(out_lsb)) - p_if
            figures["lo_leak_dbm"] = dbm(abs(out_lo))
            figures["pdc_mw"] = 1e3 * vdd * -window_mean(t, d["i_sup"], t0, stop)
            figures["re_zin_ohm"] = re_zin(t, d, t0, stop)
            if kind == "conv":
                figures |= op_table(spice, vdd, params)
            if kind == "zin":
                # untrimmed: the same measurement at code 16
                params16 = measured(UNTRIMMED_CODE, "_untrimmed")
                t, d, stop = transient(params16, WINDOW[kind], "run16")
                figures["re_zin_untrimmed_ohm"] = re_zin(t, d, stop - WINDOW[kind], stop)
        else:
            # spur: the tone at 0 and 90 degrees; each spur is A e^{jp} + B e^{-jp}, so the worst tone
            # phase gives |A| + |B| (second review of the plan, case 1: one fixed tone phase)
            runs = {}
            for phase in (0.0, 90.0):
                t, d, stop = transient(params | {"tone": TONE_V, "tphase": phase}, WINDOW[kind], f"run{int(phase)}")
                if phase == 0.0:
                    t0 = checks(t, d, stop, params)
                runs[phase] = {f: phasor(t, d["out"], f, t0, stop) for f in (F_LO + F_IF, F_LO - F_TONE, F_LO + F_TONE)}
            wanted = abs(runs[0.0][F_LO + F_IF] + runs[90.0][F_LO + F_IF]) / 2
            worst = 0.0
            for f, label in ((F_LO - F_TONE, "spur_3650_dbm"), (F_LO + F_TONE, "spur_3750_dbm")):
                s0, s90 = runs[0.0][f], runs[90.0][f]
                a, b = (s0 - 1j * s90) / 2, (s0 + 1j * s90) / 2
                figures[label] = dbm(abs(a) + abs(b))
                worst = max(worst, abs(a) + abs(b))
            figures["wanted_dbm"] = dbm(wanted)
            figures["rejection_db"] = dbm(wanted) - dbm(worst)
            # what a bench with one fixed tone phase would report (second review of the plan, case 1): for comparison only
            for phase in (0.0, 90.0):
                spurs = max(abs(runs[phase][F_LO - F_TONE]), abs(runs[phase][F_LO + F_TONE]))
                figures[f"rejection_phase{int(phase)}_db"] = dbm(abs(runs[phase][F_LO + F_IF])) - dbm(spurs)
    finally:
        spice.close()
    return figures


def op_table(spice, vdd, params):
    """The plan's headroom line at this corner (DR-1, DR-3), as figures of conv."""
    set_params(spice, **params | {"loamp": 0.0, "ifamp": 0.0})
    spice.cmd("op")
    names = {
        "op_v": f"v({CORE}.op)", "s_v": f"v({CORE}.s_p)", "tail_v": f"v({GM}.tail)",
        "sink_vds_v": "v(rf_p)", "dac_vds_v": "v(if_p)", "v_b2_v": "v(x1.v_b2)", "v_g1_v": "v(x1.v_g1)",
        "v_lo_v": "v(x1.v_lo)", "m1_vds_v": f"v({CORE}.s_p)-v({GM}.tail)",
    }
    table = dict(zip(names, spice.values(*names.values())))
    alter_code(spice, 31, vdd)
    spice.cmd("op")
    table["port_cm_code31_v"], b2 = spice.values("v(if_p)", "v(x1.v_b2)")
    table["v_b2_headroom_v"] = vdd - b2
    return table


def live_iref(folder, header, netlist, params):
    """The core's live value: an operating point forced towards the running state (.nodeset on the
    bias core's nodes), in a session of its own with the same models, seed and netlist (DR-9)."""
    deck = folder / "live.sp"
    text = deck_text(header, netlist, "live").replace(".end\n", "")
    values = " ".join(f"{k}={v:.12g}" for k, v in params.items() if not k.startswith("ic"))
    text += f".param {values}\n" + LIVE_NODESET + "\n.control\nop\nprint " + PROBE_IREF + "\n.endc\n.end\n"
    text = text.replace(".ic ", "* (no .ic here) ")
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "live.log").write_text(done.stdout + done.stderr)
    found = re.search(r"(?m)^\s*@m\S*\s*=\s*([-+0-9.eE]+)", done.stdout)
    if done.returncode != 0 or not found or ERRORS.search(done.stdout):
        raise BenchError(f"the forced-start run for the live reference current failed; see {folder}/live.log")
    return abs(float(found[1]))


# .nodeset towards the running state of the bias core (node names from cells/bias.spice)
LIVE_NODESET = ".nodeset v(x1.nb)=0.7"


def main(argv):
    if len(argv) != 2 or argv[1] not in WINDOW:
        print(__doc__.strip().split("\n")[-1], file=sys.stderr)
        return 2
    kind = argv[1]
    folder = Path(env("SIGNOFF_DIR", os.getcwd())).resolve()
    try:
        figures = run(kind, folder)
    except (BenchError, trim.TrimError) as error:
        print(f"{kind}: no figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            print(f"{kind}: no figures: {name} is not a finite number ({value})", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
