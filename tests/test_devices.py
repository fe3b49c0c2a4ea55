# ----------------------------------------------------------------------------------------------
# test_devices.py: the kit devices that the shipped cells instantiate
# ----------------------------------------------------------------------------------------------
# The specification's circuit is hand-written SPICE on nfet_01v8, pfet_01v8, res_high_po and
# cap_mim_m3_1. Every instance of every cell under cells/ must be one of those four, a subcircuit
# of cells/, or one of the kit's parasitic junction models that stand for junction areas. The
# drawn cells (layout/*.py) may name only the same four; the kit's res_high_po in its standard
# widths (res_high_po_0p35 to res_high_po_5p73) is res_high_po. Any other element, an include
# or a line that this reader can't place fails.
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from reduce import joined  # noqa: E402

KIT = "sky130_fd_pr__"
ALLOWED = {"nfet_01v8", "pfet_01v8", "res_high_po", "cap_mim_m3_1"}
STANDARD_WIDTHS = re.compile(r"res_high_po_(0p35|0p69|1p41|2p85|5p73)")
JUNCTION = re.compile(r"model__parasitic__diode_\w+")


def allowed(model):
    """True for a kit device of the specification's four (or a junction-area model)."""
    if not model.startswith(KIT):
        return False
    name = model[len(KIT):]
    return (name in ALLOWED or STANDARD_WIDTHS.fullmatch(name) is not None
            or JUNCTION.fullmatch(name) is not None)


def logical_lines(text):
    """The netlist's lines with '+' continuations joined (layout/reduce.py's joined) and comment
    and blank lines dropped."""
    return [line.strip() for line in joined(text)
            if line.strip() and not line.lstrip().startswith("*")]


def subcircuits(text):
    return {line.split()[1].lower() for line in logical_lines(text)
            if line.lower().startswith(".subckt")}


def offences(text, local):
    """(instances counted, list of offending lines) for one netlist; `local` holds the names of
    the project's own subcircuits."""
    count, bad = 0, []
    for line in logical_lines(text):
        head = line.split()[0].lower()
        if head in (".subckt", ".ends", ".param"):
            continue
        if not head.startswith("x"):
            bad.append(f"not a kit or project instance: {line}")
            continue
        names = [word for word in line.split()[1:] if "=" not in word]
        if not names:
            bad.append(f"no model on: {line}")
            continue
        model = names[-1].lower()
        count += 1
        if model in local:
            continue
        if not allowed(model):
            bad.append(f"{model}: {line}")
    return count, bad


def test_check_refuses_a_device_outside_the_four():
    cell = "\n".join([
        ".subckt c a b vdd",
        "xm1 a b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5",
        "xm2 a b a vdd sky130_fd_pr__pfet_01v8_lvt w=8",
        "+ l=0.5",
        "xm3 a b vdd vdd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15",
        "xr a b vdd sky130_fd_pr__res_xhigh_po w=0.35 l=10",
        "r1 a b 1k",
        ".ends"])
    count, bad = offences(cell, {"c"})
    assert count == 4
    assert [entry.split(":")[0] for entry in bad] == [
        "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt",
        "sky130_fd_pr__res_xhigh_po", "not a kit or project instance"]


def test_check_takes_the_four_their_standard_widths_and_junction_models():
    cell = "\n".join([
        ".subckt c a b vdd vss",
        "xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=2 m=2",
        "xr a b vss sky130_fd_pr__res_high_po_5p73 l=1.2",
        "xc a vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4",
        "xd a vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1 perim=4",
        "xs a b vdd vss other",
        ".ends"])
    assert offences(cell, {"c", "other"}) == (5, [])


CELLS = sorted((ROOT / "cells").glob("*.spice"))


def test_cells_are_there():
    assert len(CELLS) >= 9, [cell.name for cell in CELLS]


@pytest.mark.parametrize("cell", CELLS, ids=lambda path: path.name)
def test_shipped_cell_uses_only_the_four_devices(cell):
    local = set()
    for other in CELLS:
        local |= subcircuits(other.read_text())
    count, bad = offences(cell.read_text(), local)
    assert count > 0, f"{cell.name}: no instance read"
    assert not bad, f"{cell.name}: " + "; ".join(bad)


DRAWN = sorted((ROOT / "layout").glob("*.py"))


def test_drawn_cells_name_only_the_four_devices():
    named = []
    for script in DRAWN:
        named += [(script.name, model) for model in
                  re.findall(r"[\"'](sky130_fd_pr__\w+)[\"']", script.read_text())]
    assert named, "no kit device named in layout/*.py"
    bad = [entry for entry in named if not allowed(entry[1])]
    assert not bad, bad
