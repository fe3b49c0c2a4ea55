# ----------------------------------------------------------------------------------------------
# quad.py: switching quad, loads, LO coupling and gate bias
# ----------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import device, label, layer, write  # noqa: E402

# ---- placement (nm) --------------------------------------------------------------------------
PITCH       = 480      # finger pitch of the generator's 4 x 4 um switch cell
GROUP_X     = -1600    # centre of the s_p finger group (the s_n group is its mirror)
DUMMY_X     = -3650    # centre of the row-end dummy
ROW_Y       = 2800     # row centres at +ROW_Y (row 1) and -ROW_Y (row 2)
BUS_Y       = 400      # LO gate buses: g_p at +BUS_Y, g_n at -BUS_Y
BUS_HALF    = 300
BUS_REACH   = 9000     # far end of each bus, clear of the other side's bias resistor
STRIP_Y     = {"inner": -1350, "middle": 0, "outer": 1350}   # strip levels from a row's centre
STRIP_HALF  = 2705     # op and on strips reach over the outer source stripes
RING_OUT    = (5015, 5940)
RING_WIDTH  = 340
LOAD_PITCH  = 4150     # guard rings of neighbouring loads touch; rpm keeps its 0.84 um spacing
LOAD_Y      = 10120
BIAS_X      = -9800    # gate bias segment on the g_p side
BIAS_PITCH  = 2110
BIAS_Y      = 200
CAP_X       = -18180
CAP_Y       = 1800
LEFT        = -27610
BOTTOM      = -8000
TOP         = 15300

# metal tracks
OP_TRACK    = (-1450, -450)    # op up to the top edge (on is its mirror)
SP_TRACK    = (-2800, -1800)   # s_p down to the bottom edge (s_n is its mirror)
VLO_Y       = (-6800, -6400)
VSS_Y       = (BOTTOM, -7000)
VDD_Y       = (14300, TOP)
FREE_MET3_X = (-10200, -9400)   # bottom plate of cap_p outside capm, clear of its via3 column
WALL_X      = (-8250, -7750)    # vss screen beside cap_p's inner edge (cap_n's is its mirror)
WALL_Y      = (11750, 12250)    # its arm over the cap's top edge (capm.2b_a), out to the side edge

# ---- cut rules: cut layer, size, space, enclosure (usual, least on a narrow side) -------------
CUTS = {
    ("li", "met1"): ("mcon", 170, 190, 60, 30),
    ("met1", "met2"): ("via", 150, 170, 85, 55),
    ("met2", "met3"): ("via2", 200, 200, 85, 65),
    ("met3", "met4"): ("via3", 200, 200, 90, 65),
}
METALS = ["li", "met1", "met2", "met3", "met4"]

# switch devices: drain, gate, source
SWITCHES = {
    "m1": ("op", "g_p", "s_p"),
    "m2": ("on", "g_n", "s_p"),
    "m3": ("on", "g_p", "s_n"),
    "m4": ("op", "g_n", "s_n"),
}


# ---- drawing helpers -------------------------------------------------------------------------
def rect(layout, cell, name, x1, y1, x2, y2):
    cell.shapes(layer(layout, name)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(layout, cell, name, box, size, space, enclosure, least=None):
    """Fill box, less the enclosure, with a centred array of square cuts.

    A side too narrow for the usual enclosure gets what is left, down to `least`, and only one
    side may be narrow."""
    least = enclosure if least is None else least
    margins = []
    for extent in (box.width(), box.height()):
        margin = enclosure if extent - 2 * enclosure >= size else (extent - size) // 2
        if margin < least:
            raise ValueError(f"no room for a {name} cut in {box}")
        margins.append(margin)
    if min(margins) < enclosure and max(margins) < enclosure:
        raise ValueError(f"{name} cut in {box} narrow on both sides")
    inner = box.enlarged(-margins[0], -margins[1])
    pitch = size + space
    nx = (inner.width() + space) // pitch
    ny = (inner.height() + space) // pitch
    x0 = inner.center().x - (nx * pitch - space) // 2
    y0 = inner.center().y - (ny * pitch - space) // 2
    x0, y0 = x0 - x0 % 5, y0 - y0 % 5
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * pitch, y0 + j * pitch
            rect(layout, cell, name, x, y, x + size, y + size)


def via_stack(layout, cell, box, bottom, top):
    """Metal on every level from bottom to top over box, joined by cut arrays."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        rect(layout, cell, metal, box.left, box.bottom, box.right, box.top)
    for lower, upper in zip(levels, levels[1:]):
        cut, size, space, enclosure, least = CUTS[(lower, upper)]
        cuts(layout, cell, cut, box, size, space, enclosure, least)


def tap_ring(layout, cell, x1, y1, x2, y2, width):
    """p-tap guard ring tied to met1, outer edge on the given box."""
    sides = [
        db.Box(x1, y1, x2, y1 + width), db.Box(x1, y2 - width, x2, y2),
        db.Box(x1, y1 + width, x1 + width, y2 - width), db.Box(x2 - width, y1 + width, x2, y2 - width),
    ]
    for side in sides:
        for name in ("tap", "li", "met1"):
            rect(layout, cell, name, side.left, side.bottom, side.right, side.top)
        rect(layout, cell, "psdm", side.left - 125, side.bottom - 125, side.right + 125, side.top + 125)
    # cuts keep clear of the corners so the arrays of two sides never meet
    for index, side in enumerate(sides):
        trimmed = side.enlarged(-width, 0) if index < 2 else side.enlarged(0, -200)
        cuts(layout, cell, "licon", trimmed, 170, 170, 85)
        cuts(layout, cell, "mcon", trimmed, 170, 190, 85)


def mirror(box):
    return db.Box(-box.right, box.bottom, -box.left, box.top)


# ---- sub-cells -------------------------------------------------------------------------------
def switch_cell(layout):
    """Four 4 um fingers; fingers 1-2 form device A and 3-4 device B.

    The generator alternates gate contacts top and bottom at L = 0.15. Poly straps join each
    pair at the top, so both devices are reached from the top contacts alone, and the idle
    bottom contacts only get enough met1 for the minimum area."""
    cell = layout.create_cell("quad_switch")
    fet = device(layout, "sky130_fd_pr__nfet_01v8", w=4, l=0.15, nf=4, guard=0)
    cell.insert(db.CellInstArray(fet.cell_index(), db.Trans()))
    rect(layout, cell, "poly", -795, 2100, -75, 2440)
    rect(layout, cell, "poly", 165, 2100, 885, 2440)
    rect(layout, cell, "met1", -925, -2390, -515, -2160)
    rect(layout, cell, "met1", 35, -2390, 445, -2160)
    return cell


def dummy_cell(layout):
    cell = layout.create_cell("quad_switch_dummy")
    fet = device(layout, "sky130_fd_pr__nfet_01v8", w=4, l=0.15, nf=2, guard=0)
    cell.insert(db.CellInstArray(fet.cell_index(), db.Trans()))
    rect(layout, cell, "met1", -595, -2390, 595, 2390)
    return cell


# ---- the block -------------------------------------------------------------------------------
def draw(layout):
    top = layout.create_cell("quad")
    pins = {}

    def box(name, x1, y1, x2, y2):
        rect(layout, top, name, x1, y1, x2, y2)

    def place(cell, trans):
        top.insert(db.CellInstArray(cell.cell_index(), trans))

    # ==== switches ============================================================================
    # Two rows, each an s_p group and its s_n mirror. Row 1 holds m1|m2 (m3|m4 mirrored),
    # row 2 the same devices in swapped halves, so every pair sharing a source is common
    # centroid. Row 1 is flipped so both rows bring their gate contacts into the channel.
    switch = switch_cell(layout)
    dummy = dummy_cell(layout)
    groups = [
        (db.Trans(db.Trans.M0, GROUP_X, ROW_Y), "m1", "m2", +1),
        (db.Trans(db.Trans.R180, -GROUP_X, ROW_Y), "m3", "m4", +1),
        (db.Trans(db.Trans.M90, GROUP_X, -ROW_Y), "m1", "m2", -1),
        (db.Trans(db.Trans.R0, -GROUP_X, -ROW_Y), "m3", "m4", -1),
    ]
    stripes = []   # (centre, row, net)
    pads = []      # (contact box, gate net)
    for trans, device_a, device_b, row in groups:
        place(switch, trans)
        drain_a, gate_a, source = SWITCHES[device_a]
        drain_b, gate_b, _ = SWITCHES[device_b]
        for offset, net in zip(range(-2 * PITCH, 3 * PITCH, PITCH), [source, drain_a, source, drain_b, source]):
            stripes.append((trans * db.Point(offset, 0), row, net))
        for offset, net in ((-240, gate_a), (720, gate_b)):
            pad = trans * db.Box(offset - 145, 2160, offset + 145, 2390)
            pads.append((pad, net))
    for row in (+1, -1):
        for side in (+1, -1):
            place(dummy, db.Trans(db.Trans.R0, side * DUMMY_X, row * ROW_Y))
            blob = db.Box(-RING_OUT[0] + RING_WIDTH - 25, row * ROW_Y - 2390, DUMMY_X + 595, row * ROW_Y + 2390)
            blob = blob if side > 0 else mirror(blob)
            box("met1", blob.left, blob.bottom, blob.right, blob.top)

    # one implant over each row, so the dummies' and the groups' nsdm never leave a gap
    for row in (+1, -1):
        box("nsdm", DUMMY_X - 750, row * ROW_Y - 2125, -DUMMY_X + 750, row * ROW_Y + 2125)

    # gate channel: each contact drops a met1 stub to its own bus, under the other bus if needed
    bus_y = {"g_p": BUS_Y, "g_n": -BUS_Y}
    for pad, net in pads:
        y = bus_y[net]
        stub = db.Box(pad.left, min(pad.bottom, y - 160), pad.right, max(pad.top, y + 160))
        box("met1", stub.left, stub.bottom, stub.right, stub.top)
        via_stack(layout, top, db.Box(pad.left, y - 160, pad.right, y + 160), "met1", "met2")
    # Both buses cross the whole quad and stop short of the other side's bias resistor, so every
    # switch, strip and track inside sees g_p and g_n alike; only the feeds to the caps differ.
    box("met2", FREE_MET3_X[0], BUS_Y - BUS_HALF, BUS_REACH, BUS_Y + BUS_HALF)
    box("met2", -BUS_REACH, -BUS_Y - BUS_HALF, -FREE_MET3_X[0], -BUS_Y + BUS_HALF)

    # vertical met3: op/on up to the loads and the top edge, s_p/s_n down to the bottom edge
    tracks = {
        "op": db.Box(OP_TRACK[0], -ROW_Y - STRIP_Y["outer"] - 500, OP_TRACK[1], TOP),
        "s_p": db.Box(SP_TRACK[0], BOTTOM, SP_TRACK[1], ROW_Y + STRIP_Y["inner"] + 500),
    }
    tracks["on"] = mirror(tracks["op"])
    tracks["s_n"] = mirror(tracks["s_p"])
    for track in tracks.values():
        box("met3", track.left, track.bottom, track.right, track.top)

    # met2 strips across each row. The source strips are the inner ones and screen the gate
    # buses from op and on. op and on span the whole row, so each crosses every finger of both
    # gate nets, and they swap levels between the rows.
    levels = {+1: {"op": "middle", "on": "outer"}, -1: {"op": "outer", "on": "middle"}}
    for row in (+1, -1):
        for net, track in tracks.items():
            level = "inner" if net.startswith("s_") else levels[row][net]
            y = row * ROW_Y + row * STRIP_Y[level]
            xs = [point.x for point, stripe_row, other in stripes if stripe_row == row and other == net]
            if net.startswith("s_"):
                x1, x2 = min(xs + [track.left + 145]) - 145, max(xs + [track.right - 145]) + 145
            else:
                x1, x2 = -STRIP_HALF, STRIP_HALF
            box("met2", x1, y - 500, x2, y + 500)
            for x in xs:
                via_stack(layout, top, db.Box(x - 145, y - 330, x + 145, y + 330), "met1", "met2")
            via_stack(layout, top, db.Box(track.left, y - 500, track.right, y + 500), "met2", "met3")

    tap_ring(layout, top, -RING_OUT[0], -RING_OUT[1], RING_OUT[0], RING_OUT[1], RING_WIDTH)

    # ==== loads: dummy, R_L p, R_L n, dummy ====================================================
    load = device(layout, "sky130_fd_pr__res_high_po_2p85", l=2.3)
    for index in range(4):
        x = (index - 1.5) * LOAD_PITCH
        place(load, db.Trans(db.Trans.R0, int(x), LOAD_Y))
        upper = db.Box(int(x) - 1405, LOAD_Y + 1125, int(x) + 1405, TOP)
        if index in (0, 3):
            # dummies: both ends on vdd
            box("met1", upper.left, LOAD_Y - 3170, upper.right, TOP)
        else:
            box("met1", upper.left, upper.bottom, upper.right, upper.top)
        via_stack(layout, top, db.Box(upper.left, VDD_Y[0], upper.right, VDD_Y[1]), "met1", "met2")
    box("psdm", -RING_OUT[0] - 125, RING_OUT[1], RING_OUT[0] + 125, LOAD_Y - 3880)
    for net in ("op", "on"):
        track = tracks[net]
        x1, x2 = (track.left, -680) if net == "op" else (680, track.right)
        via_stack(layout, top, db.Box(x1, LOAD_Y - 3020, x2, LOAD_Y - 1270), "met1", "met3")

    # ==== LO coupling caps and gate bias, mirrored ===========================================
    # Each 21 kohm bias resistor is two l = 10 segments in series under its own cap's bottom
    # plate (g_p or g_n), so the block is no wider than the load row and the two caps.
    cap = device(layout, "sky130_fd_pr__cap_mim_m3_1", w=17, l=17)
    bias = device(layout, "sky130_fd_pr__res_high_po_0p35", l=10)
    for side, lo in ((+1, "lo_p"), (-1, "lo_n")):
        def sided(x1, y1, x2, y2):
            b = db.Box(x1, y1, x2, y2)
            return b if side > 0 else mirror(b)

        place(cap, db.Trans(db.Trans.R0 if side > 0 else db.Trans.M90, side * CAP_X, CAP_Y))
        inner, outer = BIAS_X, BIAS_X - BIAS_PITCH
        for x in (inner, outer):
            place(bias, db.Trans(db.Trans.R0, side * x, BIAS_Y))

        gap = sided(outer + 900, BIAS_Y - 7855, inner - 900, BIAS_Y + 7855)
        box("psdm", gap.left, gap.bottom, gap.right, gap.top)

        # series link at the top, gate end of the inner segment into the bottom plate
        link = sided(outer - 125, BIAS_Y + 5200, inner + 125, BIAS_Y + 6800)
        box("met1", link.left, link.bottom, link.right, link.top)
        via_stack(layout, top, sided(inner - 300, BIAS_Y - 6000, inner + 300, BIAS_Y - 5200), "met1", "met3")
        via_stack(layout, top, sided(FREE_MET3_X[0], BUS_Y * side - BUS_HALF, FREE_MET3_X[1],
                                     BUS_Y * side + BUS_HALF), "met2", "met3")

        # v_lo end of the outer segment
        via_stack(layout, top, sided(outer - 300, VLO_Y[0], outer + 300, VLO_Y[1]), "met1", "met2")

        # top plate to the side edge
        lead = sided(LEFT, CAP_Y - 1000, CAP_X - 8800, CAP_Y + 1000)
        box("met4", lead.left, lead.bottom, lead.right, lead.top)
        pins[lo] = ("met4", sided(LEFT, CAP_Y - 1000, LEFT + 500, CAP_Y + 1000))

    box("met2", BIAS_X - BIAS_PITCH - 300, VLO_Y[0], -(BIAS_X - BIAS_PITCH - 300), VLO_Y[1])
    box("met2", -500, BOTTOM, 500, VLO_Y[1])

    # ==== supply straps =======================================================================
    box("met1", LEFT, VSS_Y[0], -LEFT, VSS_Y[1])
    for x1, x2 in ((-RING_OUT[0], -3500), (-1200, 1200), (3500, RING_OUT[0])):
        box("met1", x1, VSS_Y[1] - 10, x2, -RING_OUT[1] + RING_WIDTH)
    box("met2", LEFT, VDD_Y[0], -LEFT, VDD_Y[1])

    # A cap's inner edge and its bottom plate's met4 bar reach op's load and tracks on their own
    # side only: g_p coupled 0.25 fF more into op than into on, which the balun passes as LO
    # leakage. A vss wall in met3 and met4 beside and over each cap takes that field.
    for side in (+1, -1):
        wall = db.Box(WALL_X[0], VSS_Y[0], WALL_X[1], WALL_Y[1])
        arm = db.Box(LEFT, WALL_Y[0], WALL_X[0], WALL_Y[1])
        wall, arm = (wall, arm) if side > 0 else (mirror(wall), mirror(arm))
        via_stack(layout, top, db.Box(wall.left, VSS_Y[0], wall.right, VSS_Y[1]), "met1", "met3")
        via_stack(layout, top, wall, "met3", "met4")
        via_stack(layout, top, arm, "met3", "met4")
    rect(layout, top, "boundary", LEFT, BOTTOM, -LEFT, TOP)

    # ==== ports ================================================================================
    pins["s_p"] = ("met3", db.Box(SP_TRACK[0], BOTTOM, SP_TRACK[1], BOTTOM + 500))
    pins["s_n"] = ("met3", mirror(pins["s_p"][1]))
    pins["op"] = ("met3", db.Box(OP_TRACK[0], TOP - 500, OP_TRACK[1], TOP))
    pins["on"] = ("met3", mirror(pins["op"][1]))
    pins["v_lo"] = ("met2", db.Box(-500, BOTTOM, 500, BOTTOM + 500))
    pins["vdd"] = ("met2", db.Box(LEFT, VDD_Y[0], -LEFT, VDD_Y[1]))
    pins["vss"] = ("met1", db.Box(LEFT, VSS_Y[0], -LEFT, VSS_Y[1]))
    for name, (metal, pin) in pins.items():
        label(layout, top, metal, name, pin)
    return top, pins


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell, _ = draw(layout)
    write(cell, {})         # draw labels its own ports


if __name__ == "__main__":
    main()
