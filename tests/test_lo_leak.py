# ----------------------------------------------------------------------------------------------
# test_lo_leak.py: production trim of the LO leakage
# ----------------------------------------------------------------------------------------------
import cmath
import importlib.util
import math
import os
import pathlib
import random
import subprocess
import sys

import numpy as np
import pytest

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from trim import (FIRST_CODES, CheckReadError, LoTrimError, TrimError, append_read, check_lo_code,  # noqa: E402
                  choose_lo_code, fit, read_reads, write_reads)
from trim import lo_leak  # noqa: E402


def case(name):
    return CASES / f"{name}.loreads"


def run(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", *args], cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def power_dbm(vertex, floor_dbm, code, step=1e-3):
    leak = complex(-(vertex - 16) * step, math.sqrt(10 ** (floor_dbm / 10)))
    return 10 * math.log10(abs(leak + step * (code - 16)) ** 2)


def test_cases_are_what_the_generator_makes():
    spec = importlib.util.spec_from_file_location("make_lo_cases", CASES / "make_lo_cases.py")
    make_lo_cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(make_lo_cases)
    made = make_lo_cases.cases()
    assert sorted(made) == sorted(path.name for path in CASES.glob("*.loreads"))
    for name, text in made.items():
        assert (CASES / name).read_text() == text, f"{name} differs from make_lo_cases.py: rerun it"


# ---- good reads ------------------------------------------------------------------------------

# The cases are parts P = |A + B (code - 16)|^2 with B = 1e-3 sqrt(mW) a code, so the curvature
# is B^2 = 1e-6 mW/code^2 and the vertex and floor are the ones built in.

def test_known_reads():
    reads = read_reads(case("known"))
    assert list(reads) == [8, 16, 24] and reads.check is None
    assert reads[16] == pytest.approx(-49.385114313164365, abs=1e-12)
    result = fit(reads)
    assert result.vertex == pytest.approx(19.3, abs=1e-9)
    assert result.curvature == pytest.approx(1e-6, rel=1e-9)
    assert result.floor_dbm == pytest.approx(-62.0, abs=1e-9)
    assert result.code == 19
    assert choose_lo_code(case("known")) == 19


def test_shuffled_rows_give_the_same_fit():
    reads = read_reads(case("shuffled"))
    assert list(reads) == [24, 8, 16]
    assert reads == read_reads(case("known"))
    assert fit(reads) == fit(read_reads(case("known")))
    assert choose_lo_code(case("shuffled")) == 19


def test_reads_printed_to_a_thousandth_of_a_db():
    result = fit(read_reads(case("printed")))
    assert result.code == 19
    assert result.vertex == pytest.approx(19.3, abs=0.01)
    assert result.floor_dbm == pytest.approx(-62.0, abs=0.02)


@pytest.mark.parametrize("name, vertex, code", [
    ("tie_up_ascending",    19.5, 19),
    ("tie_up_descending",   19.5, 19),
    ("tie_low_ascending",   12.5, 13),
    ("tie_low_descending",  12.5, 13),
])
def test_tie_goes_to_the_code_nearer_16_in_either_order(name, vertex, code):
    reads = read_reads(case(name))
    assert list(reads) in ([8, 16, 24], [24, 16, 8])
    result = fit(reads)
    assert abs(result.vertex - vertex) <= lo_leak.TIE_CODE
    assert result.code == code
    assert choose_lo_code(case(name)) == code


def test_tie_in_memory_either_insertion_order():
    for vertex, code in ((19.5, 19), (12.5, 13), (15.5, 16), (16.5, 16)):
        reads = {c: power_dbm(vertex, -62.0, c) for c in FIRST_CODES}
        assert fit(reads).code == code
        assert fit(dict(reversed(list(reads.items())))).code == code


def test_rounding_off_a_tie():
    assert [lo_leak._round(vertex) for vertex in (19.5 + 1e-6, 19.5 - 1e-6, 19.5 + 1e-10, 12.5 - 1e-10)] == [20, 19, 19, 13]
    assert [lo_leak._round(vertex) for vertex in (-0.5, -7.3, 31.5, 40.0, 0.49, 30.51)] == [0, 0, 31, 31, 0, 31]


@pytest.mark.parametrize("name, code, vertex", [("clipped_high", 31, 34.0), ("clipped_low", 0, -2.2)])
def test_vertex_beyond_the_dac_is_clipped(name, code, vertex):
    result = check_lo_code(case(name))
    assert result.code == code and not result.layout_fault
    assert result.vertex == pytest.approx(vertex, abs=1e-9)
    assert result.floor_dbm == pytest.approx(-60.0, abs=1e-9)


def test_check_read_at_the_fit():
    result = check_lo_code(case("checked"))
    assert (result.code, result.layout_fault) == (19, False)
    assert result.floor_dbm == pytest.approx(-62.0, abs=1e-9)
    assert result.fourth_dbm == pytest.approx(power_dbm(19.3, -62.0, 19), abs=1e-12)
    assert result.predicted_dbm == pytest.approx(result.fourth_dbm, abs=1e-9)
    assert read_reads(case("checked")).check == (19, pytest.approx(-61.42090429600796, abs=1e-12))


def test_check_read_may_repeat_a_first_code():
    reads = read_reads(case("repeat"))
    assert reads.check == (16, reads[16])
    result = check_lo_code(case("repeat"))
    assert result.code == 16 and result.fourth_dbm == reads[16]
    assert result.floor_dbm == pytest.approx(-60.0, abs=1e-9)


def test_floor_over_the_limit_is_a_layout_fault():
    result = check_lo_code(case("layout_fault"))
    assert result.code == 18 and result.layout_fault
    assert result.floor_dbm == pytest.approx(-50.0, abs=1e-9)
    assert not check_lo_code(case("layout_fault"), limit_dbm=-45.0).layout_fault
    assert check_lo_code(case("checked"), limit_dbm=-62.5).layout_fault


def test_floor_under_zero_within_the_read_error_reads_minus_infinity():
    # parabola 1e-6 (code - 19.3)^2 - 1e-8 mW, 1e-8 mW under zero against a bound near 1e-6 mW
    reads = {code: 10 * math.log10(1e-6 * (code - 19.3) ** 2 - 1e-8) for code in FIRST_CODES}
    result = fit(reads)
    assert result.floor_dbm == -math.inf and result.floor_mw == pytest.approx(-1e-8, rel=1e-6)
    assert result.code == 19
    assert not lo_leak._check(lo_leak.Reads(reads, (19, -70.0)), lo_leak.LIMIT_DBM).layout_fault


# ---- check read ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, words", [
    # over the least first read, and so far off the fit that the fit's check refuses it first
    ("over_least",  ["-45.00 dBm at code 19", "off the fit's -61.42 dBm"]),
    ("off_fit",     ["off the fit's -61.42 dBm", "reads' own error"]),
    ("wrong_code",  ["code 20", "fit picks code 19"]),
])
def test_check_read_that_disagrees_is_an_error(name, words):
    with pytest.raises(CheckReadError) as caught:
        check_lo_code(case(name))
    assert isinstance(caught.value, LoTrimError) and isinstance(caught.value, TrimError)
    message = str(caught.value)
    assert f"{name}.loreads" in message
    for word in words:
        assert word in message


def test_off_fit_read_passes_the_least_read_check():
    # -52 dBm lies under every first read, so only the fit catches it
    reads = read_reads(case("off_fit"))
    assert reads.check[1] < min(reads.values())


def test_tolerances_pass_every_part_whose_reads_lie_within_the_read_error():
    # Parts over the DAC's range with every read off by up to READ_DB and READ_FLOOR_DBM at a
    # random phase. The fit must never be refused against its own prediction, and the least-read
    # check must fire only when the chosen code is truly worse than the least first code.
    rng = random.Random(7)
    relative, floor = 10 ** (lo_leak.READ_DB / 20) - 1, math.sqrt(10 ** (lo_leak.READ_FLOOR_DBM / 10))

    def read(amplitude):
        error = (relative * abs(amplitude) + floor) * rng.choice([1.0, rng.random()])
        return 10 * math.log10(abs(amplitude + cmath.rect(error, rng.uniform(0, 2 * math.pi))) ** 2)

    checked = fired = 0
    for _ in range(2000):
        step = math.sqrt(10 ** (rng.uniform(-45, -30) / 10)) / 16
        leak = complex(-(rng.uniform(-4, 36) - 16) * step, math.sqrt(10 ** (rng.uniform(-90, -45) / 10)))
        true = {code: leak + step * (code - 16) for code in range(32)}
        first = {code: read(true[code]) for code in FIRST_CODES}
        try:
            code = fit(first).code
        except LoTrimError as error:
            assert "zero within the reads' own error" in str(error)
            continue
        checked += 1
        try:
            lo_leak._check(lo_leak.Reads(first, (code, read(true[code]))), lo_leak.LIMIT_DBM)
        except CheckReadError as error:
            assert "over the least first read" in str(error)
            assert abs(true[code]) > abs(true[min(first, key=first.get)])
            fired += 1
    assert checked > 1900 and fired < 0.02 * checked


# ---- bad reads -------------------------------------------------------------------------------

def assert_refused(call, name, words):
    with pytest.raises(LoTrimError) as caught:
        call(case(name))
    message = str(caught.value)
    assert f"{name}.loreads" in message
    for word in words:
        assert word in message


@pytest.mark.parametrize("name, words", [
    ("truncated_no_end",  ["truncated", "no end line"]),
    ("truncated_short",   ["truncated", "2 of the 3 first reads"]),
    ("garbled_code",      ["garbled row", "'16.0 ", ":9:"]),
    ("garbled_value",     ["garbled row", "-49.4O", ":9:"]),
    ("garbled_columns",   ["garbled header", "lo_leak_db'", ":7:"]),
    ("garbled_header",    ["garbled header", "column line", ":7:"]),
    ("extra_column",      ["garbled row", "dBm'", ":9:"]),
    ("blank_row",         ["blank line among the rows", ":10:"]),
    ("after_end",         ["after the end line", ":12:"]),
    ("too_many",          ["fifth read", ":12:"]),
    ("duplicated",        ["code 16", "duplicated", ":10:", "line 9"]),
    ("out_of_range",      ["code 32", "outside 0..31", ":11:"]),
    ("nan",               ["code 16", "not finite"]),
    ("inf",               ["code 16", "not finite"]),
    ("stale",             ["stale", "codes 16 and 24", "lines 9 and 10"]),
    ("stale_check",       ["stale", "codes 24 and 19", "lines 10 and 11"]),
    ("not_first_codes",   ["first three reads", "8, 16 and 24", "found 8, 16 and 23"]),
])
def test_bad_reads_are_rejected(name, words):
    for call in (read_reads, choose_lo_code, check_lo_code):
        assert_refused(call, name, words)


@pytest.mark.parametrize("name, words", [
    ("wrong_sign",      ["curvature", "wrong sign", "must be positive"]),
    ("zero_curvature",  ["curvature", "zero within the reads' own error"]),
    ("negative_floor",  ["fitted floor", "negative beyond the reads' own error"]),
])
def test_reads_that_are_no_parabola_are_rejected(name, words):
    read_reads(case(name))
    assert_refused(choose_lo_code, name, words)


def test_each_step_takes_its_own_number_of_reads():
    with pytest.raises(LoTrimError, match="holds a check read already"):
        choose_lo_code(case("checked"))
    with pytest.raises(LoTrimError, match="truncated reads: no check read"):
        check_lo_code(case("known"))


def test_missing_or_binary_file_is_an_error(tmp_path):
    with pytest.raises(LoTrimError, match="cannot read"):
        read_reads(tmp_path / "absent.loreads")
    (tmp_path / "binary.loreads").write_bytes(b"code lo_leak_dbm\n8 -40\xff\n")
    with pytest.raises(LoTrimError, match="not UTF-8"):
        read_reads(tmp_path / "binary.loreads")


def test_fit_checks_reads_given_in_memory():
    reads = dict(read_reads(case("known")))
    for change, word in (({16: math.nan}, "not finite"), ({24: reads[16]}, "stale"), ({32: -50.0}, "outside 0..31"),
                         ({19: -61.0}, "takes 3"), ({16: "-49.4"}, "not a number"), ({True: -50.0}, "not an integer")):
        with pytest.raises(LoTrimError, match=word):
            fit({**reads, **change})
    with pytest.raises(LoTrimError, match="truncated"):
        fit({8: reads[8], 16: reads[16]})
    with pytest.raises(LoTrimError, match="not list"):
        fit(list(reads.items()))


def test_limit_must_be_a_number():
    for limit in (math.nan, math.inf, "-55"):
        with pytest.raises(LoTrimError, match="row limit"):
            check_lo_code(case("checked"), limit)


# ---- writer ----------------------------------------------------------------------------------

HEADER = {"corner": "tt", "vdd": 1.8, "temp": 27, "f_lo_hz": "3.7e9", "match_code": 16}


def test_write_reads_and_append_round_trip(tmp_path):
    known = read_reads(case("known"))
    values = {np.int64(code): np.float64(known[code]) for code in (16, 24, 8)}
    path = tmp_path / "tt.loreads"
    write_reads(path, values, HEADER)
    lines = path.read_text().splitlines()
    assert lines[:3] == ["# fatmix LO-leakage reads", "# corner=tt vdd=1.8 temp=27 f_lo_hz=3.7e9 match_code=16",
                         "code lo_leak_dbm"]
    assert lines[-1] == "end" and len(lines) == 7
    assert list(read_reads(path)) == [16, 24, 8] and read_reads(path) == known
    code = choose_lo_code(path)

    append_read(path, code, np.float64(power_dbm(19.3, -62.0, code)))
    assert path.read_text().splitlines()[:6] == lines[:6]
    assert read_reads(path).check == (19, power_dbm(19.3, -62.0, 19))
    assert check_lo_code(path).code == 19
    assert not list(tmp_path.glob("*.partial"))


def test_append_refuses_a_second_or_stale_read(tmp_path):
    path = tmp_path / "tt.loreads"
    write_reads(path, read_reads(case("known")), HEADER)
    before = path.read_text()
    with pytest.raises(LoTrimError, match="stale"):
        append_read(path, 19, read_reads(path)[24])
    assert path.read_text() == before and not list(tmp_path.glob("*.partial"))
    append_read(path, 19, -61.4)
    with pytest.raises(LoTrimError, match="holds a check read already"):
        append_read(path, 19, -61.4)


def test_write_reads_with_the_check_read(tmp_path):
    path = tmp_path / "tt.loreads"
    write_reads(path, read_reads(case("checked")), HEADER)
    assert path.read_text().splitlines()[-2].startswith("19 ")
    write_reads(path, read_reads(case("known")), HEADER, check=(16, read_reads(case("known"))[16]))
    assert read_reads(path).check[0] == 16


def test_write_reads_refuses_bad_reads(tmp_path):
    known = read_reads(case("known"))
    path = tmp_path / "bad.loreads"
    for reads, header, word in (({8: -40.0, 16: -45.0}, {}, "truncated"),
                                ({8: -40.0, 16: -45.0, 23: -41.0}, {}, "first three reads"),
                                ({**known, 19: -61.0}, {}, "takes 3"),
                                (known, {"corner": "t t"}, "single words"),
                                ({**known, 8: "-40"}, {}, "not a number")):
        with pytest.raises(LoTrimError, match=word):
            write_reads(path, reads, header)
    assert not path.exists()


# ---- command line ----------------------------------------------------------------------------

def test_cli_chooses_and_checks():
    done = run("trim", "lo", str(case("known")))
    assert (done.returncode, done.stdout, done.stderr) == (0, "code = 19\nfloor = -62.00 dBm\nvertex = 19.30\n", "")
    done = run("trim", "lo", str(case("checked")))
    assert done.returncode == 0 and done.stderr == ""
    assert done.stdout == "code = 19\nfloor = -62.00 dBm\nvertex = 19.30\ncheck = -61.42 dBm (fit -61.42 dBm)\n"
    done = run("trim", "lo", str(case("clipped_high")))
    assert done.returncode == 0 and "vertex = 34.00 (beyond the DAC, clipped)" in done.stdout


def test_cli_layout_fault_exits_3():
    for name in ("layout_fault", "checked"):
        limit = "-55" if name == "layout_fault" else "-62.5"
        done = run("trim", "lo", str(case(name)), "--limit", limit)
        assert done.returncode == 3
        assert done.stdout.startswith("code = ")
        assert "layout fault" in done.stderr and "quadrature" in done.stderr
    done = run("trim", "lo", str(case("layout_fault")), "--limit", "-45")
    assert done.returncode == 0 and done.stderr == ""


@pytest.mark.parametrize("args, word", [
    (["stale"],                      "stale"),
    (["off_fit"],                    "off the fit"),
    (["wrong_sign"],                 "wrong sign"),
    (["absent"],                     "cannot read"),
    (["known", "--limit", "nan"],    "row limit"),
    (["known", "--limit", "dBm"],    "invalid float"),
    ([],                             "required"),
])
def test_cli_exits_2_on_an_error(args, word):
    done = run("trim", "lo", *([str(case(args[0]))] + args[1:] if args else []))
    assert done.returncode == 2
    assert done.stdout == ""
    assert word in done.stderr


def test_cli_help_names_the_exit_codes():
    done = run("trim", "lo", "--help")
    assert done.returncode == 0 and "3  layout fault" in done.stdout
    assert "python -m trim lo" in run("trim", "--help").stdout


def test_floor_is_placed_through_the_check_read(tmp_path):
    # First reads of a part with its floor at -62 dBm, off by the read error the procedure allows
    # (the middle one 0.12 dB high, the outer ones 0.12 dB low): the three-read floor comes out
    # near -58 dBm, while the floor through the check read, true to 0.01 dB, lands within 0.5 dB
    # of the part's own.
    path = tmp_path / "tt.loreads"
    reads = {code: power_dbm(21.7, -62.0, code) + (0.12 if code == 16 else -0.12) for code in FIRST_CODES}
    write_reads(path, reads, HEADER)
    first = lo_leak.fit_file(path)
    assert first.floor_dbm > -59.0
    append_read(path, first.code, power_dbm(21.7, -62.0, first.code) + 0.01)
    result = check_lo_code(path)
    assert result.code == 22
    assert abs(result.floor_dbm + 62.0) < 0.5
    assert not result.layout_fault


def test_a_first_read_under_an_agreeing_check_read_is_kept(tmp_path):
    # The reads of ff_hot sample 3 in the trim-target run T1 (design failures note, entry 60):
    # the fit picks 23 and the check read there agrees with it, but code 24 read 2.7 dB less.
    path = tmp_path / "ff_hot_sample_3.loreads"
    write_reads(path, {8: -30.421235296597274, 16: -36.74317857248851, 24: -61.45421305763249}, HEADER)
    assert choose_lo_code(path) == 23
    append_read(path, 23, -58.725169537910716)
    result = check_lo_code(path)
    assert result.code == 24 and result.code_dbm == -61.45421305763249
    assert result.fourth_dbm == -58.725169537910716
    done = run("trim", "lo", str(path))
    assert done.returncode == 0 and "kept = code 24" in done.stdout
