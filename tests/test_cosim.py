# ----------------------------------------------------------------------------------------------
# test_cosim.py: arithmetic of the register-to-DAC bench
# ----------------------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cosim  # noqa: E402
from cosim import BenchError  # noqa: E402

ZERO = 814.34e-6
LSB  = 42.328e-6
OFF  = 34.0e-12
LO_LSB   = 6.51e-6
LO_WHOLE = 32 * LO_LSB / 2
LO_ZERO  = -LO_WHOLE
STATIC = {"p": (ZERO, LSB), "n": (ZERO, LSB), "lo": (LO_ZERO, LO_LSB, LO_WHOLE)}


def lo_outputs(code):
    """out_p and out_n of the LO-leakage DAC at a code, the whole current split by the code."""
    difference = LO_ZERO + code * LO_LSB
    return (LO_WHOLE + difference) / 2, (LO_WHOLE - difference) / 2


def right_currents():
    measured = {}
    for check, code, lo_code in cosim.CHECKS:
        for side in cosim.SIDES:
            measured[(check, side)] = OFF if code is None else ZERO + code * LSB
        outputs = (OFF, OFF) if lo_code is None else lo_outputs(lo_code)
        measured.update(zip([(check, side) for side in cosim.LO_SIDES], outputs))
    return measured


def level(source, time):
    """The value of a pwl() source line at a time, for times between its points."""
    numbers = [float(word) for word in source.split("pwl(")[1].rstrip(")").split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    value = points[0][1]
    for point_time, point_value in points:
        if point_time <= time:
            value = point_value
    return value


# ---- expected current ------------------------------------------------------------------------

def test_expected_current_of_a_code():
    assert math.isclose(cosim.expected_current(ZERO, LSB, 0), ZERO)
    assert math.isclose(cosim.expected_current(ZERO, LSB, 16), 1491.588e-6)
    assert math.isclose(cosim.expected_current(ZERO, LSB, 31), 2126.508e-6)


# ---- wrong codes -----------------------------------------------------------------------------

def test_right_currents_give_no_wrong_code():
    wrong, worst, worst_off = cosim.count_wrong(right_currents(), STATIC)
    assert wrong == 0 and worst < 1e-9
    assert math.isclose(worst_off, OFF / ZERO)


@pytest.mark.parametrize("offset_lsb", [1.0, -1.0, 0.3, -0.3])
def test_a_current_above_or_below_its_code_is_wrong(offset_lsb):
    measured = right_currents()
    measured[("write16", "n")] += offset_lsb * LSB
    wrong, worst, _ = cosim.count_wrong(measured, STATIC)
    assert wrong == 1
    assert math.isclose(worst, abs(offset_lsb), rel_tol=1e-6)


@pytest.mark.parametrize("offset_lsb", [0.2, -0.2])
def test_an_error_inside_the_tolerance_is_not_counted(offset_lsb):
    measured = right_currents()
    measured[("write31", "p")] += offset_lsb * LSB
    assert cosim.count_wrong(measured, STATIC)[0] == 0


def test_a_reversed_bit_order_swaps_codes_1_and_16():
    # 16 after EN reads as 1, and the writes of 1 and 16 trade places; 31 reads as itself
    measured = right_currents()
    for side in cosim.SIDES:
        measured[("enabled", side)] = ZERO + LSB
        measured[("write1", side)] = ZERO + 16 * LSB
        measured[("write16", side)] = ZERO + LSB
    assert cosim.count_wrong(measured, STATIC)[0] == 3


def test_both_sides_wrong_count_once():
    measured = right_currents()
    for side in cosim.SIDES:
        measured[("enabled", side)] = ZERO + 15 * LSB
    wrong, worst, _ = cosim.count_wrong(measured, STATIC)
    assert wrong == 1 and math.isclose(worst, 1.0, rel_tol=1e-6)


@pytest.mark.parametrize("first, second", [(0.1, 0.2), (0.2, 0.1)])
def test_the_worst_error_is_the_largest_in_either_order(first, second):
    measured = right_currents()
    measured[("write1", "p")] += first * LSB
    measured[("write31", "n")] -= second * LSB
    wrong, worst, _ = cosim.count_wrong(measured, STATIC)
    assert wrong == 0 and math.isclose(worst, 0.2, rel_tol=1e-6)


# ---- off check -------------------------------------------------------------------------------

def test_the_off_check_comes_first_and_has_no_code():
    assert cosim.CHECKS[0] == ("off", None, None)
    assert all(code is not None and lo_code is not None for _, code, lo_code in cosim.CHECKS[1:])


@pytest.mark.parametrize("fraction, wrong", [(0.005, 0), (-0.005, 0), (0.02, 1), (-0.02, 1)])
def test_an_off_sink_is_judged_against_one_percent_of_i0(fraction, wrong):
    # a sink that sources current is as wrong as one that sinks it
    measured = right_currents()
    measured[("off", "n")] = fraction * ZERO
    found, worst, worst_off = cosim.count_wrong(measured, STATIC)
    assert found == wrong and worst < 1e-9
    assert math.isclose(worst_off, abs(fraction), rel_tol=1e-6)


@pytest.mark.parametrize("first, second", [(0.003, 0.006), (0.006, 0.003)])
def test_the_worst_off_current_is_the_largest_in_either_order(first, second):
    measured = right_currents()
    measured[("off", "p")] = first * ZERO
    measured[("off", "n")] = second * ZERO
    assert math.isclose(cosim.count_wrong(measured, STATIC)[2], 0.006, rel_tol=1e-6)


def test_en_stuck_high_fails_the_off_check_only():
    measured = right_currents()
    for side in cosim.SIDES:
        measured[("off", side)] = ZERO + 16 * LSB
    wrong, _, worst_off = cosim.count_wrong(measured, STATIC)
    assert wrong == 1 and worst_off > 1


def test_en_never_set_fails_every_code():
    measured = right_currents()
    for check, _, _ in cosim.CHECKS:
        for side in cosim.SIDES + cosim.LO_SIDES:
            measured[(check, side)] = OFF
    assert cosim.count_wrong(measured, STATIC)[0] == len(cosim.CHECKS) - 1
    assert cosim.count_wrong_lo(measured, STATIC)[0] == len(cosim.CHECKS) - 1


# ---- missing values fail ---------------------------------------------------------------------

def test_a_missing_current_fails():
    measured = right_currents()
    del measured[("write1", "p")]
    with pytest.raises(BenchError):
        cosim.count_wrong(measured, STATIC)


def test_a_nan_current_fails():
    measured = right_currents()
    measured[("write1", "n")] = math.nan
    with pytest.raises(BenchError):
        cosim.count_wrong(measured, STATIC)


def test_a_dead_dac_fails():
    with pytest.raises(BenchError):
        cosim.count_wrong(right_currents(), {"p": (0.0, 0.0), "n": (ZERO, LSB)})


@pytest.mark.parametrize("zero", [0.0, -ZERO, math.nan])
def test_a_static_i0_that_is_no_current_fails(zero):
    # the off check is a fraction of I_0, so I_0 itself must be a positive current
    with pytest.raises(BenchError):
        cosim.count_wrong(right_currents(), {"p": (ZERO, LSB), "n": (zero, LSB)})


def test_a_value_ngspice_did_not_print_fails():
    text = "zero_p = 8.1434e-04\nzero_n = 8.1434e-04\nfull_p = 2.1265e-03\n"
    with pytest.raises(BenchError, match="full_n"):
        cosim.read_values(text, ["zero_p", "zero_n", "full_p", "full_n"])


def test_a_garbled_value_fails():
    with pytest.raises(BenchError):
        cosim.read_values("zero_p = 8.14e-0x\n", ["zero_p"])


def test_an_average_past_the_end_of_the_run_fails():
    # ngspice prints 0 with no error when the window starts after the last time point
    text = ("write31_p           =  0.000000e+00 from=  8.915000e-06 to=  8.815000e-06\n"
            "write16_p           =  1.491587e-03 from=  6.915000e-06 to=  7.015000e-06\n")
    spans = {"write16_p": (6.915e-6, 7.015e-6), "write31_p": (8.915e-6, 9.015e-6)}
    with pytest.raises(BenchError, match="write31_p"):
        cosim.read_averages(text, spans)
    assert cosim.read_averages(text, {"write16_p": spans["write16_p"]}) == {"write16_p": 1.491587e-3}


# ---- stimulus --------------------------------------------------------------------------------

def sources(vdd=1.8):
    return {line.split()[0]: line for line in cosim.stimulus(vdd)}


def test_each_write_puts_its_address_and_data_on_the_pins():
    # levels read half a period into each write's cycle, while we is high
    lines = sources()
    for step, writes in enumerate(cosim.WRITES, start=1):
        for cycle, (address, data) in enumerate(writes):
            time = cosim.falling(cosim.step_edge(step) + cycle) + cosim.PERIOD / 2
            assert level(lines["vwe"], time) == 1.8
            assert [level(lines[f"va{bit}"], time) for bit in (1, 0)] == \
                [1.8 * ((address >> bit) & 1) for bit in (1, 0)]
            assert [level(lines[f"vw{bit}"], time) for bit in range(4, -1, -1)] == \
                [1.8 * ((data >> bit) & 1) for bit in range(4, -1, -1)]


def test_every_write_meets_a_rising_clock_edge():
    lines = sources()
    for step, writes in enumerate(cosim.WRITES, start=1):
        for cycle in range(len(writes)):
            edge = cosim.rising(cosim.step_edge(step) + cycle + 1)
            assert level(lines["vclk"], edge + 2 * cosim.EDGE) == 1.8
            assert level(lines["vwe"], edge) == 1.8
    assert all(len(writes) < cosim.BURST for writes in cosim.WRITES)


def test_en_is_written_before_any_trim_code():
    assert cosim.WRITES[0] == ((cosim.CTRL_ADDR, 1),)
    for writes, (_, code, lo_code) in zip(cosim.WRITES[1:], cosim.CHECKS[2:]):
        assert writes == ((cosim.TRIM_ADDR, code), (cosim.LOTRIM_ADDR, lo_code))


def test_lotrim_starts_at_its_reset_value_and_reaches_both_ends():
    # the register's reset of 16 is checked before any LOTRIM write
    assert cosim.CHECKS[1][2] == 16
    assert [lo_code for _, _, lo_code in cosim.CHECKS[2:]] == [0, 31, 16]


def test_we_is_low_between_writes():
    lines = sources()
    for step in range(1, len(cosim.WRITES) + 1):
        assert level(lines["vwe"], cosim.hold_end(step) - cosim.WINDOW) == 0


def test_every_window_closes_its_own_step():
    spans = cosim.windows()
    for step, (check, _, _) in enumerate(cosim.CHECKS):
        for side in cosim.SIDES + cosim.LO_SIDES:
            start, end = spans[(check, side)]
            assert math.isclose(end - start, cosim.WINDOW)
            assert cosim.falling(cosim.step_edge(step)) < start < end == cosim.hold_end(step)


def test_the_bias_core_gets_a_few_us_before_the_first_code():
    written = cosim.rising(cosim.step_edge(1) + 1)
    start, _ = cosim.windows()[("enabled", "p")]
    assert start - written > 3e-6


# ---- decks -----------------------------------------------------------------------------------

def test_en_is_held_high_for_the_static_points_and_driven_by_the_register_in_the_run():
    static = cosim.static_deck("header.spice", "cells.spice", 1.8).splitlines()
    run = cosim.cosim_deck("header.spice", "cells.spice", 1.8, "register.vvp").splitlines()
    assert "ven en 0 dc 1.8" in static
    assert not any(line.startswith("ven ") for line in run)
    register = next(line for line in run if line.startswith("areg "))
    assert register.endswith("[qen q4 q3 q2 q1 q0 ql4 ql3 ql2 ql1 ql0] register")
    assert "rdriveen den en 1000" in run
    for deck in (static, run):
        assert "xbias vdd 0 en nb nbo pb pbl i_dac v_g1 v_b2 v_cas wkb on bias" in deck


def test_the_lo_dac_sits_on_pb_with_its_outputs_at_m1s_drains():
    static = cosim.static_deck("header.spice", "cells.spice", 1.8).splitlines()
    run = cosim.cosim_deck("header.spice", "cells.spice", 1.8, "register.vvp").splitlines()
    for deck in (static, run):
        assert "xlodac lt4 lt3 lt2 lt1 lt0 d1p d1n pb vdd 0 lo_dac" in deck
        assert "vdrainp d1p 0 dc 0.5" in deck and "vdrainn d1n 0 dc 0.5" in deck
    assert [f"rdrivel{bit} dl{bit} lt{bit} 1000" for bit in range(4, -1, -1)] == \
        [line for line in run if line.startswith("rdrivel")]
    assert all(f"vlt{bit} lt{bit} 0 dc 0" in static for bit in range(5))


# ---- LO-leakage DAC --------------------------------------------------------------------------

def test_expected_difference_of_a_code():
    assert math.isclose(cosim.expected_difference(LO_ZERO, LO_LSB, 0), LO_ZERO)
    assert math.isclose(cosim.expected_difference(LO_ZERO, LO_LSB, 16), 0, abs_tol=1e-15)
    assert math.isclose(cosim.expected_difference(LO_ZERO, LO_LSB, 31), 15 * LO_LSB)


def test_right_lo_currents_give_no_wrong_code():
    wrong, worst, worst_off = cosim.count_wrong_lo(right_currents(), STATIC)
    assert wrong == 0 and worst < 1e-9
    assert math.isclose(worst_off, OFF / LO_WHOLE)


@pytest.mark.parametrize("offset_lsb, wrong", [(0.3, 1), (-0.3, 1), (0.2, 0), (-0.2, 0)])
def test_a_difference_off_its_code_is_judged_against_a_quarter_lsb(offset_lsb, wrong):
    measured = right_currents()
    measured[("write16", "lo_p")] += offset_lsb * LO_LSB
    found, worst, _ = cosim.count_wrong_lo(measured, STATIC)
    assert found == wrong
    assert math.isclose(worst, abs(offset_lsb), rel_tol=1e-6)


@pytest.mark.parametrize("offset_lsb, wrong", [(0.15, 1), (-0.15, 1), (0.1, 0), (-0.1, 0)])
def test_a_sum_off_the_whole_current_is_wrong(offset_lsb, wrong):
    # each output moved alike, so the difference holds and the sum moves by twice the step
    measured = right_currents()
    for side in cosim.LO_SIDES:
        measured[("write1", side)] += offset_lsb * LO_LSB
    found, worst, _ = cosim.count_wrong_lo(measured, STATIC)
    assert found == wrong
    assert math.isclose(worst, 2 * abs(offset_lsb), rel_tol=1e-6)


def test_a_dead_lo_dac_fails_at_code_16_too():
    measured = right_currents()
    for check, _, _ in cosim.CHECKS:
        for side in cosim.LO_SIDES:
            measured[(check, side)] = OFF
    assert cosim.count_wrong_lo(measured, STATIC)[0] == len(cosim.CHECKS) - 1


def test_swapped_lo_outputs_fail_every_code_but_16():
    measured = right_currents()
    for check, _, lo_code in cosim.CHECKS[1:]:
        p, n = lo_outputs(lo_code)
        measured[(check, "lo_p")], measured[(check, "lo_n")] = n, p
    assert cosim.count_wrong_lo(measured, STATIC)[0] == 2


def test_a_reversed_lotrim_bit_order_reads_16_as_1():
    measured = right_currents()
    for check, _, lo_code in cosim.CHECKS[1:]:
        if lo_code == 16:
            measured[(check, "lo_p")], measured[(check, "lo_n")] = lo_outputs(1)
    assert cosim.count_wrong_lo(measured, STATIC)[0] == 2


@pytest.mark.parametrize("fraction, wrong", [(0.005, 0), (-0.005, 0), (0.02, 1), (-0.02, 1)])
def test_an_off_lo_output_is_judged_against_one_percent_of_the_whole_current(fraction, wrong):
    measured = right_currents()
    measured[("off", "lo_p")] = fraction * LO_WHOLE
    found, _, worst_off = cosim.count_wrong_lo(measured, STATIC)
    assert found == wrong
    assert math.isclose(worst_off, abs(fraction), rel_tol=1e-6)


def test_a_missing_lo_current_fails():
    measured = right_currents()
    del measured[("write31", "lo_n")]
    with pytest.raises(BenchError):
        cosim.count_wrong_lo(measured, STATIC)


@pytest.mark.parametrize("lsb, whole", [(0.0, LO_WHOLE), (-LO_LSB, LO_WHOLE), (LO_LSB, 0.0),
                                        (math.nan, LO_WHOLE)])
def test_a_dead_lo_dac_fails(lsb, whole):
    static = dict(STATIC, lo=(LO_ZERO, lsb, whole))
    with pytest.raises(BenchError):
        cosim.count_wrong_lo(right_currents(), static)
