# ----------------------------------------------------------------------------------------------
# test_sweeps.py: arithmetic of the long sweeps' driver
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
import sweeps  # noqa: E402
from mixer import BenchError  # noqa: E402


# ---- P1dB ------------------------------------------------------------------------------------

LEVELS = [-27.0, -15.0, -11.0, -8.0, -5.0, -2.0, 1.0]
GAINS  = [0.30, 0.15, 0.00, -0.30, -0.90, -1.30, -2.50]


def test_p1db_interpolates_between_the_levels_either_side():
    # 1 dB under 0.30 dB is -0.70 dB, reached between -8 dBm (-0.30) and -5 dBm (-0.90)
    expected = -8.0 + 3.0 * (0.40 / 0.60)
    assert math.isclose(sweeps.p1db(LEVELS, GAINS), expected, abs_tol=1e-12)


def test_p1db_takes_the_levels_in_either_order():
    assert math.isclose(sweeps.p1db(LEVELS[::-1], GAINS[::-1]), sweeps.p1db(LEVELS, GAINS), abs_tol=1e-12)
    shuffled = [3, 0, 6, 1, 5, 2, 4]
    found = sweeps.p1db([LEVELS[k] for k in shuffled], [GAINS[k] for k in shuffled])
    assert math.isclose(found, -6.0, abs_tol=1e-12)


def test_p1db_refers_to_the_lowest_level_and_takes_the_first_fall():
    # expansion first, a fall past 1 dB below the -27 dBm gain, a recovery, then a deeper fall
    gains = [0.0, 0.4, -1.2, -0.5, -3.0]
    found = sweeps.p1db([-27, -20, -15, -10, -5], gains)
    assert math.isclose(found, -20 + 5 * (1.4 / 1.6), abs_tol=1e-12)


def test_p1db_is_none_where_the_gain_never_falls_1_db():
    assert sweeps.p1db([-27, -15, 1], [0.3, 0.2, -0.69]) is None


def test_p1db_level_exactly_1_db_down():
    assert math.isclose(sweeps.p1db([-27, -15, -5], [0.5, 0.25, -0.5]), -5.0, abs_tol=1e-12)


@pytest.mark.parametrize("levels, gains", [
    ([-27, -15], [0.3]),
    ([-27], [0.3]),
    ([-27, -15], [0.3, math.nan]),
    ([-27, math.inf], [0.3, 0.1]),
    ([-27, -27, -15], [0.3, 0.2, 0.1]),
])
def test_p1db_fails_on_a_garbled_sweep(levels, gains):
    with pytest.raises(BenchError):
        sweeps.p1db(levels, gains)


def test_level_names():
    assert [sweeps.level_name(p) for p in (-27.0, 1.0, 0.0, -3.0)] == ["m27", "p1", "0", "m3"]
    with pytest.raises(BenchError):
        sweeps.level_name(-2.5)


# ---- wake pulse ------------------------------------------------------------------------------

# wkb high while en is low, a dip from a glitch before en rises at 5 us, then the pulse from
# 5.01 us until it crosses back over 0.9 V at 5.65 us
PULSE_T = np.array([0.0, 1e-6, 1.01e-6, 1.02e-6, 5e-6, 5.01e-6, 5.6e-6, 5.7e-6, 7e-6])
PULSE_Y = np.array([1.8, 1.8, 0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8])


def test_pulse_end_is_the_crossing_back_after_the_start():
    assert sweeps.pulse_end(PULSE_T, PULSE_Y, 5e-6, 0.9) == pytest.approx(5.65e-6, abs=1e-15)
    # from before the glitch it is the glitch that ends first
    assert sweeps.pulse_end(PULSE_T, PULSE_Y, 0.0, 0.9) == pytest.approx(1.015e-6, abs=1e-15)


@pytest.mark.parametrize("y, message", [
    (np.full(9, 1.8),                               "no pulse"),
    (np.where(PULSE_T >= 5e-6, 0.0, 1.8),           "has not ended"),
])
def test_pulse_end_fails_without_a_whole_pulse(y, message):
    with pytest.raises(BenchError, match=message):
        sweeps.pulse_end(PULSE_T, y, 5e-6, 0.9)


# ---- LO drive --------------------------------------------------------------------------------

def test_lo_emf_of_a_power():
    # -3 dBm available from 50 ohm: 0.501 mW = EMF^2 / (8 x 50)
    assert math.isclose(sweeps.lo_emf(-3.0), 0.4477, abs_tol=1e-4)
    assert math.isclose(sweeps.lo_emf(-3.0), mixer.LO_EMF_PEAK, rel_tol=2e-3)
    assert math.isclose(sweeps.lo_emf(0.0), math.sqrt(0.4), rel_tol=1e-12)
    assert math.isclose(sweeps.lo_emf(-9.0) / sweeps.lo_emf(-3.0), 10 ** (-6 / 20), rel_tol=1e-12)


def test_lo_emf_fails_on_a_non_number():
    with pytest.raises(BenchError):
        sweeps.lo_emf(math.nan)


# ---- settling --------------------------------------------------------------------------------

def test_settling_time_of_an_exponential():
    # 2 dB short at t = 0 with tau = 100 ns: within 0.1 dB from tau ln 20 = 299.6 ns
    ends = 10e-9 * np.arange(1, 201)
    gains = 0.5 - 2.0 * np.exp(-ends / 100e-9)
    found = sweeps.settling_time(ends, gains, 0.1, final=0.5)
    assert math.isclose(found, 300e-9, rel_tol=1e-9)


def test_settling_time_takes_the_last_excursion_and_is_exact_at_the_band():
    ends = [10e-9, 20e-9, 30e-9, 40e-9, 50e-9, 60e-9]
    # in, out, in, out (rising overshoot), in, final
    values = [1.05, 0.7, 1.02, 1.3, 0.95, 1.0]
    assert math.isclose(sweeps.settling_time(ends, values, 0.1), 50e-9)
    assert math.isclose(sweeps.settling_time(ends, [1.0, 1.25, 0.75, 1.0, 1.0, 1.0], 0.25), 10e-9)


def test_settling_time_of_a_settled_record_is_its_first_slice():
    assert sweeps.settling_time([5e-9, 10e-9, 15e-9], [2.0, 2.0, 2.0], 0.01) == 5e-9


def test_settling_time_is_infinite_when_the_last_slice_misses_a_given_final():
    assert sweeps.settling_time([1.0, 2.0], [0.0, 0.5], 0.1, final=1.0) == math.inf


@pytest.mark.parametrize("ends, values", [
    ([1.0], [0.0]),
    ([1.0, 2.0], [0.0]),
    ([2.0, 1.0], [0.0, 0.0]),
    ([1.0, 1.0], [0.0, 0.0]),
    ([1.0, 2.0], [0.0, math.nan]),
])
def test_settling_time_fails_on_a_garbled_record(ends, values):
    with pytest.raises(BenchError):
        sweeps.settling_time(ends, values, 0.1)


def test_slice_gains_follow_a_known_envelope():
    # the 3.8 GHz output rises from 0.5 to 1 of a 0 dB-gain amplitude at -27 dBm, in steps
    t = np.arange(0, 40e-9 + 1e-13, 1e-12)
    full = math.sqrt(2 * 50 * 1e-3 * 10 ** (-27 / 10))
    envelope = np.where(t < 20e-9, 0.5, 1.0) * full
    y = envelope * np.cos(2 * np.pi * 3.8e9 * t) + 0.2 * np.cos(2 * np.pi * 3.7e9 * t)
    ends, gains = sweeps.slice_gains(t, y, 3.8e9, -27.0, 0.0, 40e-9, 10e-9)
    assert np.allclose(ends, [10e-9, 20e-9, 30e-9, 40e-9])
    assert np.allclose(gains, [20 * math.log10(0.5)] * 2 + [0.0] * 2, atol=0.01)
    assert math.isclose(sweeps.settling_time(ends, gains, 0.1), 30e-9)


def test_slices_fail_past_the_record():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(BenchError):
        sweeps.slices(t, t, 0.0, 20e-9, 10e-9)
    with pytest.raises(BenchError):
        sweeps.slice_gains(t, t, 3.8e9, -27.0, 0.0, 20e-9, 10e-9)


def test_running_mean_of_a_step():
    t = np.linspace(0, 100e-9, 10001)
    y = np.where(t < 50e-9, 0.0, 1.0) + 0.1 * np.sin(2 * np.pi * 3.7e9 * t)
    grid, mean = sweeps.running_mean(t, y, 10e-9)
    assert abs(np.interp(45e-9, grid, mean)) < 2e-3
    assert abs(np.interp(55e-9, grid, mean) - 0.5) < 2e-3
    assert abs(np.interp(70e-9, grid, mean) - 1.0) < 2e-3


def test_turn_on_figures_of_a_known_start(monkeypatch):
    # The gain steps from -1 to -2 dB at 45 ns, so the slice ending at 60 ns is the first settled
    # one. The port's common mode jumps 5 mV and decays with tau = 100 ns under a 10 mV ripple at
    # 2 f_LO. M2 and the supply hold still.
    monkeypatch.setattr(sweeps, "TURN_ON_TAIL", 100e-9)
    t = np.arange(0, 300e-9 + 1e-13, 1e-12)
    full = math.sqrt(2 * 50 * 1e-3 * 10 ** (-27 / 10))
    out = full * 10 ** (np.where(t < 45e-9, -1.0, -2.0) / 20) * np.cos(2 * np.pi * 3.8e9 * t)
    cm = 0.16 + 0.005 * np.exp(-t / 100e-9) + 0.010 * np.sin(2 * np.pi * 7.4e9 * t)
    d = {"out": out, "if_p": cm, "if_n": cm, "m2p_v": cm + 0.02, "m2n_v": cm + 0.02,
         "i_sup": np.full_like(t, -12e-3), "i_if": np.full_like(t, 1e-6)}
    rest = {"port_cm_v": 0.16, "m2_a": 2e-3, "supply_a": 12e-3}
    figures, table = sweeps.turn_on_figures(t, d, 300e-9, [10.0, 10.0], rest)
    assert math.isclose(figures["settle_gain_ns"], 60.0)
    assert math.isclose(figures["gain_first_db"], -1.0, abs_tol=0.01)
    assert math.isclose(figures["gain_final_db"], -2.0, abs_tol=0.01)
    assert math.isclose(figures["port_cm_excursion_mv"], 5 * (1 - math.exp(-0.1)) / 0.1, abs_tol=0.05)
    assert math.isclose(figures["port_cm_peak_mv"], 15.0, abs_tol=0.1)
    slice_mean = 5 * (1 - math.exp(-0.1)) / 0.1 * math.exp(0.1)    # times e^(-end / tau)
    assert math.isclose(figures["port_cm_tail_mv"], slice_mean * (math.exp(-3) - math.exp(-2)), abs_tol=0.05)
    assert math.isclose(figures["port_cm_settled_v"], 0.16, abs_tol=2e-5)
    assert math.isclose(figures["port_cm_tau_ns"], 100.0, rel_tol=0.02)
    # the slice ending at 110 ns is 1.75 mV off, the one ending at 120 ns 1.58 mV (band 1.6 mV)
    assert math.isclose(figures["settle_port_cm_ns"], 120.0)
    assert math.isclose(figures["m2_settled_ma"], 2.0, rel_tol=1e-6)
    assert math.isclose(figures["supply_end_ma"], 12.0, rel_tol=1e-6)
    assert "supply_tau_ns" not in figures and figures["settle_supply_ns"] == 10.0
    assert len(table) == 31 and table[0][0] == "end_ns" and table[-1][0] == "300"

    with pytest.raises(BenchError):
        sweeps.turn_on_figures(t, d, 90e-9, [10.0, 10.0], rest)


def test_exponential_tail_recovers_the_settled_value():
    ends = 10e-9 * np.arange(1, 301)
    values = 0.157 + 0.005 * np.exp(-ends / 700e-9)
    settled, tau = sweeps.exponential_tail(ends, values, 0.5e-6)
    assert math.isclose(settled, 0.157, abs_tol=1e-7)
    assert math.isclose(tau, 700e-9, rel_tol=1e-6)

    # a falling tail in the other direction, and a settled one
    settled, tau = sweeps.exponential_tail(ends, 4.6 - 0.1 * np.exp(-ends / 300e-9), 0.5e-6)
    assert math.isclose(settled, 4.6, abs_tol=1e-7) and math.isclose(tau, 300e-9, rel_tol=1e-6)
    flat = np.full(300, 17.8)
    flat[-1] = 17.81
    assert sweeps.exponential_tail(ends, flat, 0.5e-6) == (17.81, None)


def test_exponential_tail_declines_a_tail_too_slow_or_not_closing():
    ends = 10e-9 * np.arange(1, 301)
    slow = 1.0 + np.exp(-ends / 20e-6)
    assert sweeps.exponential_tail(ends, slow, 0.5e-6)[1] is None
    ringing = 1.0 + 0.01 * np.cos(2 * np.pi * ends / 1e-6)
    assert sweeps.exponential_tail(ends, ringing, 0.5e-6)[1] is None


def test_exponential_tail_fails_on_a_short_record():
    with pytest.raises(BenchError):
        sweeps.exponential_tail(10e-9 * np.arange(1, 101), np.ones(100), 0.5e-6)
    with pytest.raises(BenchError):
        sweeps.exponential_tail(10e-9 * np.arange(1, 301), np.full(300, math.nan), 0.5e-6)


# ---- spectra ---------------------------------------------------------------------------------

def test_spectrum_reads_each_line():
    t = np.sort(np.concatenate([[0.0, 30e-9], np.random.default_rng(3).uniform(0, 30e-9, 40000)]))
    y = 0.2 + 0.3 * np.cos(2 * np.pi * 3.8e9 * t + 1.0) + 0.01 * np.cos(2 * np.pi * 7.4e9 * t)
    freqs, amplitude = sweeps.spectrum(t, y, 10e-9, 30e-9)
    assert math.isclose(freqs[1], 50e6, rel_tol=1e-9)
    line = {f: amplitude[int(round(f / 50e6))] for f in (0.0, 3.8e9, 7.4e9, 3.75e9)}
    assert abs(line[0.0] - 0.2) < 1e-3
    assert abs(line[3.8e9] - 0.3) < 3e-3
    assert abs(line[7.4e9] - 0.01) < 1e-3
    assert line[3.75e9] < 1e-3


def test_dbv_and_dbm_into_100_ohm_differ_by_10_db():
    amplitude = 0.05
    assert math.isclose(mixer.dbm(amplitude, r=100.0) - sweeps.dbv(amplitude), 10.0, abs_tol=1e-9)
    assert math.isclose(sweeps.dbv(math.sqrt(2)), 0.0, abs_tol=1e-12)
    assert sweeps.dbv(0.0) == -math.inf


# ---- missing or garbled input ------------------------------------------------------------------

def test_driver_needs_a_known_kind():
    assert sweeps.main(["sweeps.py"]) == 2
    assert sweeps.main(["sweeps.py", "p1dB"]) == 2


def test_driver_fails_outside_the_sign_off_tool(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert sweeps.main(["sweeps.py", "p1db"]) == 1


def test_driver_fails_on_a_missing_netlist(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert sweeps.main(["sweeps.py", "spectrum"]) == 1


def test_garbled_waveform_file_fails(tmp_path):
    data = tmp_path / "run.data"
    data.write_text("0 1 0 2\n1e-12 1 1e-12\n")
    with pytest.raises((BenchError, ValueError)):
        mixer.read_wrdata(data, 2)
    with pytest.raises(OSError):
        mixer.read_wrdata(tmp_path / "absent.data", 2)


# ---- figure printout ---------------------------------------------------------------------------

def test_figures_print_as_name_equals_number(capsys):
    assert mixer.print_figures("p1db", {"gain_m27_db": 0.30214, "code": 21}) == 0
    assert capsys.readouterr().out == "gain_m27_db = 0.30214\ncode = 21\n"


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None, "0.3"])
def test_a_figure_that_is_no_finite_number_stops_every_line(capsys, bad):
    assert mixer.print_figures("p1db", {"gain_m27_db": 0.3, "p1db_dbm": bad}) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "p1db: no figures: p1db_dbm" in printed.err


def test_driver_prints_its_sweep_through_the_shared_printout(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setitem(sweeps.KINDS, "p1db", lambda folder: {"p1db_dbm": -6.5, "gain_m27_db": 0.3})
    assert sweeps.main(["sweeps.py", "p1db"]) == 0
    assert capsys.readouterr().out == "p1db_dbm = -6.5\ngain_m27_db = 0.3\n"
    monkeypatch.setitem(sweeps.KINDS, "p1db", lambda folder: {"p1db_dbm": math.nan})
    assert sweeps.main(["sweeps.py", "p1db"]) == 1
    assert capsys.readouterr().out == ""
