# ----------------------------------------------------------------------------------------------
# test_trim.py: production trim and its spreads printout
# ----------------------------------------------------------------------------------------------
import importlib.util
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from trim import TARGET_AC_OHM, TrimError, choose_code, read_sweep, trim_file, write_sweep  # noqa: E402
from trim import spreads  # noqa: E402


def case(name):
    return CASES / f"{name}.sweep"


def run(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", *args], cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def test_cases_are_what_the_generator_makes():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    make_cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(make_cases)
    made = make_cases.cases()
    assert sorted(made) == sorted(path.name for path in CASES.glob("*.sweep"))
    for name, text in made.items():
        assert (CASES / name).read_text() == text, f"{name} differs from make_cases.py: rerun it"


# ---- good sweeps -----------------------------------------------------------------------------

# The cases are built around 117.0 ohm. The design's own target follows the circuit, so every
# case passes this one.
CASE_TARGET = 117.0


def test_known_sweep():
    # 117.0 lies between code 13 (118.34 ohm, 1.34 off) and code 14 (116.62 ohm, 0.38 off).
    # Code 12 (120.10) is 3.10 off and code 15 (114.96) is 2.04 off.
    sweep = read_sweep(case("known"))
    assert sorted(sweep) == list(range(32))
    assert sweep[0] == 146.25 and sweep[13] == 118.34 and sweep[14] == 116.62 and sweep[31] == 93.6
    assert trim_file(case("known"), CASE_TARGET) == 14
    assert choose_code(sweep, CASE_TARGET) == 14


def test_shuffled_rows_give_the_sorted_result():
    assert [line.split()[0] for line in case("shuffled").read_text().splitlines()[7:11]] != ["0", "1", "2", "3"]
    assert read_sweep(case("shuffled")) == read_sweep(case("known"))
    assert trim_file(case("shuffled"), CASE_TARGET) == trim_file(case("known"), CASE_TARGET) == 14


@pytest.mark.parametrize("name", ["tie_ascending", "tie_descending"])
def test_tie_goes_to_the_lower_code_in_either_order(name):
    # code 13 = 117.86 and code 14 = 116.14: both 0.86 ohm from 117.0
    sweep = read_sweep(case(name))
    assert sweep[13] - CASE_TARGET == CASE_TARGET - sweep[14]
    assert trim_file(case(name), CASE_TARGET) == 13


def test_tie_in_memory_either_insertion_order():
    sweep = read_sweep(case("known"))
    target = 117.48  # midway between code 13 (118.34) and code 14 (116.62)
    assert choose_code(sweep, target) == 13
    assert choose_code(dict(reversed(list(sweep.items()))), target) == 13


def test_tie_is_judged_on_the_printed_values():
    # 124.755 lies 0.965 from code 9 (125.72) and from code 10 (123.79) as printed. Binary floats
    # make code 10 look 1.4e-14 nearer and would pick it.
    sweep = read_sweep(case("known"))
    assert TARGET_AC_OHM != 124.755 and 124.755 - sweep[10] < sweep[9] - 124.755
    assert choose_code(sweep, 124.755) == 9


def test_target_at_the_ends_is_bracketed():
    sweep = read_sweep(case("known"))
    assert choose_code(sweep, 146.25) == 0
    assert choose_code(sweep, 93.6) == 31


# ---- bad sweeps ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, words", [
    ("truncated_no_end",  ["truncated", "no end line"]),
    ("truncated_short",   ["truncated", "20 of 32", "missing 20"]),
    ("garbled_value",     ["garbled", "12O.10", ":19:"]),
    ("garbled_header",    ["garbled header", "column line"]),
    ("after_end",         ["after the end line", ":41:"]),
    ("duplicated",        ["code 8", "duplicated", ":17:"]),
    ("stale",             ["stale", "codes 8 and 9", "127.71"]),
    ("nan",               ["code 20", "not finite"]),
    ("inf",               ["code 20", "not finite"]),
    ("zero",              ["code 5", "not positive"]),
    ("negative",          ["code 5", "not positive"]),
    ("out_of_range",      ["code 32", "outside 0..31"]),
    ("unbracketed_high",  ["not bracketed", "below the smallest"]),
    ("unbracketed_low",   ["not bracketed", "above the largest"]),
])
def test_bad_sweep_is_rejected(name, words):
    calls = [lambda path: trim_file(path, CASE_TARGET)]
    if not name.startswith("unbracketed"):
        calls.insert(0, read_sweep)
    for call in calls:
        with pytest.raises(TrimError) as caught:
            call(case(name))
        message = str(caught.value)
        assert f"{name}.sweep" in message
        for word in words:
            assert word in message


def test_target_outside_a_good_sweep_is_rejected():
    for target, side in ((150.0, "above the largest"), (90.0, "below the smallest")):
        with pytest.raises(TrimError, match=side):
            trim_file(case("known"), target)
    for target in (math.nan, math.inf, -117.0, 0.0):
        with pytest.raises(TrimError, match="target"):
            trim_file(case("known"), target)


def test_missing_file_is_a_trim_error(tmp_path):
    with pytest.raises(TrimError, match="cannot read"):
        read_sweep(tmp_path / "absent.sweep")


def test_choose_code_checks_a_sweep_given_in_memory():
    # a sweep in memory gets the same checks as a file
    sweep = read_sweep(case("known"))
    for change, word in (({20: math.nan}, "not finite"), ({9: sweep[8]}, "stale"), ({5: -1.0}, "not positive"),
                         ({32: 90.0}, "outside 0..31")):
        with pytest.raises(TrimError, match=word):
            choose_code({**sweep, **change})
    with pytest.raises(TrimError, match="truncated"):
        choose_code({code: value for code, value in sweep.items() if code != 7})


# ---- writer ----------------------------------------------------------------------------------

def test_write_sweep_round_trip(tmp_path):
    known = read_sweep(case("known"))
    values = {np.int64(code): np.float64(value * 1.0123456789) for code, value in reversed(known.items())}
    path = tmp_path / "tt.sweep"
    write_sweep(path, values, {"corner": "tt", "vdd": 1.8, "temp": 27, "freq_hz": "1e8", "lo": "common-mode"})
    lines = path.read_text().splitlines()
    assert lines[:3] == ["# fatmix trim sweep", "# corner=tt vdd=1.8 temp=27 freq_hz=1e8 lo=common-mode", "code re_zin_ohm"]
    assert lines[-1] == "end" and len(lines) == 36
    assert read_sweep(path) == {int(code): float(value) for code, value in values.items()}
    assert not list(tmp_path.glob("*.partial"))


def test_write_sweep_refuses_an_incomplete_sweep(tmp_path):
    with pytest.raises(TrimError, match="truncated"):
        write_sweep(tmp_path / "short.sweep", {code: 100.0 + code for code in range(31)}, {})
    with pytest.raises(TrimError, match="single words"):
        write_sweep(tmp_path / "bad.sweep", {code: 100.0 + code for code in range(32)}, {"lo": "common mode"})


# ---- command line ----------------------------------------------------------------------------

def test_cli_prints_the_code():
    done = run("trim", str(case("known")), "--target", "117.0")
    assert (done.returncode, done.stdout, done.stderr) == (0, "code = 14\n", "")
    done = run("trim", str(case("known")), "--target", "117.48")
    assert (done.returncode, done.stdout) == (0, "code = 13\n")


@pytest.mark.parametrize("args, word", [
    (["stale"],                      "stale"),
    (["truncated_no_end"],           "truncated"),
    (["known", "--target", "150"],   "not bracketed"),
    (["known", "--target", "nan"],   "target"),
    (["absent"],                     "cannot read"),
    (["known", "--target", "ohm"],   "invalid float"),
    ([],                             "required"),
])
def test_cli_exits_2_on_an_error(args, word):
    done = run("trim", *([str(case(args[0]))] + args[1:] if args else []))
    assert done.returncode == 2
    assert done.stdout == ""
    assert word in done.stderr


# ---- spreads ---------------------------------------------------------------------------------

VALUES = """row,where,value,unit,netlist
conv_gain,tt,2.1,dB,configured
zin,tt,101.0,ohm,configured
zin,ss_hot,104.5,ohm,configured
zin,ss_cold,108.0,ohm,configured
zin,ff_cold,96.0,ohm,configured
zin_mismatch,tt sample 1,99.0,ohm,configured
zin_mismatch,tt sample 2,102.5,ohm,configured
zin_mismatch,tt sample 3,100.5,ohm,configured
zin_untrimmed,tt,97.0,ohm,configured
zin_untrimmed,ss_hot,112.0,ohm,configured
zin_untrimmed,ss_cold,115.5,ohm,configured
zin_untrimmed,ff_cold,86.0,ohm,configured
zin_untrimmed_mismatch,tt sample 1,95.0,ohm,configured
zin_untrimmed_mismatch,tt sample 2,91.0,ohm,configured
zin_untrimmed_mismatch,tt sample 3,104.0,ohm,configured
"""


def test_spreads(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    figures = spreads.summary(spreads.read_values(path))
    corners, samples = figures["corners"], figures["samples"]
    # untrimmed corners 86.0 (ff_cold) to 115.5 (ss_cold), -14.0% to +15.5%, only tt in band
    assert corners["untrimmed"]["min_ohm"] == 86.0 and corners["untrimmed"]["min_where"] == "ff_cold"
    assert corners["untrimmed"]["max_where"] == "ss_cold"
    assert corners["untrimmed"]["spread_pct"] == pytest.approx(15.5)
    assert corners["untrimmed"]["in_band"] == 1
    # trimmed corners 96.0 to 108.0, -4.0% to +8.0%, all in band
    assert corners["trimmed"]["low_pct"] == pytest.approx(-4.0)
    assert corners["trimmed"]["spread_pct"] == pytest.approx(8.0)
    assert corners["trimmed"]["in_band"] == 4
    # samples untrimmed 91.0 to 104.0 (+-9.0%), trimmed 99.0 to 102.5 (+-2.5%), all in band
    assert samples["untrimmed"]["spread_pct"] == pytest.approx(9.0)
    assert samples["trimmed"]["spread_pct"] == pytest.approx(2.5)
    assert samples["trimmed"]["count"] == 3 and samples["trimmed"]["in_band"] == 3
    done = run("trim.spreads", str(path))
    assert done.returncode == 0, done.stderr
    assert "+-15.5%" in done.stdout and "in band 1 of 4" in done.stdout and "+-2.5%" in done.stdout


@pytest.mark.parametrize("change, word", [
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("zin_untrimmed_mismatch,")), "missing row"),
    (lambda text: text.replace("zin,ss_hot,104.5,", "zin,ss_hot,,"), "unparsed value"),
    (lambda text: text.replace("zin,ss_hot,104.5,ohm,configured", "zin,ss_hot,104.5"), "unparsed line"),
    (lambda text: text.replace("zin,ss_hot,104.5,", "zin,ss_hot,nan,"), "not a finite positive"),
    (lambda text: text.replace("zin,ss_hot,104.5,", "zin,ss_hot,0,"), "not a finite positive"),
    (lambda text: text.replace("zin_untrimmed,ss_hot,", "zin_untrimmed,ss_hot2,"), "not taken at the same"),
    (lambda text: text.replace("row,where", "rows,where"), "header"),
])
def test_spreads_fail_loudly(tmp_path, change, word):
    path = tmp_path / "values.csv"
    path.write_text(change(VALUES))
    done = run("trim.spreads", str(path))
    assert done.returncode != 0
    assert done.stdout == ""
    assert word in done.stderr


def test_spreads_missing_file(tmp_path):
    done = run("trim.spreads", str(tmp_path / "absent.csv"))
    assert done.returncode != 0 and "cannot read" in done.stderr
    assert run("trim.spreads").returncode != 0


# ---- centring the target ----------------------------------------------------------------------

def test_centre_target_moves_the_spread_onto_nominal():
    from trim import centre_target
    assert centre_target(100.0, [96.0, 106.0]) == pytest.approx(100.0 * 100.0 / 101.0, rel=1e-12)
    assert centre_target(100.0, [106.0, 96.0, 100.0]) == pytest.approx(100.0 * 100.0 / 101.0, rel=1e-12)
    assert centre_target(140.0, [90.0, 100.0]) == pytest.approx(140.0 * 100.0 / 95.0, rel=1e-12)


@pytest.mark.parametrize("args", [(100.0, []), (100.0, [96.0, float("nan")]), (0.0, [96.0]),
                                  (100.0, [-1.0, 96.0]), ("100", [96.0])])
def test_centre_target_refuses_bad_input(args):
    from trim import centre_target
    with pytest.raises(TrimError):
        centre_target(*args)


def test_derive_refuses_a_run_without_samples(tmp_path):
    from trim import derive, spreads
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nzin,tt,97.2,ohm,schematic\n")
    with pytest.raises((TrimError, spreads.ValuesError)):
        derive.trimmed_values(values)
    assert derive.main(["derive", str(values)]) == 2


def write_corner_sweep(folder, corner, top):
    from trim import write_sweep
    path = folder / "zin" / corner / "trim_sweep.txt"
    path.parent.mkdir(parents=True)
    write_sweep(path, {code: top - 2.0 * code for code in range(32)}, {"corner": corner})
    return top - 2.0 * 31


@pytest.mark.parametrize("tops", [(160.0, 170.0), (170.0, 160.0)])
def test_reach_is_the_highest_code_31_value_in_either_order(tmp_path, tops):
    from trim import derive
    floors = [write_corner_sweep(tmp_path, corner, top) for corner, top in zip(("tt", "ff_hot"), tops)]
    floor, count = derive.reach(tmp_path / "values.csv")
    assert floor == pytest.approx(max(floors)) and floor == pytest.approx(108.0)
    assert count == 2


def test_reach_refuses_a_run_without_sweeps(tmp_path):
    from trim import derive
    with pytest.raises(TrimError):
        derive.reach(tmp_path / "values.csv")


def test_reach_refuses_a_garbled_sweep(tmp_path):
    from trim import derive
    write_corner_sweep(tmp_path, "tt", 160.0)
    (tmp_path / "zin" / "tt" / "trim_sweep.txt").write_text("garbled\n")
    with pytest.raises(TrimError):
        derive.reach(tmp_path / "values.csv")
