# ----------------------------------------------------------------------------------------------
# power.py: whole-circuit driver of the off and wake benches
# ----------------------------------------------------------------------------------------------
import contextlib
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import device_voltages  # noqa: E402
import mixer  # noqa: E402
from mixer import (EN_FALL, F_IF, F_LO, LO_EMF_PEAK, OFF_TIME, BenchError, Session, dbm,  # noqa: E402
                   if_emf, phasor, re_zin, read_wrdata, set_params, window_mean)

USAGE = "usage: python3 benches/power.py off|wake   (under signoff, which sets SIGNOFF_*)"

# ---- bench conditions ----------------------------------------------------------------------
P_IF_DBM      = -27.0
WINDOW        = {"off": 20e-9, "wake": 10e-9}
QUIET         = 10e-9          # device voltages and currents are read from here on, once the
                               # release of .ic at t = 0 has rung out in the rail
WAKE_AT       = {"_fast": 0.5e-6, "": 2e-6}
OFF_GOING_AT  = 1e-6
SLOW_STEP     = 5e-9           # largest step of the LO-static runs
SLOW_TRTOL    = 50
TRTOL         = 7              # ngspice's default
WELL_JUNCTION = "sky130_fd_pr__model__parasitic__diode_pw2dn"

# The deep n-well junctions on if_p, if_n, rf_p and rf_n stop ngspice's operating point when the
# macro is off and those nets are held only by leakage, so the runs start the off state from a
# transient and carry M1's gates, the bias lines, the wake pulse's timing node and the outputs
# from one run into the next through .ic.
CARRIED_NODES = (("g1p", "xgm"), ("g1n", "xgm"), "x1.nb", "x1.pb", "x1.v_g1", "x1.v_b2", "x1.v_cas",
                 "x1.xbias.rc", "rf_p", "rf_n")


# ---- sessions ------------------------------------------------------------------------------

def without_well_junctions(folder):
    """A copy of the top level without its p-well to deep n-well junctions. In ngspice the kit's
    pw2dn model draws about 7.8 uA from its anode to ground at 29 mV of reverse bias (a 228 kohm
    path that its own current, 3e-14 A, does not show), so with the outputs at vdd the four of
    them would stand for almost all of the off current."""
    text = (ROOT / "cells" / "fatmix.spice").read_text()
    kept = [line for line in text.splitlines() if WELL_JUNCTION not in line.split()]
    if len(kept) != len(text.splitlines()) - 4:
        raise BenchError(f"cells/fatmix.spice does not hold the four {WELL_JUNCTION} junctions")
    copy = folder / "fatmix_no_pw2dn.spice"
    copy.write_text("\n".join(kept) + "\n")
    return copy


@contextlib.contextmanager
def static_session(session):
    """A second session, on the top level without its well junctions, for the LO-static runs
    through the off state. Its state() matches session's node for node, and the device voltages
    of its runs join session's figures."""
    static = Session(session.kind, session.folder, top=without_well_junctions(session.folder),
                     carried=CARRIED_NODES, name=f"{session.kind}_static")
    static.figures = session.figures
    try:
        yield static
    finally:
        static.close()


@contextlib.contextmanager
def off_state_options(spice):
    """Gear and a relaxed trtol for runs through the off state, then ngspice's defaults again."""
    spice.cmd("option method=gear", f"option trtol={SLOW_TRTOL:g}")
    try:
        yield
    finally:
        spice.cmd("option method=trap", f"option trtol={TRTOL:g}")


# ---- states --------------------------------------------------------------------------------

def initial(session, state):
    """The .ic parameters that start a transient from state, as Session.state() returns it."""
    return {f"ic{n}": value for n, value in enumerate(state[:len(session.slow)])}


def held(session, params):
    """params with the slow nodes' initial conditions at their operating point under params."""
    set_params(session.spice, **params)
    session.spice.cmd("op")
    return params | initial(session, session.state())


def state_at(t, vectors, at):
    return [float(np.interp(at, t, y)) for y in vectors]


def slow_run(session, params, name, stop, vectors):
    """An LO-static transient through en's edges; returns time and the vectors. The device
    voltages over the whole run join the figures."""
    set_params(session.spice, **params)

    # Runs through the off state relax trtol and integrate with Gear. With the macro off the step
    # otherwise collapses to tens of ps (minutes a microsecond with the deep n-well junctions in),
    # and at the relaxed steps the trapezoidal rule leaves the rail's 1 nH and the decoupling
    # ringing at +-1 mA, which buries the off currents. The active windows keep the defaults.
    saved = vectors + device_voltages.vectors(session.devices)
    with off_state_options(session.spice):
        session.spice.cmd("save " + " ".join(saved), f"tran 1n {stop:g} 0 {SLOW_STEP:g}")
    session.stress(name, (QUIET, stop))
    session.spice.cmd(f"wrdata {session.folder}/{name}.data " + " ".join(vectors))
    return read_wrdata(session.folder / f"{name}.data", len(vectors))


# ---- the benches ---------------------------------------------------------------------------

def off_run(session):
    """en falls from the active state at the register's reset code: the supply current from 1 us
    on, then the off state reached with the LO and IF applied. The whole bench runs on the top
    level without its well junctions."""
    figures, code = session.figures, mixer.UNTRIMMED

    # en falls, LO and IF off
    base = session.base(code)
    going = held(session, base | {"en1": 0.0, "en2": 0.0})
    fall = EN_FALL + mixer.EN_EDGE
    stop = fall + OFF_TIME
    nodes = [f"v({node})" for node in session.slow + session.sense]
    t, vectors = slow_run(session, going, "off_going", stop, ["i(vsupply)", *nodes])
    i_sup, states = vectors[0], vectors[1:]
    active = -window_mean(t, i_sup, QUIET, EN_FALL)
    if active < 1e-3:
        raise BenchError(f"the macro drew {1e3 * active:.3g} mA before en fell: it was not active")
    figures["active_current_ma"] = 1e3 * active
    figures["off_going_ua"] = 1e6 * float(np.max(np.abs(i_sup[t >= fall + OFF_GOING_AT])))

    # off, LO and IF running, from the state at the end of the fall
    off = base | {"en0": 0.0, "en1": 0.0, "en2": 0.0, "loamp": LO_EMF_PEAK, "ifamp": if_emf(P_IF_DBM)}
    off |= initial(session, state_at(t, states, stop))
    window = WINDOW["off"]
    t, d, stop = session.transient(off, "off", window, extra=("v(rf_p)", "v(rf_n)"), stress=True,
                                   options=off_state_options)
    t0 = stop - window
    figures["off_current_ua"] = -1e6 * window_mean(t, d["i_sup"], t0, stop)
    figures["off_usb_dbm"] = dbm(abs(phasor(t, d["out"], F_LO + F_IF, t0, stop)))
    figures["off_lo_dbm"] = dbm(abs(phasor(t, d["out"], F_LO, t0, stop)))
    figures["off_port_cm_v"] = window_mean(t, (d["if_p"] + d["if_n"]) / 2, t0, stop)
    figures["off_rf_cm_v"] = window_mean(t, (d["v(rf_p)"] + d["v(rf_n)"]) / 2, t0, stop)
    figures["off_i_ref_ua"] = 1e6 * window_mean(t, np.abs(d["iref"]), t0, stop)


def wake_run(session):
    """Gain and Re(Zin) settled, then at 0.5 and 2 us after en rises: an LO-static run through an
    off time and the wake, then the LO-only run and the measured window from each state reached.
    The LO-static run is made in a second session on the top level without its well junctions,
    and the states are carried into the full top level through .ic. The settled run, the LO-only
    runs and the measured windows keep the junctions for their capacitance at 3.8 GHz."""
    figures, window = session.figures, WINDOW["wake"]
    code = session.trim()

    # settled at the corner
    params, rf = session.measured(code, p_if_dbm=P_IF_DBM)
    t, d, stop = session.transient(params, "settled", window)
    t0 = session.checks(t, d, stop, params, rf, window)
    figures["gain_settled_db"] = dbm(abs(phasor(t, d["out"], F_LO + F_IF, t0, stop))) - P_IF_DBM
    figures["re_zin_settled_ohm"] = re_zin(t, d, t0, stop)

    # off, then the wake with the LO static, charge from vdd. The run leaves out the pw2dn
    # junctions: with them in, a crossing corner had not finished after an hour, and their false
    # current read as some uA of supply current before the wake.
    rise = EN_FALL + OFF_TIME
    nodes = [f"v({node})" for node in session.slow + session.sense]
    with static_session(session) as static:
        cycle = held(static, static.base(code) | {"en1": 0.0, "en2": 1.0})
        t, vectors = slow_run(static, cycle, "wake_slow", rise + max(WAKE_AT.values()), ["i(vsupply)", *nodes])
    i_sup, states = vectors[0], vectors[1:]
    span = (t >= rise) & (t <= rise + WAKE_AT[""])
    charge = -np.trapezoid(i_sup[span], t[span])
    figures["off_before_wake_ua"] = -1e6 * window_mean(t, i_sup, rise - 0.5e-6, rise)
    figures["wake_charge_nc"] = 1e9 * charge
    figures["wake_energy_nj"] = 1e9 * charge * session.vdd

    # the measured window from each state
    for label, at in WAKE_AT.items():
        start = state_at(t, states, rise + at)
        params, rf = session.measured(code, label=f"_wake{label}", p_if_dbm=P_IF_DBM, start=start)
        t_run, d, stop = session.transient(params, f"wake{label}", window)
        t0 = session.checks(t_run, d, stop, params, rf, window, label=f"_wake{label}", strict=False)
        gain = dbm(abs(phasor(t_run, d["out"], F_LO + F_IF, t0, stop))) - P_IF_DBM
        figures[f"gain_wake{label}_db"] = gain
        figures[f"gain_wake{label}_error_db"] = abs(gain - figures["gain_settled_db"])
        figures[f"re_zin_wake{label}_ohm"] = re_zin(t_run, d, t0, stop)
        figures[f"re_zin_wake{label}_error_ohm"] = abs(figures[f"re_zin_wake{label}_ohm"] - figures["re_zin_settled_ohm"])


def run(kind, folder):
    top = without_well_junctions(folder) if kind == "off" else None
    session = Session(kind, folder, top=top, carried=CARRIED_NODES)
    try:
        (off_run if kind == "off" else wake_run)(session)
    finally:
        session.close()
    return session.figures


def main(argv):
    return mixer.bench_main(argv, ("off", "wake"), run, USAGE)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
