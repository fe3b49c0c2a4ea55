# ----------------------------------------------------------------------------------------------
# sweeps.py: long whole-circuit sweeps run outside CI
# ----------------------------------------------------------------------------------------------
import csv
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import mixer  # noqa: E402
import power  # noqa: E402
from mixer import BenchError, Session, dbm, if_emf, phasor, set_params, window_mean  # noqa: E402
from trim import procedure as trim  # noqa: E402

USAGE = "usage: python3 benches/sweeps.py p1db|lo_power|rf_band|turn_on|spectrum|wake_full   (under signoff)"

# ---- sweep conditions ------------------------------------------------------------------------
F_LO          = mixer.F_LO
F_IF          = mixer.F_IF
P_SMALL_DBM   = -27.0
WINDOW        = 20e-9
R_LO_SOURCE   = 50.0

P1DB_LEVELS   = (-27.0, -15.0, -11.0, -8.0, -5.0, -2.0, 1.0)
LO_LEVELS     = (-9.0, -6.0, -3.0, 0.0)
LO_NOMINAL    = -3.0
RF_BAND       = tuple(3.1e9 + 0.1e9 * k for k in range(12))    # 3.1 to 4.2 GHz

# The LO starts WAKE_FULL_LEAD before the wake pulse ends, while the pulse's switches still
# short M1's and M2's gate resistors, and runs until WAKE_FULL_STOP; times are from en rising.
WAKE_FULL_LEAD  = 0.15e-6
WAKE_FULL_STOP  = 2.2e-6
WAKE_FULL_AT    = (0.25e-6, 0.5e-6, 0.75e-6, 1e-6, 1.25e-6, 1.5e-6, 1.75e-6, 2e-6, 2.2e-6)
WAKE_PULSE_NODE = "x1.wkb"

TURN_ON_STOP  = 2e-6
TURN_ON_SLICE = 10e-9          # one IF period, 37 LO periods
TURN_ON_TAIL  = 0.5e-6
TAIL_RATIO_MAX = 0.9           # a block closes 10% or more of the gap, else no extrapolation
GAIN_BAND_DB  = 0.1
LEVEL_BAND    = 0.01           # of the final value, for the port, M2 and the supply

SPECTRUM_WINDOW = 100e-9
SPECTRUM_TOP    = 15e9
SPECTRUM_LINES  = {
    "if":      F_IF,
    "lsb":     F_LO - F_IF,
    "lo":      F_LO,
    "usb":     F_LO + F_IF,
    "lo2":     2 * F_LO,
    "lo3_lsb": 3 * F_LO - F_IF,
    "lo3_usb": 3 * F_LO + F_IF,
}


# ---- arithmetic ------------------------------------------------------------------------------

def lo_emf(p_dbm, r=R_LO_SOURCE):
    """Peak EMF of an r source that makes p_dbm available."""
    if not math.isfinite(p_dbm):
        raise BenchError(f"LO power {p_dbm} dBm is not a number")
    return math.sqrt(8 * r * 1e-3 * 10 ** (p_dbm / 10))


def level_name(p_dbm):
    """-27 -> m27, 1 -> p1, 0 -> 0 (figure names take no sign)."""
    whole = int(round(p_dbm))
    if abs(p_dbm - whole) > 1e-9:
        raise BenchError(f"level {p_dbm} dBm is not a whole dB")
    return ("m" if whole < 0 else "p" if whole > 0 else "") + str(abs(whole))


def checked_curve(levels, values, what):
    """The pairs sorted by level; fails on unequal lengths, repeats or non-finite entries."""
    if len(levels) != len(values) or len(levels) < 2:
        raise BenchError(f"{what}: need two or more levels, each with one value")
    pairs = sorted(zip(levels, values))
    for level, value in pairs:
        if not (math.isfinite(level) and math.isfinite(value)):
            raise BenchError(f"{what}: level {level} has value {value}")
    if any(a[0] == b[0] for a, b in zip(pairs, pairs[1:])):
        raise BenchError(f"{what}: a level repeats")
    return pairs


def p1db(levels, gains, drop=1.0):
    """Input level where the gain first falls drop dB below its value at the lowest level,
    interpolated linearly between the levels either side; None if it never falls that far."""
    pairs = checked_curve(levels, gains, "P1dB")
    reference = pairs[0][1]
    for (p0, g0), (p1, g1) in zip(pairs, pairs[1:]):
        if g1 <= reference - drop:
            return p0 + (p1 - p0) * (reference - drop - g0) / (g1 - g0)
    return None


def settling_time(ends, values, band, final=None):
    """End of the first slice from which every later slice stays within band of final (default:
    the last slice). ends are the slices' end times in order."""
    ends, values = np.asarray(ends, float), np.asarray(values, float)
    if ends.ndim != 1 or ends.shape != values.shape or len(ends) < 2:
        raise BenchError("settling: need two or more slices, each with one end time and one value")
    if not (np.all(np.isfinite(ends)) and np.all(np.isfinite(values))) or np.any(np.diff(ends) <= 0):
        raise BenchError("settling: slice times must be finite and rising, and values finite")
    final = values[-1] if final is None else final
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if len(outside) == 0:
        return float(ends[0])
    if outside[-1] == len(ends) - 1:
        return math.inf
    return float(ends[outside[-1] + 1])


def exponential_tail(ends, values, block):
    """Settled value and time constant of a record's tail, from the means of its last three
    blocks (Aitken's extrapolation of an exponential); the last value and None where the three
    do not close geometrically, or close too slowly to extrapolate."""
    ends, values = np.asarray(ends, float), np.asarray(values, float)
    count = int(round(block / (ends[1] - ends[0]))) if len(ends) > 1 else 0
    if count < 1 or 3 * count > len(values) or not np.all(np.isfinite(values)):
        raise BenchError(f"the tail needs three blocks of {block:g} s of finite values")
    first, second, third = (values[len(values) - k * count:len(values) - (k - 1) * count].mean() for k in (3, 2, 1))
    ratio = (third - second) / (second - first) if second != first else 0.0
    if not 0 < ratio <= TAIL_RATIO_MAX:
        return float(values[-1]), None
    return float(third + (third - second) * ratio / (1 - ratio)), -block / math.log(ratio)


def slices(t, y, start, stop, width):
    """Mean of y over each slice of width from start to stop: slice end times and means."""
    count = int(round((stop - start) / width))
    if count < 1 or t[0] > start or t[-1] < stop * (1 - 1e-9):
        raise BenchError(f"no whole slice of {width:g} s between {start:g} and {stop:g} s in the data")
    ends = start + width * np.arange(1, count + 1)
    return ends, np.array([window_mean(t, y, end - width, end) for end in ends])


def slice_gains(t, y, f, p_in_dbm, start, stop, width):
    """Gain at f in each slice of width: slice end times and gains in dB."""
    count = int(round((stop - start) / width))
    if count < 1 or t[0] > start or t[-1] < stop * (1 - 1e-9):
        raise BenchError(f"no whole slice of {width:g} s between {start:g} and {stop:g} s in the data")
    ends = start + width * np.arange(1, count + 1)
    gains = [dbm(abs(phasor(t, y, f, end - width, end))) - p_in_dbm for end in ends]
    return ends, np.array(gains)


def running_mean(t, y, width, step=10e-12):
    """y averaged over the width before each point of a grid at step, from width onwards."""
    grid = np.arange(t[0], t[-1] + step / 2, step)
    yy = np.interp(grid, t, y)
    area = np.concatenate([[0.0], np.cumsum((yy[1:] + yy[:-1]) / 2 * step)])
    span = int(round(width / step))
    if span < 1 or span >= len(grid):
        raise BenchError(f"a running mean of {width:g} s needs a longer record")
    return grid[span:], (area[span:] - area[:-span]) / (span * step)


def spectrum(t, y, start, stop, step=1e-12):
    """Peak amplitude of each bin of y over [start, stop], a whole number of its periods:
    frequencies and amplitudes (rectangular window, uniform grid at step)."""
    n = int(round((stop - start) / step))
    grid = start + (stop - start) * np.arange(n) / n
    amplitude = 2 / n * np.abs(np.fft.rfft(np.interp(grid, t, y)))
    amplitude[0] /= 2
    return np.arange(len(amplitude)) / (stop - start), amplitude


def dbv(amplitude):
    """RMS dBV of a sine's peak amplitude."""
    return 20 * math.log10(amplitude / math.sqrt(2)) if amplitude > 0 else -math.inf


def pulse_end(t, y, start, level):
    """End of the first low pulse of y after start: the time y first falls under level, then
    comes back over it, interpolated linearly."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    after = np.nonzero((t >= start) & (y < level))[0]
    if len(after) == 0:
        raise BenchError(f"no pulse under {level:g} V after {start:g} s")
    back = np.nonzero(y[after[0]:] >= level)[0]
    if len(back) == 0:
        raise BenchError(f"the pulse from {t[after[0]]:g} s has not ended at {t[-1]:g} s")
    k = after[0] + back[0]
    return float(t[k - 1] + (level - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1]))


def drift_pct(t, y, start, stop):
    """Change of y's mean from the first half of the window to the second, in % of its mean."""
    half = (start + stop) / 2
    first, second = window_mean(t, y, start, half), window_mean(t, y, half, stop)
    return 100 * abs(second - first) / abs(window_mean(t, y, start, stop))


# ---- one measured run ------------------------------------------------------------------------

def m2_current(d, rf):
    return ((d["m2p_v"] - d["if_p"]) / rf[0] + (d["m2n_v"] - d["if_n"]) / rf[1]) / 2


def m2_current_min(t, d, rf, start):
    inside = t >= start
    one = (d["m2p_v"] - d["if_p"]) / rf[0]
    other = (d["m2n_v"] - d["if_n"]) / rf[1]
    return float(min(one[inside].min(), other[inside].min()))


def unsettled(t, d, rf, start, stop):
    """Drift of M2's current and of the port's common mode across the window, the larger in %."""
    cm = (d["if_p"] + d["if_n"]) / 2
    return max(drift_pct(t, m2_current(d, rf), start, stop), drift_pct(t, cm, start, stop))


def gain_run(session, params, name, f_out, p_in_dbm, rf, extra=()):
    t, d, stop = session.transient(params, name, WINDOW, extra=extra)
    start = stop - WINDOW
    gain = dbm(abs(phasor(t, d["out"], f_out, start, stop))) - p_in_dbm
    return gain, t, d, start, stop


def trimmed(kind, folder, if_grounded=False):
    """A session trimmed as CI trims, and its code."""
    session = Session(kind, folder, if_grounded=if_grounded)
    try:
        return session, session.trim()
    except Exception:
        session.close()
        raise


# ---- the sweeps ------------------------------------------------------------------------------

def run_p1db(folder):
    session, code = trimmed("p1db", folder)
    figures = session.figures
    try:
        params, rf = session.measured(code, p_if_dbm=P_SMALL_DBM)
        gains = []
        for level in P1DB_LEVELS:
            name = level_name(level)
            run = params | {"ifamp": if_emf(level)}
            gain, t, d, start, stop = gain_run(session, run, f"p1db_{name}", F_LO + F_IF, level, rf)
            if level == P_SMALL_DBM:
                session.checks(t, d, stop, run, rf, WINDOW)
            figures[f"gain_{name}_db"] = gain
            figures[f"m2_min_{name}_ma"] = 1e3 * m2_current_min(t, d, rf, start)
            figures[f"drift_{name}_pct"] = unsettled(t, d, rf, start, stop)
            gains.append(gain)
    finally:
        session.close()
    found = p1db(P1DB_LEVELS, gains)
    if found is None:
        figures["p1db_above_dbm"] = max(P1DB_LEVELS)
    else:
        figures["p1db_dbm"] = found
    figures["compression_top_db"] = gains[0] - gains[-1]
    return figures


def run_lo_power(folder):
    session, code = trimmed("lo_power", folder)
    figures = session.figures
    gains = []
    try:
        for level in LO_LEVELS:
            name = level_name(level)
            params, rf = session.measured(code, f"_lo{name}", p_if_dbm=P_SMALL_DBM, lo_emf=lo_emf(level))
            gain, t, d, start, stop = gain_run(session, params, f"lo_{name}", F_LO + F_IF, P_SMALL_DBM, rf)
            if level == LO_NOMINAL:
                session.checks(t, d, stop, params, rf, WINDOW)
            figures[f"gain_lo{name}_db"] = gain
            figures[f"lo_leak_lo{name}_dbm"] = dbm(abs(phasor(t, d["out"], F_LO, start, stop)))
            figures[f"pdc_lo{name}_mw"] = 1e3 * session.vdd * -window_mean(t, d["i_sup"], start, stop)
            figures[f"drift_lo{name}_pct"] = unsettled(t, d, rf, start, stop)
            gains.append(gain)
    finally:
        session.close()
    figures["gain_spread_db"] = max(gains) - min(gains)
    return figures


def run_rf_band(folder):
    session, code = trimmed("rf_band", folder)
    figures = session.figures
    gains = []
    try:
        for f_rf in RF_BAND:
            f_lo = f_rf - F_IF
            name = f"{f_rf / 1e6:.0f}"
            params, rf = session.measured(code, f"_rf{name}", p_if_dbm=P_SMALL_DBM, f_lo=f_lo)
            gain, t, d, start, stop = gain_run(session, params, f"rf_{name}", f_rf, P_SMALL_DBM, rf)
            if f_lo == F_LO:
                session.checks(t, d, stop, params, rf, WINDOW)
            figures[f"gain_{name}_db"] = gain
            lsb = phasor(t, d["out"], f_lo - F_IF, start, stop)
            figures[f"lsb_{name}_db"] = dbm(abs(lsb)) - P_SMALL_DBM
            figures[f"drift_{name}_pct"] = unsettled(t, d, rf, start, stop)
            gains.append(gain)
    finally:
        session.close()
    figures["gain_min_db"] = min(gains)
    figures["gain_max_db"] = max(gains)
    figures["gain_ripple_db"] = max(gains) - min(gains)
    return figures


def run_turn_on(folder):
    # production trim on the floating source, then the grounded source's static point at that code
    session, code = trimmed("turn_on_trim", folder)
    session.close()
    session = Session("turn_on", folder, if_grounded=True)
    figures = session.figures
    figures["code"] = code
    try:
        spice = session.spice
        base = session.base(code)
        set_params(spice, **base)
        spice.cmd("op")
        static = spice.values(*[f"v({node})" for node in session.slow], "i(vrfcopyp)", "i(vrfcopyn)",
                              "i(vsupply)", f"v({session.m2_source[0]})", f"v({session.m2_source[1]})")
        ics = {f"ic{n}": value for n, value in enumerate(static[:4])}
        rf = [mixer.RF_COPY_V / abs(x) for x in static[4:6]]
        params = base | ics | {"loamp": mixer.LO_EMF_PEAK, "ifamp": if_emf(P_SMALL_DBM)}
        t, d, stop = session.transient(params, "turn_on", TURN_ON_STOP, settle=0.0)

        # bias core alive at t = 0, as checks() asks of every run
        live = mixer.live_iref(folder, session.header, session.netlist, params, session.core)
        figures["i_ref_ua"], figures["i_live_ua"] = 1e6 * abs(d["iref"][0]), 1e6 * live
        if live <= 0 or abs(abs(d["iref"][0]) / live - 1) > 0.10:
            raise BenchError(f"the bias core's I_ref at t = 0 is {figures['i_ref_ua']:.3g} uA, "
                             f"off its live value {figures['i_live_ua']:.3g} uA by more than 10%")
    finally:
        session.close()

    rest = {"port_cm_v": (static[2] + static[3]) / 2, "supply_a": -static[6],
            "m2_a": ((static[7] - static[2]) / rf[0] + (static[8] - static[3]) / rf[1]) / 2}
    found, table = turn_on_figures(t, d, stop, rf, rest)
    write_table(folder / "turn_on_slices.csv", table)
    return figures | found


def turn_on_figures(t, d, stop, rf, rest):
    """Settling of the gain, the port's common mode, M2's current and the supply current after
    the LO starts at t = 0 from the static point rest; returns the figures and the slice table."""
    if stop <= TURN_ON_TAIL + TURN_ON_SLICE:
        raise BenchError(f"a turn-on of {stop:g} s is shorter than the {TURN_ON_TAIL:g} s tail it reports")
    cm = (d["if_p"] + d["if_n"]) / 2
    ends, gains = slice_gains(t, d["out"], F_LO + F_IF, P_SMALL_DBM, 0.0, stop, TURN_ON_SLICE)
    _, cm_mean = slices(t, cm, 0.0, stop, TURN_ON_SLICE)
    _, m2_mean = slices(t, m2_current(d, rf), 0.0, stop, TURN_ON_SLICE)
    _, supply_mean = slices(t, -d["i_sup"], 0.0, stop, TURN_ON_SLICE)
    _, cm_running = running_mean(t, cm, TURN_ON_SLICE)
    before = -1 - int(round(TURN_ON_TAIL / TURN_ON_SLICE))

    figures = {
        "gain_first_db":        gains[0],
        "gain_final_db":        gains[-1],
        "gain_tail_db":         gains[-1] - gains[before],
        "settle_gain_ns":       1e9 * settling_time(ends, gains, GAIN_BAND_DB),
        "port_cm_static_v":     rest["port_cm_v"],
        "port_cm_end_v":        cm_mean[-1],
        "port_cm_excursion_mv": 1e3 * float(np.max(np.abs(cm_running - rest["port_cm_v"]))),
        "port_cm_peak_mv":      1e3 * float(np.max(np.abs(cm - rest["port_cm_v"]))),
        "port_cm_tail_mv":      1e3 * (cm_mean[-1] - cm_mean[before]),
        "m2_static_ma":         1e3 * rest["m2_a"],
        "m2_end_ma":            1e3 * m2_mean[-1],
        "m2_tail_pct":          100 * (m2_mean[-1] / m2_mean[before] - 1),
        "supply_static_ma":     1e3 * rest["supply_a"],
        "supply_end_ma":        1e3 * supply_mean[-1],
        "supply_tail_pct":      100 * (supply_mean[-1] / supply_mean[before] - 1),
        "re_zin_final_ohm":     mixer.re_zin(t, d, stop - WINDOW, stop),
    }

    # settled values extrapolated from the tail, where it closes geometrically
    for name, values, scale, unit in (("port_cm", cm_mean, 1.0, "v"), ("m2", m2_mean, 1e3, "ma"),
                                      ("supply", supply_mean, 1e3, "ma")):
        settled, tau = exponential_tail(ends, values, TURN_ON_TAIL)
        figures[f"{name}_settled_{unit}"] = scale * settled
        if tau is not None:
            figures[f"{name}_tau_ns"] = 1e9 * tau
        figures[f"settle_{name}_ns"] = 1e9 * settling_time(ends, values, LEVEL_BAND * abs(settled), final=settled)
    table = [["end_ns", "gain_db", "port_cm_v", "m2_ma", "supply_ma"]]
    for end, gain, cm_value, m2, supply in zip(ends, gains, cm_mean, m2_mean, supply_mean):
        table.append([f"{1e9 * end:.0f}", f"{gain:.4f}", f"{cm_value:.5f}",
                      f"{1e3 * m2:.4f}", f"{1e3 * supply:.4f}"])
    return figures, table


def write_table(path, rows):
    with open(path, "w", newline="") as out:
        csv.writer(out).writerows(rows)


def run_spectrum(folder):
    session, code = trimmed("spectrum", folder)
    figures = session.figures
    try:
        session.lo_trim(code)
        params, rf = session.measured(code, p_if_dbm=P_SMALL_DBM)
        t, d, stop = session.transient(params, "spectrum", SPECTRUM_WINDOW, extra=("v(rf_p)", "v(rf_n)"))
        start = session.checks(t, d, stop, params, rf, SPECTRUM_WINDOW)
    finally:
        session.close()
    signals = {
        "out":     d["out"],
        "rf_diff": d["v(rf_p)"] - d["v(rf_n)"],
        "rf_cm":   (d["v(rf_p)"] + d["v(rf_n)"]) / 2,
    }
    for name, f in SPECTRUM_LINES.items():
        figures[f"out_{name}_dbm"] = dbm(abs(phasor(t, signals["out"], f, start, stop)))
        figures[f"rf_diff_{name}_dbm"] = dbm(abs(phasor(t, signals["rf_diff"], f, start, stop)), r=100.0)
        figures[f"rf_cm_{name}_dbv"] = dbv(abs(phasor(t, signals["rf_cm"], f, start, stop)))
    figures["gain_db"] = figures["out_usb_dbm"] - P_SMALL_DBM
    figures["lo_leak_dbm"] = figures["out_lo_dbm"]

    # full spectra for a plot, and the largest line at out other than the wanted one
    lines = {}
    for name, y in signals.items():
        freqs, lines[name] = spectrum(t, y, start, stop)
    keep = (freqs > 0) & (freqs <= SPECTRUM_TOP)
    table = [["f_mhz", "out_dbm", "rf_diff_dbm", "rf_cm_dbv"]]
    for k in np.nonzero(keep)[0]:
        table.append([f"{freqs[k] / 1e6:.0f}", f"{dbm(lines['out'][k]):.2f}",
                      f"{dbm(lines['rf_diff'][k], r=100.0):.2f}", f"{dbv(lines['rf_cm'][k]):.2f}"])
    write_table(folder / "spectrum.csv", table)
    others = keep & (np.abs(freqs - (F_LO + F_IF)) > 1e6)
    worst = np.nonzero(others)[0][np.argmax(lines["out"][others])]
    figures["worst_other_dbm"] = dbm(lines["out"][worst])
    figures["worst_other_mhz"] = freqs[worst] / 1e6
    return figures


def run_wake_full(folder):
    """The wake with the LO and IF running. An LO-static run from the active state through 5 us
    off and on past en's rise, in a second session without the well junctions as in the wake
    bench, gives the end of the wake pulse. From its state WAKE_FULL_LEAD before that end, the LO
    and a -27 dBm IF run on the full top level until WAKE_FULL_STOP after en rose. Gain and
    Re(Zin) come from windows of WINDOW ending at those of WAKE_FULL_AT that lie inside this run,
    against the settled values."""
    session = Session("wake", folder, carried=power.CARRIED_NODES)
    figures = session.figures
    try:
        code = session.trim()
        params, rf = session.measured(code, p_if_dbm=P_SMALL_DBM)
        t, d, stop = session.transient(params, "settled", WINDOW)
        t0 = session.checks(t, d, stop, params, rf, WINDOW)
        figures["gain_settled_db"] = dbm(abs(phasor(t, d["out"], F_LO + F_IF, t0, stop))) - P_SMALL_DBM
        figures["re_zin_settled_ohm"] = mixer.re_zin(t, d, t0, stop)

        # off, then the wake with the LO static until shortly before the pulse ends
        rise = mixer.EN_FALL + mixer.OFF_TIME
        nodes = [f"v({node})" for node in session.slow + session.sense]
        with power.static_session(session) as static:
            cycle = power.held(static, static.base(code) | {"en1": 0.0, "en2": 1.0})
            t, vectors = power.slow_run(static, cycle, "wake_static", rise + WAKE_FULL_STOP,
                                        [f"v({WAKE_PULSE_NODE})", *nodes])
        pulse = pulse_end(t, vectors[0], rise, session.vdd / 2) - rise
        lo_start = pulse - WAKE_FULL_LEAD
        figures["wake_pulse_us"] = 1e6 * pulse
        figures["lo_start_us"] = 1e6 * lo_start
        if not 0 < lo_start < WAKE_FULL_STOP:
            raise BenchError(f"the wake pulse ends {1e6 * pulse:.3g} us after en rises: no LO start "
                             f"{1e6 * WAKE_FULL_LEAD:g} us before it inside the run")

        # the LO and IF running from there, en high throughout
        wake = session.base(code) | {"loamp": mixer.LO_EMF_PEAK, "ifamp": if_emf(P_SMALL_DBM)}
        wake |= power.initial(session, power.state_at(t, vectors[1:], rise + lo_start))
        t, d, stop = session.transient(wake, "wake_full", WAKE_FULL_STOP - lo_start, settle=0.0)
    finally:
        session.close()

    # windows from en rising, those that lie in the LO-running run after its start has rung out
    rows = [["t_us", "gain_db", "re_zin_ohm"]]
    for at in WAKE_FULL_AT:
        end = at - lo_start
        if end - WINDOW < power.QUIET or end > stop * (1 + 1e-9):
            continue
        gain = dbm(abs(phasor(t, d["out"], F_LO + F_IF, end - WINDOW, end))) - P_SMALL_DBM
        zin = mixer.re_zin(t, d, end - WINDOW, end)
        label = f"{at * 1e6:g}".replace(".", "p")
        figures[f"gain_error_{label}us_db"] = abs(gain - figures["gain_settled_db"])
        figures[f"re_zin_{label}us_ohm"] = zin
        rows.append([f"{at * 1e6:g}", f"{gain:.4f}", f"{zin:.3f}"])
    if len(rows) == 1:
        raise BenchError("no window of the wake lies inside the LO-running run")
    write_table(folder / "wake_full.csv", rows)
    return figures


KINDS = {
    "p1db":      run_p1db,
    "lo_power":  run_lo_power,
    "rf_band":   run_rf_band,
    "turn_on":   run_turn_on,
    "spectrum":  run_spectrum,
    "wake_full": run_wake_full,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in KINDS:
        print(USAGE, file=sys.stderr)
        return 2
    kind = argv[1]
    try:
        folder = Path(mixer.env("SIGNOFF_DIR")).resolve()
        figures = KINDS[kind](folder)
    except (BenchError, trim.TrimError, OSError, ValueError) as error:
        print(f"{kind}: no figures: {error}", file=sys.stderr)
        return 1
    return mixer.print_figures(kind, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
