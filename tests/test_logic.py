# ----------------------------------------------------------------------------------------------
# test_logic.py: result reading of the logic bench driver
# ----------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

KNOWN_BENCH = """\
seed = 16031
mismatch at 3.001 ns (reset asserted): trim 01111 en 0 lotrim 10000 rdata[0] 01111, model 10000 0 10000 10000
directed: 1072 checks, 2 failures
model: writes 681/737/706/725 at addresses 0 to 3, 168 writes on release edges, 154 resets
checks = 19252
failures = 3
trim_reg_tb.sv:430: $finish called at 127410000 (1ps)
"""

KNOWN_RESET = """\
clock parked low, reset asserted: trim 10000 en x lotrim 10000 rdata 10000 0000x 10000 00000, 2 unknown
checks = 27
unknown_outputs = 7
"""


# ---- good output -----------------------------------------------------------------------------

def test_known_outputs_give_their_counts():
    assert logic.read_results(KNOWN_BENCH, "failures") == 3
    assert logic.read_results(KNOWN_RESET, "unknown_outputs") == 7


def test_count_lines_only_are_read():
    # "2 failures" inside a sentence is no result line
    text = KNOWN_BENCH.replace("failures = 3\n", "failures = 0\n")
    assert logic.read_results(text, "failures") == 0


# ---- bad output ------------------------------------------------------------------------------

def test_missing_line_fails():
    with pytest.raises(logic.LogicError, match="no 'failures = N' line"):
        logic.read_results(KNOWN_BENCH.replace("failures = 3\n", ""), "failures")


@pytest.mark.parametrize("value", ["", "x", "3.5", "-1", "3 of 5", "1e3", "0x3"])
def test_garbled_count_fails(value):
    text = KNOWN_BENCH.replace("failures = 3", f"failures = {value}")
    with pytest.raises(logic.LogicError, match="is not a count"):
        logic.read_results(text, "failures")


def test_duplicated_line_fails():
    with pytest.raises(logic.LogicError, match="printed 2 times"):
        logic.read_results(KNOWN_RESET + "unknown_outputs = 0\n", "unknown_outputs")


def test_no_checks_fails():
    with pytest.raises(logic.LogicError, match="made no checks"):
        logic.read_results(KNOWN_RESET.replace("checks = 27", "checks = 0"), "unknown_outputs")
    with pytest.raises(logic.LogicError, match="no 'checks = N' line"):
        logic.read_results(KNOWN_RESET.replace("checks = 27\n", ""), "unknown_outputs")


# ---- runs that cannot give a figure ----------------------------------------------------------

def bench(folder, body):
    source = folder / "broken_tb.sv"
    source.write_text(f"module broken_tb;\n{body}\nendmodule\n")
    return [source]


def test_compile_error_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.simulate("broken_tb", bench(tmp_path, "initial begin undeclared = 1; end"), tmp_path)


def test_run_error_fails(tmp_path):
    sources = bench(tmp_path, 'initial begin $display("failures = 0"); $fatal(1, "stopped"); end')
    with pytest.raises(logic.LogicError, match="vvp failed"):
        logic.simulate("broken_tb", sources, tmp_path)


def test_time_out_fails(tmp_path):
    sources = bench(tmp_path, "reg clk = 0;\nalways #1 clk = ~clk;")
    with pytest.raises(logic.LogicError, match="timed out"):
        logic.simulate("broken_tb", sources, tmp_path, timeout_s=1)
