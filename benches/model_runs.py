# ----------------------------------------------------------------------------------------------
# model_runs.py: block runs, the link model, and the whole circuit beside it
# ----------------------------------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import mixer  # noqa: E402
from mixer import M1_DRAIN, BenchError, Session, dbm, if_emf, phasor, read_wrdata, set_params  # noqa: E402
from model import fit, link  # noqa: E402
from model.balun import Balun  # noqa: E402
from trim import procedure as trim  # noqa: E402

# ---- runs ------------------------------------------------------------------------------------
F_LO          = mixer.F_LO
F_IF          = mixer.F_IF
F_RF          = F_LO + F_IF
IF_GRID       = (10e6, 510e6, 51)
RF_GRID       = (3.0e9, 4.3e9, 131)
LEVELS_DBM    = (-27.0, -15.0, -11.0, -8.0, -5.0, -2.0, 1.0)
P_SMALL_DBM   = -27.0
P_LARGE_DBM   = -15.0
SHORT_OHM     = 0.1            # 0.1% of the quad's input resistance
GATE_OHM      = 10.0           # against the gates' 21 kohm bias resistors
OPEN_OHM      = 1e12
WHOLE_WINDOW  = 10e-9          # one IF period, 37 LO periods
QUAD_WINDOW   = 10e-9
GM_SETTLE     = 5e-9
GM_WINDOW     = 10e-9          # one IF period
GM_STEP       = 25e-12         # 50 ps read 0.11 dB more compression at -15 dBm than 25 ps

OUT_SETTLE    = 3e-9
OUT_WINDOW    = 10 / F_RF
OUT_STEP      = 6e-12          # as T_STEP; 8 ps read 0.14 dB more compression at -15 dBm than 4 ps
F_RIPPLE      = mixer.F_TONE

# A short across the quad's inputs (rsc, noiseless) gives the gm stage's current from the drop
# across it; isq and iop inject current into the quad's inputs and outputs; rgp and rgn with igp
# and ign hold the switch gates at one phase of the LO, so that the load is seen as it is while
# the quad commutates. The probes hold no voltage source: a 0 V source on s_p or a gate moved the
# LO-static operating point of the port by up to 6 mV (a 3% higher Re(Zin) at code 0, tt) against
# the benches' deck, which has none.
PROBES = [
    "* model probes at the quad",
    ".param rsc=%g isqamp=0 iopamp=0 fop=%g acop=0 rgate=%g vgp=0 vgn=0" % (OPEN_OHM, F_RF, OPEN_OHM),
    "rgp q_xquad_g_p 0 {rgate}",
    "igp 0 q_xquad_g_p dc {vgp/rgate}",
    "rgn q_xquad_g_n 0 {rgate}",
    "ign 0 q_xquad_g_n dc {vgn/rgate}",
    "rsc q_s_p q_s_n {rsc} noisy=0",
    "isq q_s_p q_s_n dc 0 sin(0 {isqamp} {fif})",
    "iop q_op q_on dc 0 ac {acop} sin(0 {iopamp} {fop})",
]
SHORT = f"v(q_s_p,q_s_n)/{SHORT_OHM:g}"


# every probe and source setting, so that no run inherits another's
DEFAULTS = dict(rsc=OPEN_OHM, isqamp=0.0, iopamp=0.0, fop=F_RF, acop=0.0, acif=1.0, acrail=0.0, fif=F_IF,
                rgate=OPEN_OHM, vgp=0.0, vgn=0.0)


def setting(*parts, **changes):
    merged = dict(DEFAULTS)
    for part in parts:
        merged |= part
    return merged | changes


def ac_vectors(spice, folder, name, expressions):
    """Complex AC vectors by expression, on the analysis' frequency grid."""
    columns = []
    for expression in expressions:
        columns += [f"real({expression})", f"imag({expression})"]
    spice.cmd(f"wrdata {folder}/{name}.data " + " ".join(columns))
    f, data = read_wrdata(folder / f"{name}.data", len(columns))
    return f, [data[2 * k] + 1j * data[2 * k + 1] for k in range(len(expressions))]


def noise_density(spice, output, f):
    """Output noise density (per rtHz) of one .noise point."""
    spice.cmd(f"noise {output} vif lin 1 {f:g} {f:g}")
    value, = spice.values("onoise_spectrum")
    if not (value > 0 and math.isfinite(value)):
        raise BenchError(f"the noise run at {output} gave {value}")
    return value


def block_runs(session, code):
    """Every block run at the corner and the trimmed code; returns the parameter set."""
    spice, core, folder = session.spice, session.core, session.folder
    static = session.base(code) | session.static_ics
    port = "v(if_p,if_n)"
    d1 = f"v({M1_DRAIN[0]},{M1_DRAIN[1]})"
    g2 = f"v({core.net('g2p', 'xgm')},{core.net('g2n', 'xgm')})"
    m2 = f"v({core.net('m2p', 'xgm')},{core.net('m2n', 'xgm')})"

    # gm stage: short-circuit current and the match's terms
    set_params(spice, **setting(static, rsc=SHORT_OHM))
    spice.cmd("op", "ac lin %d %g %g" % (IF_GRID[2], IF_GRID[0], IF_GRID[1]))
    if_hz, (i_sc, v_port) = ac_vectors(spice, folder, "gm", [SHORT, port])
    at = int(np.argmin(abs(if_hz - F_IF)))
    if abs(if_hz[at] - F_IF) > 1:
        raise BenchError("the IF grid misses 100 MHz")
    isc_noise = noise_density(spice, "v(q_s_p,q_s_n)", F_IF) / SHORT_OHM

    # ripple from the rail, short in place
    set_params(spice, **setting(static, rsc=SHORT_OHM, acif=0, acrail=1))
    spice.cmd("op", f"ac lin 1 {F_RIPPLE:g} {F_RIPPLE:g}")
    ripple_out, ripple_g2, ripple_isc = spice.values(
        "mag(v(out))", f"mag(v({core.net('g2p', 'xgm')}))", f"mag({SHORT})")

    # the port with the quad on the gm stage
    set_params(spice, **setting(static))
    spice.cmd("op", "ac lin %d %g %g" % (IF_GRID[2], IF_GRID[0], IF_GRID[1]))
    _, (zin,) = ac_vectors(spice, folder, "zin", [f"{port}/(-i(vif))"])

    # trim code against M2's transconductance, at the corner; the codes are set by altering the
    # trim sources, as the trim does, because a reset a code costs a second
    rf = session.rf_ohm
    gm02_by_code, zin_by_code = [], []
    for each in range(link.CODES):
        mixer.alter_code(spice, each, session.vdd)
        spice.cmd("op", f"ac lin 1 {F_IF:g} {F_IF:g}")
        z, vp, vg2, vm2, vd1 = spice.values(f"{port}/(-i(vif))", port, g2, m2, d1)
        gm02_by_code.append(fit.gm02(vg2, vm2, vp, rf))
        zin_by_code.append(complex(z).real)
        if each == code:
            gm01, rl, k_sense = fit.match_terms(i_sc[at], v_port[at], vp, vd1, vg2)

    return dict(if_hz=list(if_hz), gm=list(i_sc / v_port), zin=list(zin),
                gm01=gm01, rl=rl, k_sense=k_sense, rf=rf, gm02_by_code=gm02_by_code, zin_by_code=zin_by_code,
                isc_noise=isc_noise, f_ripple=F_RIPPLE,
                ripple_out=ripple_out, ripple_g2=ripple_g2, ripple_isc=ripple_isc)


def quad_run(session, params_lo, i_amp):
    """The quad commutating a 100 MHz current injected at its inputs, LO running, IF off; returns
    the sideband across op/on and rf_p/rf_n, and the gates' mean and swing."""
    gates = ("v(q_xquad_g_p)", "v(q_xquad_g_n)")
    t, d, stop = session.transient(setting(params_lo, ifamp=0.0, isqamp=i_amp), "quad", QUAD_WINDOW,
                                   extra=("v(q_op)", "v(q_on)", "v(rf_p)", "v(rf_n)", *gates))
    t0 = stop - QUAD_WINDOW
    v_op = phasor(t, d["v(q_op)"] - d["v(q_on)"], F_RF, t0, stop)
    v_rf = phasor(t, d["v(rf_p)"] - d["v(rf_n)"], F_RF, t0, stop)
    mean = mixer.window_mean(t, (d[gates[0]] + d[gates[1]]) / 2, t0, stop)
    swing = abs(phasor(t, (d[gates[0]] - d[gates[1]]) / 2, F_LO, t0, stop))
    return v_op, v_rf, mean, swing


def gm_commutating(session, params_lo):
    """|i_sc| per volt of EMF at F_IF with the LO running: the short across the quad's inputs
    leaves their common mode free, so the cascode sees the quad's own swing."""
    emf = if_emf(P_SMALL_DBM)
    t, d, stop = session.transient(setting(params_lo, ifamp=emf, rsc=SHORT_OHM), "gm_lo", QUAD_WINDOW,
                                   extra=("v(q_s_p)", "v(q_s_n)"))
    current = (d["v(q_s_p)"] - d["v(q_s_n)"]) / SHORT_OHM
    return abs(phasor(t, current, F_IF, stop - QUAD_WINDOW, stop)) / emf


def one_phase(static, gate_mean, gate_swing):
    """The static point with one switch of each pair conducting at its gate bias and the other
    held off at the LO's trough."""
    return setting(static, rgate=GATE_OHM, vgp=gate_mean, vgn=gate_mean - gate_swing)


def load_runs(session, held):
    """Load, followers and balun with the quad held at one phase: current into op/on."""
    spice, folder = session.spice, session.folder
    set_params(spice, **(held | {"acif": 0.0, "acop": 1.0}))
    spice.cmd("op", "ac lin %d %g %g" % (RF_GRID[2], RF_GRID[0], RF_GRID[1]))
    rf_hz, (v_op, v_rf, v_out) = ac_vectors(spice, folder, "load", ["v(q_op,q_on)", "v(rf_p,rf_n)", "v(out)"])
    out_noise = noise_density(spice, "v(out)", F_RF)
    return dict(rf_hz=list(rf_hz), z_load=list(-v_op), a_sf=list(v_rf / v_op), h_bal=list(v_out / v_rf),
                out_noise=out_noise)


def gm_levels(session, static):
    """|i_sc| per volt of EMF at each IF power, LO static."""
    found = []
    for p_dbm in LEVELS_DBM:
        emf = if_emf(p_dbm)
        t, d, stop = session.transient(setting(static, ifamp=emf, rsc=SHORT_OHM), f"gm{p_dbm:+.0f}",
                                       GM_WINDOW, extra=("v(q_s_p)", "v(q_s_n)"), settle=GM_SETTLE, step=GM_STEP)
        current = (d["v(q_s_p)"] - d["v(q_s_n)"]) / SHORT_OHM
        found.append(abs(phasor(t, current, F_IF, stop - GM_WINDOW, stop)) / emf)
    return found


def output_levels(session, held, currents):
    """|v(out)| per ampere injected into op/on at f_lo + F_IF, quad held at one phase, at each
    level."""
    found = []
    for p_dbm, current in zip(LEVELS_DBM, currents):
        t, d, stop = session.transient(held | {"iopamp": current}, f"out{p_dbm:+.0f}",
                                       OUT_WINDOW, settle=OUT_SETTLE, step=OUT_STEP)
        found.append(abs(phasor(t, d["out"], F_RF, stop - OUT_WINDOW, stop)) / current)
    return found


def whole(session, params_lo, rf_ohm, p_dbm, name):
    """The whole circuit with the LO running; gain at 3.8 GHz."""
    params = setting(params_lo, ifamp=if_emf(p_dbm))
    t, d, stop = session.transient(params, name, WHOLE_WINDOW)
    t0 = session.checks(t, d, stop, params, rf_ohm, WHOLE_WINDOW)
    return dbm(abs(phasor(t, d["out"], F_RF, t0, stop))) - p_dbm


def run(folder):
    session = Session("model", folder, probes=PROBES)
    figures = {}
    try:
        code = session.trim()
        params_lo, rf_sides = session.measured(code, p_if_dbm=P_SMALL_DBM)
        session.rf_ohm = sum(rf_sides) / 2
        static = session.base(code) | session.static_ics

        # block runs
        blocks = block_runs(session, code)
        i_small = abs(link.interp(F_IF, blocks["if_hz"], blocks["gm"])
                      * link.port_share(link.interp(F_IF, blocks["if_hz"], blocks["zin"]))) * if_emf(P_SMALL_DBM)
        v_quad, v_follow, gate_mean, gate_swing = quad_run(session, params_lo, i_small)
        held = one_phase(static, gate_mean, gate_swing)
        blocks |= load_runs(session, held)
        eta = fit.switching_efficiency(v_quad, i_small, link.interp(F_RF, blocks["rf_hz"], blocks["z_load"]))
        sf_factor = abs(v_follow / v_quad) / abs(link.interp(F_RF, blocks["rf_hz"], blocks["a_sf"]))
        gm_emf = gm_levels(session, static)
        lo_factor = gm_commutating(session, params_lo) / (i_small / if_emf(P_SMALL_DBM))
        currents = [link.SIDEBAND * eta * g * if_emf(p) for g, p in zip(gm_emf, LEVELS_DBM)]
        t_out = output_levels(session, held, currents)
        p = link.Params(corner=session.corner, code=code, f_lo=F_LO, eta=eta, lo_factor=lo_factor,
                        sf_factor=sf_factor,
                        p_dbm=list(LEVELS_DBM),
                        gm_emf=gm_emf, t_out=t_out, vdd=session.vdd, temp=session.temp, **blocks).check()
        (folder / "model_params.json").write_text(p.to_json())

        # the whole circuit beside it
        cg_small = whole(session, params_lo, rf_sides, P_SMALL_DBM, "whole_small")
        cg_large = whole(session, params_lo, rf_sides, P_LARGE_DBM, "whole_large")
        checked = session.figures
    finally:
        session.close()

    # the model
    levels, gains = link.large_signal_db(p)
    model_cg = float(link.conversion_gain_db(p))
    r0 = link.r0_by_code(p)
    figures["code"] = code
    figures["cg_db"] = model_cg
    figures["cg_transistor_db"] = cg_small
    figures["cg_error_db"] = abs(model_cg - cg_small)
    figures["flatness_db"] = link.flatness_db(p)
    figures["ip1db_dbm"] = link.p1db_dbm(levels, gains)
    figures["compression_model_db"] = link.compression_at_db(levels, gains, P_LARGE_DBM)
    figures["compression_transistor_db"] = cg_small - cg_large
    figures["noise_dbm_hz"] = link.noise_dbm_hz(p)
    figures["r0_ohm"] = float(r0[code])
    figures["r0_ac_ohm"] = p.zin_by_code[code]
    figures["r0_error_pct"] = 100 * (r0[code] / p.zin_by_code[code] - 1)
    figures["model_code"] = int(np.argmin(abs(r0 - trim.TARGET_AC_OHM)))
    figures["eta_sw"] = eta
    figures["lo_factor"] = lo_factor
    figures["sf_factor"] = sf_factor
    figures["gate_swing_v"] = gate_swing
    figures["gm01_ms"] = 1e3 * p.gm01
    figures["gm02_ms"] = 1e3 * p.gm02_by_code[code]
    figures["rl_ohm"] = p.rl
    figures["k_sense"] = p.k_sense
    figures["rf_ohm"] = p.rf
    figures["balun_loss_db"] = float(Balun().loss_db(F_RF))
    figures["balun_in_place_db"] = float(20 * np.log10(abs(link.interp(F_RF, p.rf_hz, p.h_bal))
                                                        / abs(Balun().transfer(F_RF))))
    ripple = link.ripple_db(p)
    figures["ripple_out_db"], figures["ripple_g2_db"], figures["ripple_isc_db"] = ripple
    for name in ("m2_min_ma", "m2_mean_ma", "port_cm_v", "m2_drift_pct", "port_cm_drift_pct", "i_ref_ua", "i_live_ua"):
        figures[name] = checked[name]

    curves = {
        "if_hz": list(np.linspace(*link.IF_BAND, 51)),
        "gain_if_db": list(link.conversion_gain_db(p, np.linspace(*link.IF_BAND, 51))),
        "rf_hz": list(np.linspace(*link.RF_BAND, 45)),
        "gain_rf_db": list(link.rf_response_db(p, np.linspace(*link.RF_BAND, 45))),
        "r0_by_code_ohm": list(r0),
        "zin_by_code_ohm": list(p.zin_by_code),
        "gain_by_code_db": list(link.gain_by_code_db(p)),
        "p_dbm": list(levels),
        "gain_large_db": list(gains),
        "whole_db": {str(P_SMALL_DBM): cg_small, str(P_LARGE_DBM): cg_large},
    }
    import json
    (folder / "model_curves.json").write_text(json.dumps(curves, indent=1))
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", os.getcwd())).resolve()
    try:
        figures = run(folder)
    except (BenchError, trim.TrimError, link.ModelError) as error:
        print(f"model: no figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            print(f"model: no figures: {name} is not a finite number ({value})", file=sys.stderr)
            return 1
    print("model: noise_dbm_hz is an estimate from .noise with the LO static (no periodic noise analysis)",
          file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
