# ----------------------------------------------------------------------------------------------
# test_reduce.py: merging the extracted core's parallel fingers
# ----------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import reduce  # noqa: E402

CORE = "\n".join([
    "* fatmix_core, extracted by Magic",
    ".subckt fatmix_core a b g vss",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.5 as=0.5 ps=3.5 w=2 l=0.5",
    "X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.5 as=0.1 ps=1.5",
    "+ w=2 l=0.5",
    "X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1.2k pd=2 as=0 ps=0 w=4 l=0.5",
    "X3 a g b vss sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.5 as=0.5 ps=3.5 w=2 l=0.5",
    "C0 a vss 1.5f",
    ".ends", ""])


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def fields(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_parallel_fingers_merge_with_their_junctions():
    text, count = reduce.reduce(CORE)
    found = instances(text)
    assert count == 3 and len(found) == 3
    merged = fields(found[0])
    assert found[0][1:6] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    assert (merged["m"], merged["mult"], float(merged["w"])) == ("2", "2", 2.0)
    # X1 runs the other way round: its as is a's area
    assert float(merged["ad"]) == pytest.approx((0.3 + 0.1) / 2)
    assert float(merged["as"]) == pytest.approx((0.5 + 0.7) / 2)
    assert float(merged["pd"]) == pytest.approx((2.5 + 1.5) / 2)
    assert float(merged["ps"]) == pytest.approx((3.5 + 4.5) / 2)


def test_other_widths_and_models_stay_apart():
    text, _ = reduce.reduce(CORE)
    found = instances(text)
    assert float(fields(found[1])["w"]) == 4.0 and fields(found[1])["m"] == "1"
    assert float(fields(found[1])["ad"]) == pytest.approx(1200.0)
    assert found[2][5] == "sky130_fd_pr__pfet_01v8"
    assert "C0 a vss 1.5f" in text


@pytest.mark.parametrize("bad", [
    CORE.replace("w=4 l=0.5", "w=4 l0.5"),
    CORE.replace("w=4 l=0.5", "w=4 l=0.5 m=2"),
    CORE.replace("w=4 l=0.5", "l=0.5"),
    CORE.replace(".ends", ""),
])
def test_garbled_netlists_fail(bad):
    with pytest.raises(reduce.ReduceError):
        reduce.reduce(bad)


def test_main_refuses_a_netlist_without_transistors(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text(".subckt fatmix_core a vss\nC0 a vss 1f\n.ends\n")
    assert reduce.main(["reduce", str(source), str(tmp_path / "out.spice")]) == 2
    assert not (tmp_path / "out.spice").exists()
