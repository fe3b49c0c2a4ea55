"""Tests of the bench drivers' own arithmetic (no simulation): DFT phasors over whole periods,
the spur bench's two-phase solution, the stab bench's margins and its probe insertion."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import mixer  # noqa: E402
import stab  # noqa: E402


def test_phasor_reads_amplitude_and_phase_on_a_nonuniform_grid():
    rng = np.random.default_rng(7)  # fixed seed: a jittered time grid like a transient's
    t = np.sort(np.concatenate([[0.0, 30e-9], rng.uniform(0, 30e-9, 60000)]))
    y = 0.3 * np.cos(2 * np.pi * 3.8e9 * t + 0.4) + 0.01 * np.cos(2 * np.pi * 3.7e9 * t) + 0.2
    p = mixer.phasor(t, y, 3.8e9, 10e-9, 30e-9)
    assert abs(abs(p) - 0.3) < 2e-3
    # the phase is referred to the window's start
    expected = np.exp(1j * (0.4 + 2 * np.pi * 3.8e9 * 10e-9))
    assert abs(p / abs(p) - expected) < 1e-2
    # a tone at another bin of the window does not leak in
    assert abs(mixer.phasor(t, y, 3.75e9, 10e-9, 30e-9)) < 2e-3


def test_if_emf_makes_the_available_power():
    emf = mixer.if_emf(-27.0)
    available = emf ** 2 / (8 * mixer.R_SOURCE)
    assert math.isclose(10 * math.log10(available / 1e-3), -27.0, abs_tol=1e-9)


def test_dbm_of_a_sine_in_50_ohm():
    assert math.isclose(mixer.dbm(math.sqrt(2 * 50 * 1e-3)), 0.0, abs_tol=1e-9)


def test_spur_two_phase_solution_finds_the_worst_phase():
    """Each spur is A e^{jp} + B e^{-jp}; runs at p = 0 and 90 degrees recover |A| + |B|,
    the sum at the worst tone phase, even where they cancel at p = 0 (second review of the plan, case 1)."""
    a, b = 1e-3 * np.exp(0.3j), 1e-3 * np.exp(0.3j + 1j * np.pi)  # opposed at p = 0
    s0 = a + b
    s90 = a * 1j + b * -1j
    ra, rb = (s0 - 1j * s90) / 2, (s0 + 1j * s90) / 2
    assert abs(s0) < 1e-12
    assert math.isclose(abs(ra) + abs(rb), 2e-3, rel_tol=1e-9)
    worst = max(abs(a * np.exp(1j * p) + b * np.exp(-1j * p)) for p in np.linspace(0, 2 * np.pi, 721))
    assert math.isclose(worst, abs(ra) + abs(rb), rel_tol=1e-4)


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
    # unity gain near 100 MHz: phase -90 - 5.7 - 2.9 degrees
    assert 75 < pm < 85
    assert gm > 10


def test_stab_probes_cut_both_m2_gates():
    text = "\n".join([".subckt gm_stage if_p if_n s_p s_n v_g1 v_b2 nb pb vdd vss",
                      "xm2p vdd g2p if_p if_p sky130_fd_pr__nfet_01v8 w=30 l=0.15",
                      "xm2n vdd g2n if_n if_n sky130_fd_pr__nfet_01v8 w=30 l=0.15",
                      ".ends gm_stage", ""])
    out = stab.probed_netlist(text)
    assert "xm2p vdd g2p_m if_p" in out and "xm2n vdd g2n_m if_n" in out
    assert "vzp g2p_m g2p" in out and "vzn g2n_m g2n" in out


def test_stab_refuses_a_netlist_without_m2():
    with pytest.raises(SystemExit):
        stab.probed_netlist(".subckt gm_stage a b\nr1 a b 1k\n.ends\n")
