# ----------------------------------------------------------------------------------------------
# test_benches.py: arithmetic and netlist handling of the bench drivers
# ----------------------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import mixer  # noqa: E402
import power  # noqa: E402
import stab  # noqa: E402


# ---- measures --------------------------------------------------------------------------------

def test_phasor_reads_amplitude_and_phase_on_a_nonuniform_grid():
    rng = np.random.default_rng(7)  # jittered time grid, like a transient's
    t = np.sort(np.concatenate([[0.0, 30e-9], rng.uniform(0, 30e-9, 60000)]))
    y = 0.3 * np.cos(2 * np.pi * 3.8e9 * t + 0.4) + 0.01 * np.cos(2 * np.pi * 3.7e9 * t) + 0.2
    p = mixer.phasor(t, y, 3.8e9, 10e-9, 30e-9)
    assert abs(abs(p) - 0.3) < 2e-3

    # phase referred to the window's start
    expected = np.exp(1j * (0.4 + 2 * np.pi * 3.8e9 * 10e-9))
    assert abs(p / abs(p) - expected) < 1e-2

    # no leak from another bin
    assert abs(mixer.phasor(t, y, 3.75e9, 10e-9, 30e-9)) < 2e-3


def test_if_emf_makes_the_available_power():
    emf = mixer.if_emf(-27.0)
    available = emf ** 2 / (8 * mixer.R_SOURCE)
    assert math.isclose(10 * math.log10(available / 1e-3), -27.0, abs_tol=1e-9)


def test_dbm_of_a_sine_in_50_ohm():
    assert math.isclose(mixer.dbm(math.sqrt(2 * 50 * 1e-3)), 0.0, abs_tol=1e-9)


def test_transient_step_defaults_to_the_benches_step(monkeypatch):
    monkeypatch.delenv("SIGNOFF_STEP_PS", raising=False)
    assert mixer.transient_step() == mixer.T_STEP


def test_transient_step_takes_a_rows_step_in_ps(monkeypatch):
    monkeypatch.setenv("SIGNOFF_STEP_PS", "3")
    assert math.isclose(mixer.transient_step(), 3e-12, rel_tol=1e-12)


@pytest.mark.parametrize("text", ["", "3ps", "nan", "inf", "0", "-6"])
def test_transient_step_refuses_a_step_that_is_not_a_positive_number(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_STEP_PS", text)
    with pytest.raises(mixer.BenchError, match="SIGNOFF_STEP_PS"):
        mixer.transient_step()


# ---- spur products ---------------------------------------------------------------------------

# Each spur is A e^{jp} + B e^{-jp} in the tone's phase p. The first pair cancels at p = 0.
@pytest.mark.parametrize("a, b", [
    (1e-3 * np.exp(0.3j),     1e-3 * np.exp(0.3j + 1j * np.pi)),
    (2e-3 * np.exp(0.3j),     0.5e-3 * np.exp(-1.2j + 1j * np.pi)),
    (0.5e-3 * np.exp(-1.2j),  2e-3 * np.exp(0.3j + 1j * np.pi)),
])
def test_spur_products_find_the_worst_phase(a, b):
    def spur(p):
        return a * np.exp(1j * p) + b * np.exp(-1j * p)

    found_a, found_b = mixer.spur_products(spur(0.0), spur(np.pi / 2))
    assert abs(found_a - a) < 1e-12 * abs(a)
    assert abs(found_b - b) < 1e-12 * abs(b)
    worst = max(abs(spur(p)) for p in np.linspace(0, 2 * np.pi, 721))
    assert math.isclose(worst, abs(found_a) + abs(found_b), rel_tol=1e-4)
    assert abs(spur(0.0)) < worst - 1e-4


# ---- core nets -------------------------------------------------------------------------------

TOP = """\
.subckt fatmix vdd vss if_p if_n lo_p lo_n rf_p rf_n trim4 trim3 trim2 trim1 trim0
xcore if_p if_n lo_p lo_n rf_p rf_n v_g1 v_b2 v_cas nb pb vdd vss fatmix_core
.ends fatmix
"""

GM_STAGE = """\
.subckt gm_stage if_p if_n s_p s_n v_g1 v_b2 v_cas nb pb vdd vss
xm2p vdd g2p m2p m2p sky130_fd_pr__nfet_01v8 w=130 l=0.5 nf=26
xrfp0 m2p if_p vss sky130_fd_pr__res_high_po w=5.73 l=0.6
xrfp1 if_p m2p vss sky130_fd_pr__res_high_po w=5.73 l=0.6
xcfp m2p if_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xm2n vdd g2n m2n m2n sky130_fd_pr__nfet_01v8 w=130 l=0.5 nf=26
xrfn0 m2n if_n vss sky130_fd_pr__res_high_po w=5.73 l=0.7
xrsp d1p x2p vss sky130_fd_pr__res_high_po w=5.73 l=1.2
.ends gm_stage
"""

SCHEMATIC = TOP + """\
.subckt fatmix_core if_p if_n lo_p lo_n rf_p rf_n v_g1 v_b2 v_cas nb pb vdd vss
xgm if_p if_n s_p s_n v_g1 v_b2 v_cas nb pb vdd vss gm_stage
xquad s_p s_n lo_p lo_n op on vdd vdd vss quad
.ends fatmix_core
""" + GM_STAGE

EXTRACTED = TOP + """\
.subckt fatmix_core if_p if_n lo_p lo_n rf_p rf_n v_g1 v_b2 v_cas nb pb vdd vss
X0 vdd xgm_g2p xgm_m2p xgm_m2p sky130_fd_pr__nfet_01v8 w=130 l=0.5
X1 xgm_m2p if_p vss sky130_fd_pr__res_high_po_5p73 l=0.6
X2 if_p xgm_m2p vss sky130_fd_pr__res_high_po_5p73 l=0.6
X3 vdd xgm_g2n xgm_m2n xgm_m2n sky130_fd_pr__nfet_01v8 w=130 l=0.5
X4 XGM_M2N IF_N VSS sky130_fd_pr__res_high_po_5p73 l=0.7
X5 xgm_d1p xgm_x2p vss sky130_fd_pr__res_high_po_5p73 l=1.2
X6 op lo_p s_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.15
C0 xgm_g2p vss 1.2f
.ends
"""


def test_core_names_schematic_nets_through_the_blocks():
    core = mixer.Core(SCHEMATIC)
    assert not core.extracted
    assert core.net("g2p", "xgm") == "x1.xcore.xgm.g2p"
    assert core.net("op") == "x1.xcore.op"
    assert mixer.slow_nodes(core) == ["x1.xcore.xgm.g2p", "x1.xcore.xgm.g2n", "if_p", "if_n"]


def test_core_names_extracted_nets_flat():
    core = mixer.Core(EXTRACTED)
    assert core.extracted
    assert core.net("m2n", "xgm") == "x1.xcore.xgm_m2n"
    assert core.net("x2p", "xgm") == "x1.xcore.xgm_x2p"
    assert core.net("op") == "x1.xcore.op"
    assert mixer.slow_nodes(core) == ["x1.xcore.xgm_g2p", "x1.xcore.xgm_g2n", "if_p", "if_n"]


@pytest.mark.parametrize("name, local", [("x2n", "xgm_x2n"), ("m2", "xgm_m2")])
def test_core_refuses_a_net_the_extraction_lacks(name, local):
    # xgm_m2 is only a prefix of xgm_m2p and xgm_m2n
    with pytest.raises(mixer.BenchError) as caught:
        mixer.Core(EXTRACTED).net(name, "xgm")
    assert f"no net {local}:" in str(caught.value)
    assert f"xgm/{name} " in str(caught.value)


def test_core_needs_the_fatmix_core_subcircuit():
    with pytest.raises(mixer.BenchError, match=r"no \.subckt fatmix_core"):
        mixer.Core(TOP + GM_STAGE)


# ---- power modes --------------------------------------------------------------------------

CARRIED_SCHEMATIC = ["x1.xcore.xgm.g2p", "x1.xcore.xgm.g2n", "if_p", "if_n", "x1.xcore.xgm.g1p", "x1.xcore.xgm.g1n",
                     "x1.nb", "x1.pb", "x1.v_g1", "x1.v_b2", "x1.v_cas", "x1.xbias.rc", "rf_p", "rf_n"]


def test_power_modes_carry_m1_gates_and_the_bias_lines():
    core = mixer.Core(SCHEMATIC)
    assert mixer.slow_nodes(core, power.CARRIED_NODES) == CARRIED_SCHEMATIC

    # every carried node gets its own .ic parameter, in the same order
    deck = mixer.deck_text("header.spice", "cells.spice", "wake", core, carried=power.CARRIED_NODES)
    ic = next(line for line in deck.splitlines() if line.startswith(".ic "))
    assert ic.split()[1:] == [f"v({node})={{ic{n}}}" for n, node in enumerate(CARRIED_SCHEMATIC)]
    assert " ic13=0" in deck and " ic14=" not in deck


def test_power_modes_need_m1_gates_labelled_in_the_extraction():
    with pytest.raises(mixer.BenchError, match="label xgm/g1p in the layout"):
        mixer.slow_nodes(mixer.Core(EXTRACTED), power.CARRIED_NODES)


def test_the_well_junctions_leave_the_top_level_and_nothing_else(tmp_path):
    copy = power.without_well_junctions(tmp_path)
    original = (ROOT / "cells" / "fatmix.spice").read_text().splitlines()
    kept = copy.read_text().splitlines()
    assert [line for line in original if line not in kept] == [
        line for line in original if line.startswith("xdj") and power.WELL_JUNCTION in line]
    assert len(original) - len(kept) == 4
    assert any("diode_ps2dn" in line for line in kept)


def test_a_top_level_without_four_well_junctions_is_refused(tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    text = (ROOT / "cells" / "fatmix.spice").read_text()
    kept = [line for line in text.splitlines() if not line.startswith("xdj2n ")]
    (tmp_path / "cells" / "fatmix.spice").write_text("\n".join(kept) + "\n")
    monkeypatch.setattr(power, "ROOT", tmp_path)
    with pytest.raises(mixer.BenchError, match="four sky130_fd_pr__model__parasitic__diode_pw2dn"):
        power.without_well_junctions(tmp_path)


class Recorder:
    def __init__(self):
        self.commands = []

    def cmd(self, *commands):
        self.commands += commands


def test_off_state_options_go_back_to_the_defaults_after_a_failure():
    spice = Recorder()
    with pytest.raises(mixer.BenchError):
        with power.off_state_options(spice):
            spice.cmd("tran 1n 5u")
            raise mixer.BenchError("stopped")
    assert spice.commands == ["option method=gear", "option trtol=50", "tran 1n 5u",
                              "option method=trap", "option trtol=7"]


def test_state_between_two_points_is_interpolated():
    t = np.array([0.0, 1e-6, 2e-6])
    state = power.state_at(t, [np.array([0.0, 1.0, 3.0]), np.array([1.8, 1.8, 0.0])], 1.5e-6)
    assert state == pytest.approx([2.0, 0.9])


@pytest.mark.parametrize("driver, kind", [(power, "conv"), (power, "flat"), (mixer, "off"), (mixer, "wake")])
def test_each_driver_runs_its_own_benches_only(driver, kind, capsys):
    assert driver.main([f"{driver.__name__}.py", kind]) == 2
    assert "usage" in capsys.readouterr().err


# ---- RF copies -------------------------------------------------------------------------------

def test_rf_copies_of_a_schematic():
    core = mixer.Core(SCHEMATIC)
    assert core.rf_copies("p") == ["xrfp0_copyp rfcopy_p 0 0 sky130_fd_pr__res_high_po w=5.73 l=0.6",
                                   "xrfp1_copyp rfcopy_p 0 0 sky130_fd_pr__res_high_po w=5.73 l=0.6"]
    assert core.rf_copies("n") == ["xrfn0_copyn rfcopy_n 0 0 sky130_fd_pr__res_high_po w=5.73 l=0.7"]


def test_rf_copies_of_an_extraction():
    core = mixer.Core(EXTRACTED)
    assert core.rf_copies("p") == ["X1_copyp rfcopy_p 0 0 sky130_fd_pr__res_high_po_5p73 l=0.6",
                                   "X2_copyp rfcopy_p 0 0 sky130_fd_pr__res_high_po_5p73 l=0.6"]
    assert core.rf_copies("n") == ["X4_copyn rfcopy_n 0 0 sky130_fd_pr__res_high_po_5p73 l=0.7"]


@pytest.mark.parametrize("text, side", [
    (SCHEMATIC.replace("xrfn0 m2n if_n", "xrfn0 m2n if_p"),                          "n"),
    (EXTRACTED.replace("X1 xgm_m2p", "X1 xgm_d1p").replace("X2 if_p", "X2 if_n"),    "p"),
])
def test_rf_copies_fail_without_rf(text, side):
    core = mixer.Core(text)
    with pytest.raises(mixer.BenchError, match=f"no res_high_po between m2{side} and if_{side} "):
        core.rf_copies(side)
    assert core.rf_copies("n" if side == "p" else "p")


# ---- stab bench ------------------------------------------------------------------------------

def test_margins_of_a_loop_that_never_reaches_unity():
    f = np.logspace(5, 10, 200)
    t = 0.4 / (1 + 1j * f / 1e9) ** 2
    pm, gm, peak = stab.margins(f, t)
    assert pm == 180.0
    assert math.isclose(gm, -20 * math.log10(0.4), rel_tol=1e-6)


def test_margins_of_a_three_pole_loop():
    f = np.logspace(5, 11, 3000)
    t = 100 / (1 + 1j * f / 1e6) / (1 + 1j * f / 1e9) / (1 + 1j * f / 2e9)
    pm, gm, _ = stab.margins(f, t)

    # unity gain near 100 MHz, phase -90 - 5.7 - 2.9 degrees
    assert 75 < pm < 85
    assert gm > 10


SCHEMATIC_CORE = "\n".join([
    ".subckt fatmix_core if_p if_n lo_p lo_n rf_p rf_n v_g1 v_b2 v_cas nb pb vdd vss",
    "xgm if_p if_n s_p s_n v_g1 v_b2 v_cas nb pb vdd vss gm_stage",
    ".ends fatmix_core",
    ".subckt gm_stage if_p if_n s_p s_n v_g1 v_b2 v_cas nb pb vdd vss",
    "xm2p vdd g2p m2p m2p sky130_fd_pr__nfet_01v8 w=130 l=0.5 nf=26",
    "xm2n vdd g2n m2n m2n sky130_fd_pr__nfet_01v8 w=130 l=0.5 nf=26",
    "xc2p x2p g2p sky130_fd_pr__cap_mim_m3_1 w=38 l=38",
    ".ends gm_stage", ""])


def extracted_core(fingers_p, fingers_n, finger_w=5.0):
    lines = [".subckt fatmix_core if_p if_n lo_p lo_n rf_p rf_n v_g1 v_b2 v_cas nb pb vdd vss"]
    lines += [f"X{k} vdd xgm_g2p xgm_m2p xgm_m2p sky130_fd_pr__nfet_01v8 w={finger_w} l=0.5" for k in range(fingers_p)]
    lines += [f"X{100 + k} vdd xgm_g2n xgm_m2n xgm_m2n sky130_fd_pr__nfet_01v8 w={finger_w} l=0.5" for k in range(fingers_n)]
    lines += ["X900 xgm_x2p xgm_g2p sky130_fd_pr__cap_mim_m3_1 w=38 l=38", ".ends fatmix_core", ""]
    return "\n".join(lines)


def test_stab_probes_cut_both_m2_gates_in_the_schematic():
    core = mixer.Core(SCHEMATIC_CORE)
    out = stab.probed_netlist(SCHEMATIC_CORE, core, 130)
    assert "xm2p vdd g2p_m m2p" in out and "xm2n vdd g2n_m m2n" in out
    assert "vzp g2p_m g2p" in out and "vzn g2n_m g2n" in out
    assert "xc2p x2p g2p sky130" in out


def test_stab_probes_cut_every_finger_of_the_extraction():
    text = extracted_core(26, 26)
    core = mixer.Core(text)
    out = stab.probed_netlist(text, core, 130)
    assert out.count(" xgm_g2p_m xgm_m2p ") == 26 and out.count(" xgm_g2n_m xgm_m2n ") == 26
    assert "vzp xgm_g2p_m xgm_g2p" in out and "vzn xgm_g2n_m xgm_g2n" in out
    assert "X900 xgm_x2p xgm_g2p sky130" in out


def test_stab_counts_multiplied_instances():
    text = extracted_core(0, 0).replace(".ends fatmix_core", "\n".join([
        "XM0 vdd xgm_g2p xgm_m2p xgm_m2p sky130_fd_pr__nfet_01v8 w=5.0 l=0.5 m=26 mult=26",
        "XM1 vdd xgm_g2n xgm_m2n xgm_m2n sky130_fd_pr__nfet_01v8 w=5.0 l=0.5 m=13 mult=13",
        "XM2 vdd xgm_g2n xgm_m2n xgm_m2n sky130_fd_pr__nfet_01v8 w=5.0 l=0.5 m=13 mult=13",
        ".ends fatmix_core"]))
    out = stab.probed_netlist(text, mixer.Core(text), 130)
    assert "XM0 vdd xgm_g2p_m xgm_m2p" in out and out.count("xgm_g2n_m xgm_m2n") == 2
    with pytest.raises(mixer.BenchError):
        stab.probed_netlist(text.replace("m=26 mult=26", "m=13 mult=13"), mixer.Core(text), 130)


@pytest.mark.parametrize("fingers", [(13, 26), (26, 13), (26, 0)])
def test_stab_refuses_a_loop_with_missing_fingers(fingers):
    text = extracted_core(*fingers)
    with pytest.raises(mixer.BenchError):
        stab.probed_netlist(text, mixer.Core(text), 130)


def test_stab_refuses_a_netlist_without_m2():
    text = ".subckt fatmix_core a b\nr1 a b 1k\n.ends\n"
    with pytest.raises(mixer.BenchError):
        stab.probed_netlist(text, mixer.Core(text), 130)


def test_ports_are_not_added_before_a_continued_header():
    text = TOP.replace(" trim0\n", " trim0\n+ en\n", 1)
    with pytest.raises(mixer.BenchError, match="continues its ports"):
        mixer.with_ports(text, "fatmix", None, ["q_s_p"])
