# ----------------------------------------------------------------------------------------------
# mixer.py: whole-circuit driver of the conv, zin and spur benches
# ----------------------------------------------------------------------------------------------
import contextlib
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import device_voltages  # noqa: E402
from trim import lo_leak  # noqa: E402
from trim import procedure as trim  # noqa: E402

USAGE = "usage: python3 benches/mixer.py conv|zin|spur|flat   (under signoff, which sets SIGNOFF_*)"

# ---- bench conditions ----------------------------------------------------------------------
F_LO         = 3.7e9
F_IF         = 100e6
F_TONE       = 50e6
LO_EMF_PEAK  = 0.447          # -3 dBm available per side from 50 ohm
R_SOURCE     = 100.0          # floating differential IF source
R_LOAD       = 50.0           # behind the balun
P_IF_DBM     = {"conv": -27.0, "zin": -27.0, "spur": -20.0, "flat": -27.0}
TONE_V       = 0.020
SETTLE       = 10e-9
WINDOW       = {"conv": 20e-9, "zin": 20e-9, "spur": 40e-9, "flat": 100e-9}
F_FLAT       = (10e6, 100e6, 510e6)   # the flat window holds whole periods of each
T_STEP       = 6e-12          # 45 points a LO period: the step study, characterisation note section 11
LO_ONLY      = 40 / F_LO
TRIM_VDD     = 1.8
TRIM_TEMP    = 27.0
UNTRIMMED    = 16
CODES        = range(32)
RF_COPY_V    = 0.05           # across the copies of RF, near M2's own drop
EN_EDGE      = 0.2e-9
EN_FALL      = 20e-9          # en's first edge in the power-mode runs
OFF_TIME     = 5e-6           # off this long before the wake: the coupling caps empty in 3 us
R_EN_DRIVE   = 1e3            # output resistance of the register cell driving en
LO_SETTLE    = 2e-9           # LO-leakage read: LO alone from the static point
LO_WINDOW    = 8 / F_LO
LO_ROW_DBM   = -55.0          # a fitted floor over this is a layout fault

CORE = "x1.xcore"
# M1's drains are ports of the core, so ngspice names them by fatmix's nets
M1_DRAIN = ("x1.lod_p", "x1.lod_n")
PROBE_IREF = "@m.x1.xbias.xmr.msky130_fd_pr__nfet_01v8[id]"


class BenchError(Exception):
    """The run cannot give a figure; the message says why."""


def env(name, default=None):
    value = os.environ.get(name, default)
    if value is None:
        raise BenchError(f"{name} is not set: run this bench through the sign-off tool")
    return value


def transient_step():
    """The step of the LO-only run and the measured transients: T_STEP, or the step_ps that a row
    sets (at = {step_ps = [...]}) to judge a figure at more than one step. The LO-leakage trim's
    reads keep T_STEP, so the codes do not move with it."""
    text = os.environ.get("SIGNOFF_STEP_PS")
    if text is None:
        return T_STEP
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_STEP_PS = {text!r} is not a step in ps") from None
    if not (math.isfinite(value) and value > 0):
        raise BenchError(f"SIGNOFF_STEP_PS = {text!r} is not a positive step in ps")
    return value * 1e-12


def dbm(amplitude_v, r=R_LOAD):
    power = amplitude_v ** 2 / (2 * r)
    return 10 * math.log10(power / 1e-3) if power > 0 else -math.inf


def if_emf(p_dbm):
    """Peak EMF of an R_SOURCE source that makes p_dbm available."""
    return math.sqrt(8 * R_SOURCE * 1e-3 * 10 ** (p_dbm / 10))


def bits(code, prefix="b"):
    """The deck's parameters of a 5-bit code: b0 to b4 for the match trim, l0 to l4 (prefix l) for
    the LO-leakage trim."""
    return {f"{prefix}{k}": (code >> k) & 1 for k in range(5)}


# ---- the core's inner nets -----------------------------------------------------------------

class Core:
    """Inner nets of fatmix_core by their schematic names. The schematic keeps the blocks as
    instances (x1.xcore.xgm.g2p); the extraction is flat and joins instance and net with an
    underscore (x1.xcore.xgm_g2p), and keeps only the nets that the layout labels."""

    def __init__(self, netlist_text):
        self.text = netlist_text
        self.body = self.subckt("fatmix_core")
        self.extracted = not re.search(r"(?im)^x\S*\s.*\sgm_stage\s*$", self.body)

    def subckt(self, name):
        found = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)^\.ends", self.text)
        if not found:
            raise BenchError(f"the netlist has no .subckt {name}")
        return found[1]

    def local(self, name, block=None):
        """The net's name inside fatmix_core (extracted) or inside its block (schematic)."""
        if block is None or not self.extracted:
            return name
        return f"{block}_{name}"

    def net(self, name, block=None):
        if block is None:
            return f"{CORE}.{name}"
        if not self.extracted:
            return f"{CORE}.{block}.{name}"
        local = self.local(name, block)
        if not re.search(rf"(?i)(?<![\w.]){re.escape(local)}(?![\w.])", self.body):
            raise BenchError(f"the extracted core has no net {local}: label {block}/{name} in the layout")
        return f"{CORE}.{local}"

    def rf_copies(self, side):
        """Copies of M2's source resistors (RF) of one side, placed between rfcopy_<side> and 0."""
        ends = {self.local(f"m2{side}", "xgm").lower(), f"if_{side}"}
        text = self.body if self.extracted else self.subckt("gm_stage")
        copies = []
        for line in text.splitlines():
            words = line.split()
            if len(words) < 5 or words[0][0] not in "xX" or {w.lower() for w in words[1:3]} != ends:
                continue
            model = next((k for k, w in enumerate(words) if "res_high_po" in w), None)
            if model is not None:
                copies.append(f"{words[0]}_copy{side} rfcopy_{side} 0 0 " + " ".join(words[model:]))
        if not copies:
            raise BenchError(f"no res_high_po between m2{side} and if_{side} in the core")
        return copies


def slow_nodes(core, carried=()):
    """The slow nodes that .ic sets: M2's gates and the port, then the carried nodes of a bench
    that takes a state from one run into the next, each a node of the deck or a (net, block) of
    the core."""
    nodes = [core.net("g2p", "xgm"), core.net("g2n", "xgm"), "if_p", "if_n"]
    return nodes + [node if isinstance(node, str) else core.net(*node) for node in carried]


# ---- the deck ------------------------------------------------------------------------------

def other_blocks(core):
    """The bias block, the two DACs and the clamp from their own files where the netlist lacks them (the
    core's own configuration lists fatmix_core alone)."""
    return [f'.include "{ROOT}/cells/{name}.spice"' for name in ("bias", "trim_dac", "lo_dac", "clamp")
            if not re.search(rf"(?im)^\.subckt\s+{name}\b", core.text)]


def deck_text(header, netlist, kind, core, top=None, probes=(), if_grounded=False, carried=()):
    """The whole-circuit deck. top takes the place of the top level: with probes, a copy whose
    subcircuits bring the named inner nets of the core out as ports, and the lines in probes are
    added. With if_grounded, the IF source's two halves are referred to ground, which loads the
    port's common mode with 50 ohm a side. carried adds to the nodes that .ic sets."""
    tone = TONE_V if kind == "spur" else 0.0
    slow = slow_nodes(core, carried)
    lines = [
        f"* fatmix whole-circuit bench: {kind}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *other_blocks(core),
        f'.include "{top or ROOT / "cells" / "fatmix.spice"}"',
        f'.include "{ROOT}/benches/balun.spice"',
        ".param vsup=1.8 ifamp=0 fif=%g flo=%g loamp=0 tone=0 tphase=0 acif=1 acrail=0 en0=1 en1=1 en2=1 ten=1n ten2=2n "
        % (F_IF, F_LO)
        + " ".join(f"b{k}=0" for k in range(5)) + " "
        + " ".join(f"{name}={v}" for name, v in bits(lo_leak.NO_CURRENT, "l").items()) + " "
        + " ".join(f"ic{n}=0" for n in range(len(slow))),
        "* rail through 0.5 ohm and 1 nH",
        "vsupply rail 0 dc {vsup} ac {acrail} sin({vsup} {tone} %g 0 0 {tphase})" % F_TONE,
        "rrail rail rail1 0.5",
        "lrail rail1 vdd 1n",
        "x1 vdd 0 if_p if_n lo_p lo_n rf_p rf_n t4 t3 t2 t1 t0 l4 l3 l2 l1 l0 en "
        + "".join(f"q_{probe_name(net)} " for net in PROBE_NETS if probes) + "fatmix",
        *[f"vt{k} t{k} 0 dc {{b{k}*vsup}}" for k in range(4, -1, -1)],
        *[f"vl{k} l{k} 0 dc {{l{k}*vsup}}" for k in range(4, -1, -1)],
        "* en from a 1 kohm driver: en0 until ten, en1 until ten2, then en2, with %g ns edges" % (EN_EDGE * 1e9),
        "ven en_drive 0 dc {en0*vsup} pwl(0 {en0*vsup} {ten} {en0*vsup} {ten+%g} {en1*vsup} "
        "{ten2} {en1*vsup} {ten2+%g} {en2*vsup})" % (EN_EDGE, EN_EDGE),
        f"ren en_drive en {R_EN_DRIVE:g}",
        *(["* IF: 100 ohm differential source, its halves referred to ground (i(vif) is the p half's)",
            "vif ifa 0 dc 0 ac {acif/2} sin(0 {ifamp/2} {fif})",
            "eifn ifb 0 ifa 0 -1",
            "rifp ifa if_p 50",
            "rifn ifb if_n 50"] if if_grounded else
          ["* IF: floating 100 ohm differential source",
           "vif ifa ifb dc 0 ac {acif} sin(0 {ifamp} {fif})",
           "rifp ifa if_p 50",
           "rifn ifb if_n 50"]),
        "* LO: 50 ohm a side, antiphase",
        "vlop lop0 0 dc 0 sin(0 {loamp} {flo})",
        "rlop lop0 lo_p 50",
        "vlon lon0 0 dc 0 sin(0 {-loamp} {flo})",
        "rlon lon0 lo_n 50",
        "* balun into 50 ohm",
        "xbal rf_p rf_n out balun",
        "rload out 0 50",
        "* RF copies: M2's current is its drop over RF",
        *core.rf_copies("p"), *core.rf_copies("n"),
        f"vrfcopyp rfcopy_p 0 dc {RF_COPY_V}",
        f"vrfcopyn rfcopy_n 0 dc {RF_COPY_V}",
        *probes,
        ".ic " + " ".join(f"v({node})={{ic{n}}}" for n, node in enumerate(slow)),
        ".end",
    ]
    return "\n".join(lines) + "\n"


# The quad's inputs, outputs and switch gates, brought out for the model's block runs: nets of the
# core, or (block, net) inside one of its blocks.
PROBE_NETS = ("s_p", "s_n", "op", "on", ("xquad", "g_p"), ("xquad", "g_n"))


def probe_name(net):
    return net if isinstance(net, str) else f"{net[0]}_{net[1]}"


def with_ports(text, subckt, instance, nets, header=True):
    """A netlist whose .subckt gets the nets as extra ports at the end; with instance, that
    instance line inside it passes them on, before its subcircuit's name."""
    head = re.search(rf"(?im)^(\.subckt\s+{subckt}\b[^\n]*?)\s*$", text)
    if not head:
        raise BenchError(f"no .subckt {subckt} to bring {', '.join(nets)} out of")
    if re.match(r"\s*\n\+", text[head.end():]):
        raise BenchError(f".subckt {subckt} continues its ports on a '+' line: write its header on one line")
    if header:
        text = text[:head.start()] + head[1] + " " + " ".join(nets) + text[head.end():]
    if instance:
        line = re.search(rf"(?im)^({re.escape(instance[0])}\s[^\n]*?)\s+({instance[1]})\s*$", text)
        if not line:
            raise BenchError(f"no instance {instance[0]} of {instance[1]} in .subckt {subckt}")
        text = text[:line.start()] + f"{line[1]} {' '.join(nets)} {line[2]}" + text[line.end():]
    return text


def probe_deck_text(header, netlist, kind, core, folder, probes=()):
    """The deck with the probed nets as ports of copies of the netlist and the top level. The
    extraction is flat; in the schematic a block's net is first brought out of its block."""
    names = [probe_name(net) for net in PROBE_NETS]
    text = Path(netlist).read_text()
    if not core.extracted:
        blocks = {}
        for net in PROBE_NETS:
            if not isinstance(net, str):
                blocks.setdefault(net[0], []).append(net[1])
        for instance, nets in blocks.items():
            line = re.search(rf"(?im)^{instance}\s.*\s(\w+)\s*$", core.subckt("fatmix_core"))
            if not line:
                raise BenchError(f"fatmix_core has no instance {instance}")
            text = with_ports(text, line[1], None, nets)
            text = with_ports(text, "fatmix_core", (instance, line[1]), [f"{instance}_{net}" for net in nets],
                              header=False)
    body = Core(text).subckt("fatmix_core")
    for name in names:
        if not re.search(rf"(?i)(?<![\w.]){re.escape(name)}(?![\w.])", body):
            raise BenchError(f"fatmix_core has no net {name} to bring out")
    copy = folder / "cells_probed.spice"
    copy.write_text(with_ports(text, "fatmix_core", None, names))
    top = folder / "fatmix_probed.spice"
    top.write_text(with_ports((ROOT / "cells" / "fatmix.spice").read_text(), "fatmix", ("xcore", "fatmix_core"), names))
    return deck_text(header, copy, kind, core, top=top, probes=probes)


# ---- ngspice in pipe mode ------------------------------------------------------------------

ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"no such vector|is not a valid|undefined parameter|unable to open|can't find|singular matrix")
FALLBACK = re.compile(r"(?i)transient op|starting transient.*op")


class Ngspice:
    def __init__(self, deck, folder, log="ngspice.log"):
        self.log = open(folder / log, "w")
        self.proc = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=folder, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.cmd("echo started")

    def cmd(self, *commands, check=True):
        """Send commands and return what ngspice printed for them."""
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
            raise BenchError("an operating point converged only through ngspice's transient fallback")
        return text

    def values(self, *expressions):
        """Print real or complex expressions and read them back, in order."""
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


# ---- measures ------------------------------------------------------------------------------

def phasor(t, y, f, t0, t1, points=None):
    """Peak complex amplitude of f in y over [t0, t1], a whole number of its periods."""
    n = points or int(round((t1 - t0) / 0.5e-12))
    grid = t0 + (t1 - t0) * np.arange(n) / n
    yy = np.interp(grid, t, y)
    return 2.0 / n * np.sum(yy * np.exp(-2j * np.pi * f * (grid - t0)))


def re_zin(t, d, t0, t1):
    return (phasor(t, d["if_p"] - d["if_n"], F_IF, t0, t1) / phasor(t, -d["i_if"], F_IF, t0, t1)).real


def window_mean(t, y, t0, t1):
    n = int(round((t1 - t0) / 1e-12))
    grid = t0 + (t1 - t0) * np.arange(n) / n
    return float(np.mean(np.interp(grid, t, y)))


def worst_reflection_db(spice):
    """Largest |S11| against 100 ohm from 10 to 510 MHz at the present operating point."""
    spice.cmd("op", "ac lin 51 10meg 510meg")
    text = spice.cmd("let zz = v(if_p,if_n)/(-i(vif))",
                     "let gam = mag((zz - 100)/(zz + 100))", "print vecmax(gam)")
    found = re.search(r"=\s*([-+0-9.eE]+)", text.split("vecmax")[-1])
    if not found:
        raise BenchError(f"could not read the reflection from ngspice: {text.strip()[-200:]}")
    return 20 * math.log10(float(found[1]))


# ---- the run ------------------------------------------------------------------------------

class Session:
    """One ngspice session on the whole circuit at the corner that signoff sets: the production
    trim, the LO-running steady state at a code, and measured transients."""

    def __init__(self, kind, folder, probes=None, if_grounded=False, top=None, carried=(), name=None):
        """top takes the place of cells/fatmix.spice, carried adds to the slow nodes, and name
        (default kind) names the deck and, where it is not kind, the log of a second session."""
        self.kind, self.folder = kind, folder
        name = name or kind
        self.header, self.netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
        self.vdd, self.temp = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP"))
        self.corner = env("SIGNOFF_CORNER", "tt")
        self.step = transient_step()
        self.core = Core(Path(self.netlist).read_text())
        self.slow = slow_nodes(self.core, carried)
        self.sense = [self.core.net("x2p", "xgm"), self.core.net("x2n", "xgm")]
        self.m2_source = [self.core.net("m2p", "xgm"), self.core.net("m2n", "xgm")]
        self.figures = {}
        self.lo_code = lo_leak.NO_CURRENT
        deck = folder / f"{name}.sp"
        if probes is not None:
            deck.write_text(probe_deck_text(self.header, self.netlist, kind, self.core, folder, probes))
        else:
            deck.write_text(deck_text(self.header, self.netlist, kind, self.core, top=top, if_grounded=if_grounded,
                                      carried=carried))
        self.devices = device_voltages.deck_mosfets(deck, self.header)
        self.spice = Ngspice(deck, folder, "ngspice.log" if name == kind else f"ngspice_{name}.log")

    def close(self):
        self.spice.close()

    def trim(self):
        """Production trim at 1.8 V and 27 C, LO at its common mode; returns the code. The next
        reset brings back the corner's own temperature (the deck's .temp)."""
        spice, figures = self.spice, self.figures
        spice.cmd(f"option temp={TRIM_TEMP}", f"alter vsupply dc={TRIM_VDD}")
        sweep = {}
        for code in CODES:
            alter_code(spice, code, TRIM_VDD)
            spice.cmd("op")
            spice.cmd(f"ac lin 1 {F_IF:g} {F_IF:g}")
            z, = spice.values("v(if_p,if_n)/(-i(vif))")
            sweep[code] = complex(z).real
        sweep_file = self.folder / "trim_sweep.txt"
        trim.write_sweep(sweep_file, sweep, {"corner": self.corner, "vdd": TRIM_VDD, "temp": TRIM_TEMP,
                                             "freq_hz": F_IF, "lo": "common-mode"})
        code = trim.trim_file(sweep_file)
        figures["code"] = code
        figures["re_zin_ac_ohm"] = sweep[code]
        figures["re_zin_ac_untrimmed_ohm"] = sweep[UNTRIMMED]
        return code

    def base(self, code, lo_code=None):
        """Parameters of the corner's static point at one code and the session's LO-leakage code
        (or lo_code): LO, IF and tone off."""
        lo_code = self.lo_code if lo_code is None else lo_code
        params = dict(vsup=self.vdd, ifamp=0.0, loamp=0.0, tone=0.0, tphase=0.0, en0=1.0, en1=1.0, en2=1.0,
                      ten=EN_FALL, ten2=EN_FALL + OFF_TIME, **bits(code), **bits(lo_code, "l"))
        return params | {f"ic{n}": 0.0 for n in range(len(self.slow))}

    def lo_read(self, code, lo_code, at_trim):
        """Output power at f_LO (dBm) with the LO alone, from the static point at both codes, at
        the trim's 1.8 V and 27 C or at the corner. The slow nodes keep their static values over
        the few ns of the run, which the DC offset that the read depends on does not need."""
        spice = self.spice
        params = self.base(code, lo_code) | ({"vsup": TRIM_VDD} if at_trim else {})
        temperature = [f"option temp={TRIM_TEMP}"] if at_trim else []
        set_params(spice, **params)
        spice.cmd(*temperature, "op")
        static = self.state()
        ics = {f"ic{n}": value for n, value in enumerate(static[:len(self.slow)])}
        set_params(spice, **(params | ics | {"loamp": LO_EMF_PEAK}))
        stop = LO_SETTLE + LO_WINDOW
        spice.cmd(*temperature, "save v(out)", f"tran {T_STEP:g} {stop:g} 0 {T_STEP:g}")
        spice.cmd(f"wrdata {self.folder}/lo_read.data v(out)")
        t, (out,) = read_wrdata(self.folder / "lo_read.data", 1)
        return dbm(abs(phasor(t, out, F_LO, stop - LO_WINDOW, stop)))

    def zin_at_trim(self, code, lo_code):
        """LO-static Re(Zin) at 100 MHz at the trim's 1.8 V and 27 C."""
        set_params(self.spice, **(self.base(code, lo_code) | {"vsup": TRIM_VDD}))
        self.spice.cmd(f"option temp={TRIM_TEMP}", "op", f"ac lin 1 {F_IF:g} {F_IF:g}")
        z, = self.spice.values("v(if_p,if_n)/(-i(vif))")
        return complex(z).real

    def lo_trim(self, code):
        """Production LO-leakage trim after the match trim, at 1.8 V and 27 C: three reads, the
        procedure's choice, its check read. Sets the session's LO-leakage code and returns it; the
        untrimmed and trimmed leakage at the corner join the figures. A part whose reads the
        procedure refuses keeps the register's reset code, 16, as it would leave the tester, and
        is flagged in lo_trim_refused."""
        figures = self.figures
        reads = {lo: self.lo_read(code, lo, True) for lo in lo_leak.FIRST_CODES}
        if not all(math.isfinite(value) for value in reads.values()):
            raise BenchError(f"an LO-leakage read is not a finite number: {reads}")
        path = self.folder / "lo_reads.txt"
        lo_leak.write_reads(path, reads, {"corner": self.corner, "vdd": TRIM_VDD, "temp": TRIM_TEMP,
                                          "f_lo_hz": F_LO, "match_code": code})
        try:
            chosen = lo_leak.choose_lo_code(path)
            check = self.lo_read(code, chosen, True)
            if not math.isfinite(check):
                raise BenchError(f"the LO-leakage check read at code {chosen} is not a finite number")
            lo_leak.append_read(path, chosen, check)
            result = lo_leak.check_lo_code(path, LO_ROW_DBM)
        except lo_leak.LoTrimError as error:
            print(f"LO-leakage trim refused the part, code {lo_leak.NO_CURRENT} kept: {error}", file=sys.stderr)
            lo_code, trimmed_dbm = lo_leak.NO_CURRENT, reads[lo_leak.NO_CURRENT]
            figures["lo_trim_refused"] = 1
        else:
            lo_code, trimmed_dbm = result.code, result.code_dbm
            figures["lo_trim_refused"] = 0
            # a floor under the reads' own error (none left to see) is printed at the reads' floor
            figures["lo_floor_dbm"] = max(result.floor_dbm, lo_leak.READ_FLOOR_DBM)
            figures["lo_layout_fault"] = int(result.layout_fault)
        figures["lo_code"] = lo_code
        figures["lo_zin_shift_ohm"] = abs(self.zin_at_trim(code, lo_code)
                                          - self.zin_at_trim(code, lo_leak.NO_CURRENT))
        if self.vdd == TRIM_VDD and self.temp == TRIM_TEMP:
            figures["lo_leak_untrimmed_dbm"] = reads[lo_leak.NO_CURRENT]
            figures["lo_leak_trimmed_dbm"] = trimmed_dbm
        else:
            figures["lo_leak_untrimmed_dbm"] = self.lo_read(code, lo_leak.NO_CURRENT, False)
            figures["lo_leak_trimmed_dbm"] = self.lo_read(code, lo_code, False)
        self.lo_code = lo_code
        return lo_code

    def state(self):
        """Voltages of the slow nodes, then of the sense nodes, at the present operating point or
        at the end of the last transient."""
        return self.spice.values(*[f"v({node})" for node in self.slow], *[f"v({node})" for node in self.sense])

    def measured(self, code, label="", p_if_dbm=None, lo_emf=LO_EMF_PEAK, f_lo=None, start=None):
        """The corner's operating point and LO-running steady state at one code; returns the
        parameters of the measured transient and the RF copies' resistance a side. lo_emf and
        f_lo (default: the deck's flo) set the LO of the LO-only run and of the transient. start,
        a state() taken elsewhere, takes the place of the operating point's slow nodes."""
        spice, figures, slow, sense = self.spice, self.figures, self.slow, self.sense
        base = self.base(code)

        # static point at the corner, read before .ic can act
        set_params(spice, **base)
        spice.cmd("op")
        static = self.state() if start is None else list(start)
        ics = dict(zip([f"ic{n}" for n in range(len(slow))], static[:len(slow)]))
        self.static_ics = dict(ics)
        rf = [RF_COPY_V / abs(x) for x in spice.values("i(vrfcopyp)", "i(vrfcopyn)")]
        spice.cmd(f"ac lin 1 {F_IF:g} {F_IF:g}")
        z, = spice.values("v(if_p,if_n)/(-i(vif))")
        figures[f"re_zin_ac_corner{label}_ohm"] = complex(z).real
        if self.kind == "zin" and not label:
            figures["s11_db"] = worst_reflection_db(spice)
        sense_static = static[len(slow):]

        # LO-only run: the mean shift of the sense nodes sets M2's gates
        lo = {"loamp": lo_emf} | ({} if f_lo is None else {"flo": f_lo})
        lo_only = LO_ONLY if f_lo is None else 40 / f_lo
        set_params(spice, **(base | ics | lo))
        spice.cmd(f"save v({sense[0]}) v({sense[1]})", f"tran {self.step:g} {lo_only:g} 0 {self.step:g}")
        spice.cmd(f"wrdata {self.folder}/lo_only.data v({sense[0]}) v({sense[1]})")
        t, (xp, xn) = read_wrdata(self.folder / "lo_only.data", 2)
        t0 = lo_only - 20 / (f_lo or F_LO)
        shift_p = window_mean(t, xp, t0, lo_only) - sense_static[0]
        shift_n = window_mean(t, xn, t0, lo_only) - sense_static[1]
        figures[f"sense_shift_lo{label}_mv"] = 1e3 * (shift_p + shift_n) / 2
        ics["ic0"] = static[0] - shift_p
        ics["ic1"] = static[1] - shift_n
        p_if = P_IF_DBM[self.kind] if p_if_dbm is None else p_if_dbm
        return base | ics | lo | {"ifamp": if_emf(p_if)}, rf

    def transient(self, params, name, window, extra=(), settle=SETTLE, step=None, stress=False,
                  options=contextlib.nullcontext):
        """A measured transient: settle, then the window; returns time, vectors by name, stop.
        With stress, the device voltages over the window join the figures. options(spice) is a
        context that sets ngspice's options for the run alone. step defaults to the session's."""
        step = step or self.step
        set_params(self.spice, **params)
        vectors = ["v(out)", "v(if_p)", "v(if_n)", "i(vif)", "i(vsupply)",
                   f"v({self.m2_source[0]})", f"v({self.m2_source[1]})", PROBE_IREF, *extra]
        stop = settle + window
        saved = vectors + (device_voltages.vectors(self.devices) if stress else [])
        with options(self.spice):
            self.spice.cmd("save " + " ".join(saved), f"tran {step:g} {stop:g} 0 {step:g}")
        if stress:
            self.stress(name, (stop - window, stop))
        self.spice.cmd(f"wrdata {self.folder}/{name}.data " + " ".join(vectors))
        t, data = read_wrdata(self.folder / f"{name}.data", len(vectors))
        names = ["out", "if_p", "if_n", "i_if", "i_sup", "m2p_v", "m2n_v", "iref", *extra]
        return t, dict(zip(names, data)), stop

    def stress(self, name, window):
        """Largest |V_GS|, |V_GD|, |V_DS| and |V_GB| of every device over a window of the last
        transient, and the rail excess, kept as the worst of the bench's runs; the table goes to
        NAME.devices.txt."""
        measured = device_voltages.ngspice_maxima(self.spice, self.devices, window)
        found = device_voltages.report(self.devices, measured, self.folder / f"{name}.devices.txt", self.vdd)
        for figure, value in found.items():
            self.figures[figure] = max(value, self.figures.get(figure, value))

    def checks(self, t, d, stop, params, rf, window, label="", strict=True):
        """Bias alive at t = 0 and the window settled; the figures every run prints. Not strict,
        as in a window taken during a wake, a bias short of its live value at t = 0 and an
        unsettled window are printed rather than refused."""
        figures = self.figures
        t0 = stop - window
        iref0 = abs(d["iref"][0])
        figures[f"i_ref{label}_ua"] = 1e6 * iref0
        live = live_iref(self.folder, self.header, self.netlist, params, self.core)
        figures[f"i_live{label}_ua"] = 1e6 * live
        if live <= 0 or (strict and abs(iref0 / live - 1) > 0.10):
            raise BenchError(f"the bias core's I_ref at t = 0 is {1e6 * iref0:.3g} uA, off its live value "
                             f"{1e6 * live:.3g} uA by more than 10%")
        m2p = (d["m2p_v"] - d["if_p"]) / rf[0]
        m2n = (d["m2n_v"] - d["if_n"]) / rf[1]
        half = t0 + window / 2
        cm = (d["if_p"] + d["if_n"]) / 2
        for name, y in (("m2_drift", (m2p + m2n) / 2), ("port_cm_drift", cm)):
            first, second = window_mean(t, y, t0, half), window_mean(t, y, half, stop)
            figures[f"{name}{label}_pct"] = 100 * abs(second - first) / abs(window_mean(t, y, t0, stop))
        inside = t >= t0
        figures[f"m2_min{label}_ma"] = 1e3 * float(min(m2p[inside].min(), m2n[inside].min()))
        figures[f"m2_mean{label}_ma"] = 1e3 * window_mean(t, (m2p + m2n) / 2, t0, stop)
        figures[f"port_cm{label}_v"] = window_mean(t, cm, t0, stop)
        drift, port = figures[f"m2_drift{label}_pct"], figures[f"port_cm_drift{label}_pct"]
        if strict and (drift > 1 or port > 1):
            raise BenchError(f"unsettled: M2's current drifts {drift:.2f}% and the port's common "
                             f"mode {port:.2f}% across the window (limit 1%)")
        return t0


def run(kind, folder):
    session = Session(kind, folder)
    figures, window = session.figures, WINDOW[kind]
    try:
        code = session.trim()
        if kind == "zin":
            session.lo_trim(code)
        params, rf = session.measured(code)
        if kind in ("conv", "zin"):
            extra = ("v(rf_p)", "v(rf_n)") if kind == "conv" else ()
            t, d, stop = session.transient(params, "run", window, extra=extra, stress=kind == "conv")
            t0 = session.checks(t, d, stop, params, rf, window)
            p_if = P_IF_DBM[kind]
            figures["gain_db"] = dbm(abs(phasor(t, d["out"], F_LO + F_IF, t0, stop))) - p_if
            figures["lsb_db"] = dbm(abs(phasor(t, d["out"], F_LO - F_IF, t0, stop))) - p_if
            figures["lo_leak_dbm"] = dbm(abs(phasor(t, d["out"], F_LO, t0, stop)))
            if kind == "conv":
                figures |= second_harmonic(t, d, t0, stop, figures["gain_db"] + p_if)
            figures["pdc_mw"] = 1e3 * session.vdd * -window_mean(t, d["i_sup"], t0, stop)
            figures["re_zin_ohm"] = re_zin(t, d, t0, stop)
            if kind == "conv":
                figures |= op_table(session.spice, session.vdd, params, session.core)
            if kind == "zin":
                # The untrimmed spread is read as the trim reads, LO static, at the corner: a
                # second LO-running transient a run cost a fifth of CI's time.
                set_params(session.spice, **session.base(UNTRIMMED))
                session.spice.cmd("op", f"ac lin 1 {F_IF:g} {F_IF:g}")
                z, = session.spice.values("v(if_p,if_n)/(-i(vif))")
                figures["re_zin_untrimmed_ohm"] = complex(z).real
        elif kind == "flat":
            gains = {}
            for f in F_FLAT:
                t, d, stop = session.transient(params | {"fif": f}, f"flat{f / 1e6:.0f}", window)
                t0 = session.checks(t, d, stop, params, rf, window) if f == F_IF else stop - window
                gains[f] = dbm(abs(phasor(t, d["out"], F_LO + f, t0, stop))) - P_IF_DBM[kind]
                figures[f"gain_{f / 1e6:.0f}_db"] = gains[f]
            figures["flatness_db"] = max(gains.values()) - min(gains.values())
        else:
            # tone at 0 and 90 degrees: each spur is A e^{jp} + B e^{-jp}, worst phase |A| + |B|
            runs = {}
            for phase in (0.0, 90.0):
                t, d, stop = session.transient(params | {"tone": TONE_V, "tphase": phase}, f"run{int(phase)}", window)
                if phase == 0.0:
                    t0 = session.checks(t, d, stop, params, rf, window)
                runs[phase] = {f: phasor(t, d["out"], f, t0, stop) for f in (F_LO + F_IF, F_LO - F_TONE, F_LO + F_TONE)}
            wanted = abs(runs[0.0][F_LO + F_IF] + runs[90.0][F_LO + F_IF]) / 2
            worst = 0.0
            for f, label in ((F_LO - F_TONE, "spur_3650_dbm"), (F_LO + F_TONE, "spur_3750_dbm")):
                a, b = spur_products(runs[0.0][f], runs[90.0][f])
                figures[label] = dbm(abs(a) + abs(b))
                worst = max(worst, abs(a) + abs(b))
            figures["wanted_dbm"] = dbm(wanted)
            figures["rejection_db"] = dbm(wanted) - dbm(worst)
            for phase in (0.0, 90.0):
                spurs = max(abs(runs[phase][F_LO - F_TONE]), abs(runs[phase][F_LO + F_TONE]))
                figures[f"rejection_phase{int(phase)}_db"] = dbm(abs(runs[phase][F_LO + F_IF])) - dbm(spurs)
    finally:
        session.close()
    return figures


def second_harmonic(t, d, t0, stop, wanted_dbm):
    """2 f_LO at the output against the wanted sideband, and its common-mode and differential
    parts at rf_p and rf_n."""
    rf_p, rf_n = d["v(rf_p)"], d["v(rf_n)"]
    out = dbm(abs(phasor(t, d["out"], 2 * F_LO, t0, stop)))
    common = abs(phasor(t, (rf_p + rf_n) / 2, 2 * F_LO, t0, stop))
    differential = abs(phasor(t, rf_p - rf_n, 2 * F_LO, t0, stop))
    return {"lo2_dbm": out, "lo2_dbc": out - wanted_dbm,
            "lo2_cm_mv": 1e3 * common, "lo2_diff_mv": 1e3 * differential}


def spur_products(at0, at90):
    """The two products A, B of a spur A e^{jp} + B e^{-jp} from runs at p = 0 and 90 degrees."""
    return (at0 - 1j * at90) / 2, (at0 + 1j * at90) / 2


def op_table(spice, vdd, params, core):
    """Headroom at this corner, LO and IF off."""
    set_params(spice, **params | {"loamp": 0.0, "ifamp": 0.0})
    spice.cmd("op")
    names = {
        "op_v":       f"v({core.net('op')})",
        "s_v":        f"v({core.net('s_p')})",
        "m1_drain_v": f"v({M1_DRAIN[0]})",
        "tail_v":     f"v({core.net('tail', 'xgm')})",
        "sink_vds_v": "v(rf_p)",
        "dac_vds_v":  "v(if_p)",
        "v_b2_v":     "v(x1.v_b2)",
        "v_g1_v":     "v(x1.v_g1)",
        "v_cas_v":    "v(x1.v_cas)",
    }
    table = dict(zip(names, spice.values(*names.values())))
    table["m1_vds_v"] = table["m1_drain_v"] - table["tail_v"]
    table["cascode_vds_v"] = table["s_v"] - table["m1_drain_v"]
    alter_code(spice, 31, vdd)
    spice.cmd("op")
    table["port_cm_code31_v"], b2 = spice.values("v(if_p)", "v(x1.v_b2)")
    table["v_b2_headroom_v"] = vdd - b2
    return table


def live_iref(folder, header, netlist, params, core):
    """The bias core's live value: an operating point pushed towards the running state, in a
    session of its own with the same models, seed and netlist."""
    deck = folder / "live.sp"
    text = deck_text(header, netlist, "live", core).replace(".end\n", "")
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


LIVE_NODESET = ".nodeset v(x1.nb)=0.7"


def print_figures(kind, figures):
    """Print 'name = value' lines, or none where a figure is not a finite number; returns the exit
    status."""
    for name, value in figures.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            print(f"{kind}: no figures: {name} is not a finite number ({value})", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def bench_main(argv, kinds, runner, usage):
    """A bench's command line: one kind of kinds, run in SIGNOFF_DIR by runner(kind, folder),
    its figures printed; returns the exit status."""
    if len(argv) != 2 or argv[1] not in kinds:
        print(usage, file=sys.stderr)
        return 2
    kind = argv[1]
    folder = Path(env("SIGNOFF_DIR", os.getcwd())).resolve()
    try:
        figures = runner(kind, folder)
    except (BenchError, trim.TrimError, device_voltages.DeviceError) as error:
        print(f"{kind}: no figures: {error}", file=sys.stderr)
        return 1
    return print_figures(kind, figures)


def main(argv):
    return bench_main(argv, ("conv", "zin", "spur", "flat"), run, USAGE)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
