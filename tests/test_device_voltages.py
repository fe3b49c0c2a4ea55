# ----------------------------------------------------------------------------------------------
# test_device_voltages.py: device list and terminal voltages
# ----------------------------------------------------------------------------------------------
import io
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import device_voltages as dv  # noqa: E402
import mixer  # noqa: E402
from device_voltages import DeviceError, Mosfet  # noqa: E402

# chip -> amp -> pair, with ground reached through ports and as 0 inside
CELLS = """\
* cells of the test chip
.subckt pair d1 d2 g1 g2 tail sub
xm1 d1 g1 tail sub sky130_fd_pr__nfet_01v8 w=2 l=0.15
xm2 d2 g2 tail sub sky130_fd_pr__nfet_01v8
+ w=2 l=0.15 $ second half
xrt tail 0 sub sky130_fd_pr__res_high_po_0p35 l=10
.ends pair

.SUBCKT amp in_p in_n out vdd vss
xp out mid in_p in_n tail vss pair
xload out vss vdd vdd sky130_fd_pr__pfet_01v8 w = 4 l = 0.5
XMid mid mid vdd vdd sky130_fd_pr__pfet_01v8 w={2 * 2} l=0.5
c1 out 0 1p
.ENDS

.subckt chip vdd vss a b y
xa a b y vdd vss amp
xsink bias bias 0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
rbias vdd bias 100k
.ends chip
"""
INSTANCE = "x1 vdd 0 a b y chip"

EXPECTED = {
    "x1.xa.xp.xm1": ("y", "a", "x1.xa.tail", "0"),
    "x1.xa.xp.xm2": ("x1.xa.mid", "b", "x1.xa.tail", "0"),
    "x1.xa.xload":  ("y", "0", "vdd", "vdd"),
    "x1.xa.xmid":   ("x1.xa.mid", "x1.xa.mid", "vdd", "vdd"),
    "x1.xsink":     ("x1.bias", "x1.bias", "0", "0"),
}


# ---- the device list -------------------------------------------------------------------------

def test_devices_and_their_nodes_through_two_levels():
    devices = dv.mosfets([CELLS], INSTANCE)
    assert [device.name for device in devices] == sorted(EXPECTED)
    for device in devices:
        assert (device.drain, device.gate, device.source, device.body) == EXPECTED[device.name]
    assert {device.model for device in devices} == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
                                                    "sky130_fd_pr__nfet_01v8_lvt"}
    assert dv.vectors(devices) == ["v(a)", "v(b)", "v(vdd)", "v(x1.bias)", "v(x1.xa.mid)", "v(x1.xa.tail)", "v(y)"]


def test_subcircuits_may_come_in_any_order_and_file():
    pair, rest = CELLS.split(".SUBCKT amp")
    devices = dv.mosfets([(".SUBCKT amp" + rest), ("pair.spice", pair)], INSTANCE)
    assert [device.name for device in devices] == sorted(EXPECTED)


def test_deck_follows_its_includes_but_not_the_header(tmp_path):
    (tmp_path / "blocks").mkdir()
    (tmp_path / "blocks" / "chip.spice").write_text(CELLS)
    (tmp_path / "cells.spice").write_text('.include "blocks/chip.spice"\n')
    # a header that would fail if it were read
    (tmp_path / "header.spice").write_text(".subckt chip a b\n")
    deck = tmp_path / "bench.sp"
    deck.write_text('* bench\n.include "header.spice"\n.include cells.spice\nvsup vdd 0 1.8\n'
                    f"{INSTANCE.replace(' y chip', '')}\n+ y chip\n.control\necho \"it's\"\n.endc\n.end\n")
    devices = dv.deck_mosfets(deck, tmp_path / "header.spice")
    assert devices == dv.mosfets([CELLS], INSTANCE)

    with pytest.raises(DeviceError, match="2 top-level lines"):
        deck.write_text(f'.include "cells.spice"\n{INSTANCE}\n{INSTANCE}\n')
        dv.deck_mosfets(deck, tmp_path / "header.spice")
    with pytest.raises(DeviceError, match="cannot read"):
        deck.write_text(f'.include "absent.spice"\n{INSTANCE}\n')
        dv.deck_mosfets(deck, tmp_path / "header.spice")


@pytest.mark.parametrize("cells, instance, message", [
    (CELLS.replace("xp out mid in_p in_n tail vss pair", "xp out mid in_p in_n tail vss pair2"), INSTANCE,
     "no .subckt pair2"),
    (CELLS, "x1 vdd 0 a b y chip2", "no .subckt chip2"),
    (CELLS.replace("xa a b y vdd vss amp", "xa a b y vdd amp"), INSTANCE, "4 nodes to amp, which has 5"),
    (CELLS, "x1 vdd 0 a b chip", "4 nodes to chip"),
    (CELLS.replace("xload out vss vdd vdd", "xload out vss vdd"), INSTANCE, "3 nodes to sky130_fd_pr__pfet"),
    (CELLS.replace("w={2 * 2}", "w={2 * 2"), INSTANCE, "unbalanced"),
    (CELLS.replace(".ends chip", ""), INSTANCE, "has no .ends"),
    (CELLS.replace(".ends pair", ".ends amp"), INSTANCE, "closes .subckt pair"),
    (".ends\n" + CELLS, INSTANCE, "without .subckt"),
    ("+ w=1\n" + CELLS, INSTANCE, "continuation"),
    (CELLS.replace("xa a b y vdd vss amp", "xa"), INSTANCE, "names no subcircuit"),
    (CELLS + CELLS, INSTANCE, "defined twice"),
    (CELLS, "r1 a b 1k", "not a subcircuit instance"),
    (CELLS.replace("xm1 d1 g1 tail sub", "xm1 d1 g1 tail sub pair\n.subckt inner a\n.ends"), INSTANCE, "inside"),
])
def test_an_unresolved_netlist_fails(cells, instance, message):
    with pytest.raises(DeviceError, match=message):
        dv.mosfets([cells], instance)


def test_a_block_with_no_mosfet_fails():
    with pytest.raises(DeviceError, match="no MOSFET"):
        dv.mosfets([".subckt empty a b\nr1 a b 1k\n.ends\n"], "x1 a b empty")


# ---- voltages over a window ------------------------------------------------------------------

def known_run():
    """Voltages for EXPECTED's nodes over 0 to 10 ns, with a spike before the 2 to 10 ns window."""
    t = np.linspace(0, 10e-9, 2001)
    wave = np.sin(2 * np.pi * 1e9 * t)
    nodes = {
        "vdd": np.full_like(t, 1.8),
        "a": 1.0 + 0.2 * wave,
        "b": np.full_like(t, 0.7),
        "y": 0.9 + 0.4 * wave,
        "x1.xa.tail": np.full_like(t, 0.3),
        "x1.xa.mid": np.full_like(t, 1.1),
        "x1.bias": np.full_like(t, 0.6),
    }
    nodes["a"][t < 1e-9] = 3.0
    return t, nodes


def test_known_voltages_of_each_device():
    t, nodes = known_run()
    table, worst = dv.maxima(dv.mosfets([CELLS], INSTANCE), t, nodes, (2e-9, 10e-9))
    # xm1: gate a (1.0 +- 0.2), drain y (0.9 +- 0.4), source 0.3, body 0. A swapped gate and
    # drain would give 1.0 and 1.3 V, a sum in place of a difference 1.5 V.
    assert table["x1.xa.xp.xm1"] == pytest.approx({"vgs": 0.9, "vgd": 0.3, "vds": 1.0, "vgb": 1.2}, abs=1e-6)
    assert table["x1.xa.xp.xm2"] == pytest.approx({"vgs": 0.4, "vgd": 0.4, "vds": 0.8, "vgb": 0.7}, abs=1e-6)
    # the pfet's gate at ground under a body at vdd
    assert table["x1.xa.xload"] == pytest.approx({"vgs": 1.8, "vgd": 1.3, "vds": 1.3, "vgb": 1.8}, abs=1e-6)
    assert table["x1.xa.xmid"] == pytest.approx({"vgs": 0.7, "vgd": 0.0, "vds": 0.7, "vgb": 0.7}, abs=1e-6)
    assert worst["vgs"] == (pytest.approx(1.8), "x1.xa.xload")
    assert worst["vgb"] == (pytest.approx(1.8), "x1.xa.xload")
    assert worst["vds"] == (pytest.approx(1.3), "x1.xa.xload")

    # the spike before the window counts once the window takes it in
    table, _ = dv.maxima(dv.mosfets([CELLS], INSTANCE), t, nodes, (0.0, 10e-9))
    assert table["x1.xa.xp.xm1"]["vgb"] == pytest.approx(3.0)


def two_nfets(larger, high, low):
    """Two nfets x1.one and x1.two with sources and bodies at ground, a time axis, and two
    constant traces: (high, low) in that order where larger is x1.one, else (low, high)."""
    devices = [Mosfet("x1.one", "sky130_fd_pr__nfet_01v8", "d1", "g1", "0", "0"),
               Mosfet("x1.two", "sky130_fd_pr__nfet_01v8", "d2", "g2", "0", "0")]
    t = np.linspace(0, 1e-9, 11)
    high, low = np.full_like(t, high), np.full_like(t, low)
    return devices, t, *((high, low) if larger == "x1.one" else (low, high))


@pytest.mark.parametrize("larger", ["x1.one", "x1.two"])
def test_the_worst_is_the_larger_in_either_order(larger):
    devices, t, one, two = two_nfets(larger, 1.3, 1.1)
    nodes = {"g1": one, "g2": two, "d1": 0.5 * two, "d2": 0.5 * one}
    _, worst = dv.maxima(devices, t, nodes, (0.0, 1e-9))
    assert worst["vgs"] == (pytest.approx(1.3), larger)
    assert worst["vds"] == (pytest.approx(0.65), "x1.two" if larger == "x1.one" else "x1.one")


def test_figures_print_numbers_and_name_the_devices():
    t, nodes = known_run()
    devices = dv.mosfets([CELLS], INSTANCE)
    log = io.StringIO()
    figures = dv.figures(dv.maxima(devices, t, nodes, (2e-9, 10e-9))[1], 1.62, log)
    assert list(figures) == ["vgs_max_v", "vgd_max_v", "vds_max_v", "vgb_max_v", "rail_excess_v"]
    assert all(isinstance(value, float) for value in figures.values())
    assert "vgs_max_v 1.8000 V at x1.xa.xload" in log.getvalue()
    assert "rail_excess_v 0.1800 V at x1.xa.xload" in log.getvalue()


def test_the_table_has_a_line_a_device_sorted(tmp_path):
    t, nodes = known_run()
    devices = dv.mosfets([CELLS], INSTANCE)[::-1]
    figures = dv.report(devices, dv.maxima(devices, t, nodes, (2e-9, 10e-9)), tmp_path / "table.txt", 1.8,
                        io.StringIO())
    lines = (tmp_path / "table.txt").read_text().splitlines()
    assert lines[0] == "# vgs_max_v = 1.8000 V at x1.xa.xload"
    assert lines[4] == "# rail_excess_v = 0.0000 V at x1.xa.xload"
    rows = [line.split() for line in lines[6:]]
    assert [row[0] for row in rows] == sorted(EXPECTED)
    assert rows[2][:5] == ["x1.xa.xp.xm1", "0.9000", "0.3000", "1.0000", "1.2000"]
    assert figures["vgb_max_v"] == pytest.approx(1.8)


# ---- rail excess ---------------------------------------------------------------------------------

def test_rail_excess_of_a_known_run():
    # the worst is xload's |V_GS| of 1.8 V; its |V_GB| of 1.8 V does not count
    t, nodes = known_run()
    _, worst = dv.maxima(dv.mosfets([CELLS], INSTANCE), t, nodes, (2e-9, 10e-9))
    value, name = dv.rail_excess(worst, 1.62)
    assert value == pytest.approx(0.18, abs=1e-9)
    assert name == "x1.xa.xload"

    # under the rail it is negative, never its magnitude
    assert dv.rail_excess(worst, 1.98)[0] == pytest.approx(-0.18, abs=1e-9)


def test_rail_excess_leaves_out_the_gate_to_body_voltage():
    worst = {"vgs": (1.70, "x1.a"), "vgd": (1.75, "x1.b"), "vds": (1.72, "x1.c"), "vgb": (2.40, "x1.d")}
    assert dv.rail_excess(worst, 1.80) == (pytest.approx(-0.05), "x1.b")


@pytest.mark.parametrize("larger", ["x1.one", "x1.two"])
def test_rail_excess_takes_the_larger_in_either_order(larger):
    # one device's worst is its V_DS, the other's its V_GS
    devices, t, one, two = two_nfets(larger, 2.05, 1.9)
    nodes = {"d1": one, "g1": np.full_like(t, 0.9), "g2": two, "d2": np.full_like(t, 1.0)}
    _, worst = dv.maxima(devices, t, nodes, (0.0, 1e-9))
    value, name = dv.rail_excess(worst, 1.98)
    assert value == pytest.approx(0.07, abs=1e-9)
    assert name == larger


def test_a_missing_or_garbled_run_fails():
    t, nodes = known_run()
    devices = dv.mosfets([CELLS], INSTANCE)
    with pytest.raises(DeviceError, match="x1.xa.mid"):
        dv.maxima(devices, t, {k: v for k, v in nodes.items() if k != "x1.xa.mid"}, (2e-9, 10e-9))
    with pytest.raises(DeviceError, match="not inside"):
        dv.maxima(devices, t, nodes, (2e-9, 12e-9))
    with pytest.raises(DeviceError, match="not inside"):
        dv.maxima(devices, t, nodes, (5e-9, 5e-9))
    with pytest.raises(DeviceError, match="not finite"):
        dv.maxima(devices, t, nodes | {"b": np.full_like(t, math.nan)}, (2e-9, 10e-9))
    with pytest.raises(DeviceError, match="values against"):
        dv.maxima(devices, t, nodes | {"b": nodes["b"][:-1]}, (2e-9, 10e-9))
    with pytest.raises(DeviceError, match="no devices"):
        dv.maxima([], t, nodes, (2e-9, 10e-9))


# ---- inside ngspice ----------------------------------------------------------------------------

# Stand-ins for the kit's devices: resistors between the terminals, so every node has a path.
STAND_INS = """\
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
rdg d g 1meg
rgs g s 1meg
rsb s b 1meg
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1
rdg d g 1meg
rgs g s 1meg
rsb s b 1meg
.ends
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1
rdg d g 1meg
rgs g s 1meg
rsb s b 1meg
.ends
.subckt sky130_fd_pr__res_high_po_0p35 p n b l=1
r1 p n 10k
.ends
"""


def test_ngspice_maxima_match_the_run_and_a_known_answer(tmp_path):
    (tmp_path / "models.spice").write_text(STAND_INS)
    (tmp_path / "cells.spice").write_text(CELLS)
    deck = tmp_path / "bench.sp"
    deck.write_text('* device voltages\n.include "models.spice"\n.include "cells.spice"\n'
                    "vsup vdd 0 1.8\nva a 0 sin(1.0 0.2 1g)\nvb b 0 pwl(0 3 1n 3 1.1n 0.7)\n"
                    "vy y 0 sin(0.9 0.4 1g)\n"
                    f"{INSTANCE}\n.end\n")
    devices = dv.deck_mosfets(deck, tmp_path / "models.spice")
    spice = mixer.Ngspice(deck, tmp_path)
    try:
        names = dv.vectors(devices)
        spice.cmd("set num_threads=1", "save " + " ".join(names), "tran 5p 10n 0 5p")
        inside = dv.ngspice_maxima(spice, devices, (2e-9, 10e-9))
        spice.cmd(f"wrdata {tmp_path}/run.data " + " ".join(names))
        t, data = mixer.read_wrdata(tmp_path / "run.data", len(names))
        outside = dv.maxima(devices, t, dict(zip(names, data)), (2e-9, 10e-9))
        with pytest.raises(DeviceError, match="not inside"):
            dv.ngspice_maxima(spice, devices, (2e-9, 11e-9))
        with pytest.raises(DeviceError, match="no vector for 1 nodes, first x1.nowhere"):
            dv.ngspice_maxima(spice, devices + [Mosfet("x1.bad", "sky130_fd_pr__nfet_01v8", "x1.nowhere",
                                                       "a", "0", "0")], (2e-9, 10e-9))
    finally:
        spice.close()
    for name, row in outside[0].items():
        assert inside[0][name] == pytest.approx(row, abs=1e-6)
    for figure, (value, name) in outside[1].items():
        assert inside[1][figure] == (pytest.approx(value, abs=1e-6), name)
    # y swings 0.5 to 1.3 V, and b is 3 V before the window
    assert inside[0]["x1.xa.xload"]["vds"] == pytest.approx(1.3, abs=1e-3)
    assert inside[0]["x1.xa.xload"]["vgb"] == pytest.approx(1.8, abs=1e-6)
    assert inside[0]["x1.xa.xp.xm2"]["vgb"] == pytest.approx(0.7, abs=1e-6)
