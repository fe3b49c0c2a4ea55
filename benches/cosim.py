# ----------------------------------------------------------------------------------------------
# cosim.py: register in Icarus driving the bias enable and both DACs
# ----------------------------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ---- bench conditions ------------------------------------------------------------------------
PERIOD        = 20e-9         # 50 MHz clock
EDGE          = 150e-12       # every stimulus edge
CLOCK_DELAY   = 5e-9          # first rising edge
RAMP          = 0.5e-6        # supply ramp from 0 V
RELEASE       = 50            # rst_n released at this clock period (1.015 us)
BURST         = 4             # clock cycles after each step
WINDOW        = 100e-9        # sink current averaged over the last 100 ns of each hold
PORT_CM       = 0.35          # port common mode, the sinks' V_DS
DRAIN_LEVEL   = 0.5           # M1's drains, where the LO-leakage DAC's outputs sit
R_DRIVE       = 1e3           # output resistance of the cell driving en or a trim input
BRIDGE_EDGE   = 100e-12       # rise and fall of the register's outputs
CLOCK_TO_Q    = 300e-12
TOLERANCE_LSB = 0.25
OFF_LIMIT     = 0.01          # of I_0 (or of the LO-leakage DAC's whole current), with EN low
WAKE_LOAD     = 10e-15        # gates of the core's four wake switches on wkb

# ---- steps -----------------------------------------------------------------------------------
# Step 0 is the release of rst_n, and steps 1 to 4 are the writes below, each a list of (address,
# data) written on consecutive clock cycles. A check reads the last WINDOW of a step and gives the
# TRIM and LOTRIM codes expected there, and code None is the check that the DACs are off. LOTRIM
# is written in the same steps as TRIM, because the LO-leakage DAC steers fixed currents and
# settles in nanoseconds, so its codes add no hold time to the run.
TRIM_ADDR   = 0
CTRL_ADDR   = 1
LOTRIM_ADDR = 2
WRITES = (((CTRL_ADDR, 1),),
          ((TRIM_ADDR, 1),  (LOTRIM_ADDR, 0)),
          ((TRIM_ADDR, 16), (LOTRIM_ADDR, 31)),
          ((TRIM_ADDR, 31), (LOTRIM_ADDR, 16)))
CHECKS = (("off", None, None), ("enabled", 16, 16), ("write1", 1, 0), ("write16", 16, 31),
          ("write31", 31, 16))
SIDES  = ("p", "n")
LO_SIDES = ("lo_p", "lo_n")

# Clock periods from each step to the next. After EN rises the bias core runs its wake pulse and
# starts, and the sinks come within 0.25 LSB about 1.1 us later at ss_cold, so that step is held
# for 5 us. A rising code takes about 1.1 us to come within 0.25 LSB at ss_cold, where the pass
# devices charge the bit gate lines slowly, so every other step is held for 2 us.
HOLDS = (100, 250, 100, 100, 100)

MODULE = "trim_reg_cosim"
SOURCES = (ROOT / "benches" / f"{MODULE}.sv", ROOT / "rtl" / "trim_reg.sv")

ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"no such vector|is not a valid|undefined parameter|unable to open|can't find|"
                    r"singular matrix|shim failed|\bmeas\b.*\bfailed|time reversal")
FALLBACK = re.compile(r"(?i)transient op|starting transient.*op")
VALUE = re.compile(r"(?m)^\s*(\w+)\s*=\s*(\S+)")
SPAN = re.compile(r"(?m)^\s*(\w+)\s*=\s*\S+\s+from=\s*(\S+)\s+to=\s*(\S+)")
SPAN_SLACK = 1e-9


class BenchError(Exception):
    """The run cannot give a figure; the message says why."""


# ---- arithmetic ------------------------------------------------------------------------------

def expected_current(zero, lsb, code):
    return zero + code * lsb


def expected_difference(offset, lsb, code):
    return offset + code * lsb


def count_wrong(measured, static, tolerance_lsb=TOLERANCE_LSB, off_limit=OFF_LIMIT):
    """Checks that fail on either side of the trim DAC: a code whose sink current is off I_0 +
    code x I_lsb by more than the tolerance, or an off check whose sink carries more than
    off_limit x I_0. Returns the count, the worst code error in LSB and the worst off current as
    a fraction of I_0. measured maps (check, side) to the sink current, static maps side to
    (I_0, I_lsb)."""
    wrong, worst, worst_off = 0, 0.0, 0.0
    for check, code, _ in CHECKS:
        bad = False
        for side in SIDES:
            zero, lsb = static[side]
            value = measured.get((check, side))
            if value is None or not math.isfinite(value):
                raise BenchError(f"no sink current for {check} on side {side}")
            if not (math.isfinite(zero) and math.isfinite(lsb)) or zero <= 0 or lsb <= 0:
                raise BenchError(f"side {side}: the static I_0 ({zero:g} A) or LSB ({lsb:g} A) "
                                 "is not a positive current")
            if code is None:
                fraction = abs(value) / zero
                worst_off = max(worst_off, fraction)
                bad = bad or fraction > off_limit
            else:
                error = abs(value - expected_current(zero, lsb, code)) / lsb
                worst = max(worst, error)
                bad = bad or error > tolerance_lsb
        wrong += bad
    return wrong, worst, worst_off


def count_wrong_lo(measured, static, tolerance_lsb=TOLERANCE_LSB, off_limit=OFF_LIMIT):
    """Checks that fail on the LO-leakage DAC: a code whose difference I(out_p) - I(out_n) is off
    the static offset + code x I_lsb, or whose sum is off the static whole current, by more than
    the tolerance, or an off check where either output carries more than off_limit x the whole
    current. Code 16 steers no difference, so only its sum tells a live DAC from a dead one.
    Returns the count, the worst code error in LSB and the worst off current as a fraction of
    the whole current. measured maps (check, "lo_p" or "lo_n") to the output currents, and
    static["lo"] is (offset, I_lsb, whole current), the offset being the difference at code 0."""
    offset, lsb, whole = static["lo"]
    if not all(map(math.isfinite, (offset, lsb, whole))) or lsb <= 0 or whole <= 0:
        raise BenchError(f"LO-leakage DAC: the static I_lsb ({lsb:g} A) or whole current "
                         f"({whole:g} A) is not a positive current")
    wrong, worst, worst_off = 0, 0.0, 0.0
    for check, _, code in CHECKS:
        values = [measured.get((check, side)) for side in LO_SIDES]
        if any(value is None or not math.isfinite(value) for value in values):
            raise BenchError(f"no LO-leakage DAC current for {check}")
        if code is None:
            fraction = max(map(abs, values)) / whole
            worst_off = max(worst_off, fraction)
            bad = fraction > off_limit
        else:
            error = max(abs(values[0] - values[1] - expected_difference(offset, lsb, code)),
                        abs(values[0] + values[1] - whole)) / lsb
            worst = max(worst, error)
            bad = error > tolerance_lsb
        wrong += bad
    return wrong, worst, worst_off


def read_values(text, names):
    """The values that ngspice printed as "name = number", exactly once each."""
    found = {}
    for name, word in VALUE.findall(text):
        name = name.lower()
        if name not in names:
            continue
        if name in found:
            raise BenchError(f"{name} printed twice")
        try:
            found[name] = float(word)
        except ValueError:
            raise BenchError(f"{name} = {word} is not a number") from None
        if not math.isfinite(found[name]):
            raise BenchError(f"{name} = {word} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return found


def read_averages(text, windows):
    """Averages printed by meas, each over its own window. A window that starts past the end
    of the run gives 0 with no error, and one that ends past it is cut short, so the span that
    ngspice reports is checked."""
    found = read_values(text, list(windows))
    spans = {}
    for name, start, end in SPAN.findall(text):
        try:
            spans[name.lower()] = (float(start), float(end))
        except ValueError:
            raise BenchError(f"{name}: garbled window {start} to {end}") from None
    for name, (start, end) in windows.items():
        span = spans.get(name)
        if span is None or abs(span[0] - start) > SPAN_SLACK or abs(span[1] - end) > SPAN_SLACK:
            raise BenchError(f"{name} was averaged over {span}, not over {start:.9g} to {end:.9g} s")
    return found


# ---- stimulus --------------------------------------------------------------------------------

def rising(k):
    return CLOCK_DELAY + k * PERIOD


def falling(k):
    """Falling clock edge of period k. Inputs change here, half a period from the rising edges
    that sample them."""
    return rising(k) + PERIOD / 2


def step_edge(j):
    """Clock period that opens step j: 0 is the release of rst_n, 1 to 4 the writes."""
    return RELEASE + sum(HOLDS[:j])


def hold_end(j):
    return falling(step_edge(j + 1))


def pwl(changes, vdd):
    """A logic level from 0 V with an EDGE ramp at each (time, bit) change."""
    points, level = ["0 0"], 0
    for time, bit in changes:
        if bit == level:
            continue
        points += [f"{time:.9g} {level * vdd:g}", f"{time + EDGE:.9g} {bit * vdd:g}"]
        level = bit
    return "pwl(" + " ".join(points) + ")"


def stimulus(vdd):
    """Analog sources of clk, rst_n, we, addr[1:0] and wdata[4:0]. rst_n is asserted from
    power-up.

    The clock runs in bursts of BURST cycles after each step. It reaches only the register, so a
    clock left running through the holds would add time steps and move no current."""
    clock = []
    for j in range(len(WRITES) + 1):
        for k in range(step_edge(j) + 1, step_edge(j) + 1 + BURST):
            clock += [(rising(k), 1), (falling(k), 0)]
    lines = [f"vclk clk 0 {pwl(clock, vdd)}",
             f"vrst rst_n 0 {pwl([(falling(RELEASE), 1)], vdd)}"]
    write_enable = []
    address = {bit: [] for bit in range(2)}
    data = {bit: [] for bit in range(5)}
    for j, writes in enumerate(WRITES, start=1):
        for k, (where, value) in enumerate(writes):
            start = falling(step_edge(j) + k)
            write_enable.append((start, 1))
            for bit in range(2):
                address[bit].append((start, (where >> bit) & 1))
            for bit in range(5):
                data[bit].append((start, (value >> bit) & 1))
        write_enable.append((falling(step_edge(j) + len(writes)), 0))
    lines.append(f"vwe we 0 {pwl(write_enable, vdd)}")
    lines += [f"va{bit} a{bit} 0 {pwl(address[bit], vdd)}" for bit in range(1, -1, -1)]
    lines += [f"vw{bit} w{bit} 0 {pwl(data[bit], vdd)}" for bit in range(4, -1, -1)]
    return lines


# ---- decks -----------------------------------------------------------------------------------

def circuit(header, netlist, supply):
    """Bias block and both DACs wired as in the top level (the LO-leakage DAC as it is to be
    wired, on pb), the port held at its common mode and M1's drains at their level."""
    return [
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* ---- supply, bias block and DACs ----",
        f"vsupply vdd 0 {supply}",
        "xbias vdd 0 en nb nbo pb pbl i_dac v_g1 v_b2 v_cas wkb on bias",
        "xdac trim4 trim3 trim2 trim1 trim0 i_dac if_p if_n vdd 0 trim_dac",
        f"vportp if_p 0 dc {PORT_CM:g}",
        f"vportn if_n 0 dc {PORT_CM:g}",
        "xlodac lt4 lt3 lt2 lt1 lt0 d1p d1n pb vdd 0 lo_dac",
        f"vdrainp d1p 0 dc {DRAIN_LEVEL:g}",
        f"vdrainn d1n 0 dc {DRAIN_LEVEL:g}",
        "",
        "* ---- mirror loads of the core ----",
        "* 440 nfet units on nbo and 56 pfet units on pbl (the bleed), as in the start-up bench",
        "xlnb dln nbo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=440",
        f"vln dln 0 {PORT_CM:g}",
        "xlpb dlp pbl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=56",
        "vlp dlp 0 0",
        f"cwkb wkb 0 {WAKE_LOAD:g}",
    ]


def static_deck(header, netlist, vdd):
    """Operating points of both DACs at codes 0 and 31, en and the DACs' inputs on plain
    sources."""
    return "\n".join([
        "* fatmix cosim: static points of the trim DAC and LO-leakage DAC",
        *circuit(header, netlist, f"dc {vdd:g}"),
        "",
        "* ---- en, trim and lotrim inputs ----",
        f"ven en 0 dc {vdd:g}",
        *[f"vtrim{bit} trim{bit} 0 dc 0" for bit in range(4, -1, -1)],
        *[f"vlt{bit} lt{bit} 0 dc 0" for bit in range(4, -1, -1)],
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let zero_p = -i(vportp)",
        "let zero_n = -i(vportn)",
        "let lo_zero_p = -i(vdrainp)",
        "let lo_zero_n = -i(vdrainn)",
        "print zero_p zero_n lo_zero_p lo_zero_n",
        *[f"alter vtrim{bit} dc={vdd:g}" for bit in range(4, -1, -1)],
        *[f"alter vlt{bit} dc={vdd:g}" for bit in range(4, -1, -1)],
        "op",
        "let full_p = -i(vportp)",
        "let full_n = -i(vportn)",
        "let lo_full_p = -i(vdrainp)",
        "let lo_full_n = -i(vdrainn)",
        "print full_p full_n lo_full_p lo_full_n",
        ".endc",
        ".end", ""])


def windows():
    """Averaging window of each check and side, the last WINDOW of its hold."""
    return {(check, side): (hold_end(j) - WINDOW, hold_end(j))
            for j, (check, _, _) in enumerate(CHECKS) for side in SIDES + LO_SIDES}


def cosim_deck(header, netlist, vdd, vvp, order=(4, 3, 2, 1, 0), lo_order=(4, 3, 2, 1, 0)):
    """The register in Icarus driving the bias block's en and both DACs' inputs; order lists
    the trim DAC input that each of trim[4:0] reaches, and lo_order the LO-leakage DAC input
    that each of lotrim[4:0] reaches."""
    stop = hold_end(len(WRITES))
    meas = [f"meas tran {check}_{side} avg sink_{side} from={start:.9g} to={end:.9g}"
            for (check, side), (start, end) in windows().items()]
    return "\n".join([
        "* fatmix cosim: register driving the bias enable and both DACs",
        *circuit(header, netlist, f"pwl(0 0 {RAMP:g} {vdd:g})"),
        "",
        "* ---- clk, rst_n, we, addr and wdata ----",
        *stimulus(vdd),
        "",
        "* ---- register ----",
        "* One threshold at mid-supply. A band between in_low and in_high would pass an unknown",
        "* state on every edge, and Verilog takes 0 to x and x to 1 as two rising edges.",
        "aadc [clk rst_n we a1 a0 w4 w3 w2 w1 w0] [dclk drst dwe da1 da0 dw4 dw3 dw2 dw1 dw0] sense",
        f".model sense adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=10p fall_delay=10p",
        "areg [dclk drst dwe da1 da0 dw4 dw3 dw2 dw1 dw0] [qen q4 q3 q2 q1 q0 ql4 ql3 ql2 ql1 ql0] "
        "register",
        f'.model register d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={CLOCK_TO_Q:g}',
        "adrv [qen q4 q3 q2 q1 q0 ql4 ql3 ql2 ql1 ql0] [den d4 d3 d2 d1 d0 dl4 dl3 dl2 dl1 dl0] drive",
        f".model drive dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} "
        f"t_rise={BRIDGE_EDGE:g} t_fall={BRIDGE_EDGE:g}",
        f"rdriveen den en {R_DRIVE:g}",
        *[f"rdrive{bit} d{bit} trim{dac} {R_DRIVE:g}" for bit, dac in zip(range(4, -1, -1), order)],
        *[f"rdrivel{bit} dl{bit} lt{dac} {R_DRIVE:g}" for bit, dac in zip(range(4, -1, -1), lo_order)],
        "",
        ".control",
        "set num_threads=1",
        "save i(vportp) i(vportn) i(vdrainp) i(vdrainn)",
        f"tran 10n {stop:.9g}",
        "let sink_p = -i(vportp)",
        "let sink_n = -i(vportn)",
        "let sink_lo_p = -i(vdrainp)",
        "let sink_lo_n = -i(vdrainn)",
        *meas,
        ".endc",
        ".end", ""])


# ---- runs ------------------------------------------------------------------------------------

def compile_register(folder):
    vvp = folder / f"{MODULE}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", MODULE, "-o", str(vvp), *map(str, SOURCES)],
                          cwd=folder, capture_output=True, text=True, timeout=120)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode or not vvp.exists():
        raise BenchError(f"iverilog failed: {(done.stdout + done.stderr).strip()[-500:]}")
    return vvp


def run_ngspice(deck, folder):
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=300)
    text = done.stdout + done.stderr
    log = deck.with_suffix(".log")
    log.write_text(text)
    if done.returncode:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck.name}; see {log}")
    if bad := ERRORS.search(text):
        line = text[bad.start():].split("\n")[0].strip()
        raise BenchError(f"ngspice: {line} ({deck.name}; see {log})")
    if FALLBACK.search(text):
        raise BenchError(f"an operating point of {deck.name} converged only through the transient fallback")
    return text


def static_points(folder, header, netlist, vdd):
    deck = folder / "cosim_static.sp"
    deck.write_text(static_deck(header, netlist, vdd))
    found = read_values(run_ngspice(deck, folder), ["zero_p", "zero_n", "full_p", "full_n", "lo_zero_p",
                                                    "lo_zero_n", "lo_full_p", "lo_full_n"])
    static = {side: (found[f"zero_{side}"], (found[f"full_{side}"] - found[f"zero_{side}"]) / 31)
              for side in SIDES}
    offset = found["lo_zero_p"] - found["lo_zero_n"]
    full = found["lo_full_p"] - found["lo_full_n"]
    static["lo"] = (offset, (full - offset) / 31, found["lo_zero_p"] + found["lo_zero_n"])
    return static


def register_run(folder, header, netlist, vdd, vvp):
    deck = folder / "cosim.sp"
    deck.write_text(cosim_deck(header, netlist, vdd, vvp.name))
    spans = {f"{check}_{side}": span for (check, side), span in windows().items()}
    found = read_averages(run_ngspice(deck, folder), spans)
    return {(check, side): found[f"{check}_{side}"] for check, side in windows()}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"cosim: run under signoff, which sets SIGNOFF_DIR, _HEADER, _NETLIST and _VDD ({error})",
              file=sys.stderr)
        return 1
    try:
        vvp = compile_register(folder)
        static = static_points(folder, header, netlist, vdd)
        measured = register_run(folder, header, netlist, vdd, vvp)
        wrong, worst, worst_off = count_wrong(measured, static)
        lo_wrong, lo_worst, lo_worst_off = count_wrong_lo(measured, static)
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"cosim: no figures: {error}", file=sys.stderr)
        return 1

    print(f"wrong_codes = {wrong + lo_wrong}")
    print(f"trim_wrong_codes = {wrong}")
    print(f"lo_wrong_codes = {lo_wrong}")
    print(f"worst_error_lsb = {worst:.4g}")
    print(f"off_worst_percent = {worst_off * 100:.4g}")
    print(f"lo_worst_error_lsb = {lo_worst:.4g}")
    print(f"lo_off_worst_percent = {lo_worst_off * 100:.4g}")
    for side in SIDES:
        zero, lsb = static[side]
        print(f"zero_{side}_ua = {zero * 1e6:.5g}")
        print(f"lsb_{side}_ua = {lsb * 1e6:.5g}")
    offset, lsb, whole = static["lo"]
    print(f"lo_offset_ua = {offset * 1e6:.5g}")
    print(f"lo_lsb_ua = {lsb * 1e6:.5g}")
    print(f"lo_whole_ua = {whole * 1e6:.5g}")
    for check, _, _ in CHECKS:
        for side in SIDES:
            print(f"{check}_{side}_ua = {measured[(check, side)] * 1e6:.5g}")
        difference = measured[(check, "lo_p")] - measured[(check, "lo_n")]
        print(f"{check}_lo_diff_ua = {difference * 1e6:.5g}")
        print(f"{check}_lo_sum_ua = {(measured[(check, 'lo_p')] + measured[(check, 'lo_n')]) * 1e6:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
