# ----------------------------------------------------------------------------------------------
# gm_stage.py: feedback transconductance stage and its caps
# ----------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import LABELS, LAYERS, cuts, device, rect, snap, stack, write  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# ---- devices (fingers a side; the schematic's W is fingers x width) ----
M1_SLOTS      = "ABBAABBDAABBAAB"   # pairs of 5 um fingers, 7 a side, end dummies
M1_SIDES      = {"A": "p", "B": "n"}
CAS_FINGERS   = 16      # 5 um fingers, end dummies
TAIL_FINGERS  = 14      # 2 um fingers a half row, end dummies
TAIL_ROWS     = 5
M2_FINGERS    = 26      # 5 um fingers, L = 0.5
BLEED_FINGERS = 14      # 4 um fingers a row, end dummies
BLEED_ROWS    = 2
RF_COLUMNS    = 6
RF_ROWS       = 2
R1_SEGMENTS   = 4       # 4 x 25 um = 100 um
R2_SEGMENTS   = 8       # 8 x 25 um = 200 um
R_SEGMENT     = 25.0

# ---- floorplan (um, origin at the bottom edge on the axis) ----
EDGE      = 59.3              # half width
TOP       = 72.2
VSS_Y     = (0.0, 1.2)        # met1 strap
VDD_Y     = (71.0, TOP)       # met1 strap
RAIL_X    = (57.8, EDGE)      # met3 vdd rail on each side edge
RING_X    = 16.0              # p-tap ring round the centre nfets
RING_Y    = (0.6, 42.21)
TAP       = 0.41
TAIL_X    = 7.5
TAIL_Y    = 4.0
ROW_PITCH = 3.2
M1_Y      = 22.2
CAS_X     = 5.0
CAS_Y     = 38.0
WELL_Y    = (42.8, 57.3)      # bleed n-well
BLEED_X   = 7.3
BLEED_Y   = 46.9
BLEED_PITCH = 6.6
RF_X      = -56.0             # left edge of the RF array
RF_Y      = 4.58              # first row centre
M2_X      = -33.0
M2_Y      = 18.5
C1_AT     = (-32.0, 16.6)
C2_AT     = (-37.46, 52.6)
CL_AT     = (-10.5, 15.4)
RS_AT     = (-12.3, 29.4)
R_Y       = 49.5              # centre of the bias resistor segments
R2_X      = -55.2             # first segment; R1 follows at the same pitch
R_PITCH   = 1.27
WAKE_BAR  = 24.3              # top of the wkb gate bar under both wake switches
W2_X      = -54.6             # v_b2 to g2p, in an n-well of its own on v_b2
W1_X      = -51.3             # v_g1 to g1p, in an n-well of its own on v_g1
B2_TAP_X  = (-53.85, -53.44)  # n-tap of the v_b2 well
B2_WELL_X = (-55.4, -53.26)
W1_WELL_X = (-51.99, -50.7)   # 1.27 from the v_b2 well, 4.5 from M2's deep n-well

# M1's crossings on the axis: met2 jog half width, n side's met2 ends, met3 bridge half width
CROSS      = (0.15, 0.45, 0.82)

# vertical met3 tracks in the centre (x0, x1)
TAIL_TRACK = (-0.6, 0.6)
VCAS_TRACK = (-4.0, -3.2)
VG1_TRACK  = (-5.4, -4.6)
PB_TRACK   = (3.2, 4.0)
VB2_TRACK  = (4.6, 5.4)
SP_TRACK   = (-2.8, -1.8)
D1_RISER   = (-11.2, -10.2)
WKB_TRACK  = (7.0, 7.8)
D1_TRACK   = (-6.4, -5.8)     # d1p down to its port, on M1's own band (d1n mirrored)
VB2_DROP   = (-53.25, -52.91)   # met1, v_b2 switch up to T3

# wkb in met2: down the side edge, along the vss strap, over the nb stub on the axis. The way
# round keeps it clear of the g1 and g2 buses, which a path across the middle would run beside
WKB_EDGE   = (-57.65, -57.35)
WKB_STEP   = (1.45, 1.75)       # above the core's vss foot
WKB_JOG    = (-55.6, -55.3)
WKB_LOW    = (0.45, 0.85)
WKB_RISE   = (-15.4, -15.0)
WKB_CROSS  = (2.6, 2.9)

# horizontal met2 tracks (y0, y1)
T1 = (30.6, 31.2)   # g1p: R1 to C1's plate
T2 = (32.0, 32.6)   # v_g1 across
T3 = (33.0, 33.6)   # v_b2 across
G2_STACK = (-55.6, 28.8, -53.6, 30.0)


# ---- drawing helpers -------------------------------------------------------------------------
def tap(cell, kind, x0, y0, x1, y1, keep=0.0):
    """A tap strip with li and met1 over it; `keep` holds cuts back from the strip's ends."""
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    rect(cell, "li", x0, y0, x1, y1)
    rect(cell, "met1", x0, y0, x1, y1)
    if x1 - x0 > y1 - y0:
        box = (x0 + keep, y0, x1 - keep, y1)
    else:
        box = (x0, y0 + keep, x1, y1 - keep)
    cuts(cell, "licon", *box)
    cuts(cell, "mcon", *box, enclosure=0.12)


def tap_ring(cell, kind, x0, y0, x1, y1, width=TAP):
    tap(cell, kind, x0, y0, x1, y0 + width, keep=0.12)
    tap(cell, kind, x0, y1 - width, x1, y1, keep=0.12)
    tap(cell, kind, x0, y0, x0 + width, y1, keep=width + 0.2)
    tap(cell, kind, x1 - width, y0, x1, y1, keep=width + 0.2)


def strips(fet, height):
    """Centres of the generator's source and drain strips, left to right."""
    li = fet.layout().layer(*LAYERS["li"])
    return sorted(s.dbbox().center().x for s in fet.shapes(li).each() if s.dbbox().height() > height / 2)


def fingers(fet, height):
    poly = fet.layout().layer(*LAYERS["poly"])
    return sorted(s.dbbox().center().x for s in fet.shapes(poly).each() if s.dbbox().height() > height)


def strip_vias(cell, x, y0, y1):
    """via1 down a widened strip, between y0 and y1."""
    cuts(cell, "via", x - 0.13, y0, x + 0.13, y1, enclosure=0.055)


def text(cell, metal, name, x, y):
    cell.shapes(cell.layout().layer(*LABELS[metal])).insert(db.DText(name, db.DTrans(x, y)))


def place(parent, child, x=0.0, y=0.0, mirror=False):
    trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
    parent.insert(db.DCellInstArray(child.cell_index(), trans))


# ----------------------------------------------------------------------------------------------
# L = 0.15 rows: gate straps and contacts on top, dummies shorted at both ends
# ----------------------------------------------------------------------------------------------
def short_row(layout, name, count):
    """Fingers 1..count working, 0 and count+1 dummies, w = 5, L = 0.15.

    The generator alternates gate contacts (odd fingers on top). Returns the cell, the strip
    centres and the finger centres."""
    cell = layout.create_cell(name)
    fet = device(layout, NFET, w=5, l=0.15, nf=count + 2, guard=0)
    place(cell, fet)
    xs = strips(fet, 5)
    gx = fingers(fet, 5)
    last = len(xs) - 1
    for x in xs:
        rect(cell, "met1", x - 0.13, -2.5, x + 0.13, 2.5)

    # dummies: gate contact onto the outer strip in met1 (li has no room at this pitch)
    rect(cell, "met1", xs[0] - 0.13, -2.89, xs[0] + 0.13, -2.5)
    rect(cell, "met1", xs[-1] - 0.13, 2.5, xs[-1] + 0.13, 2.89)
    return cell, xs, gx, last


def pair_cell(layout):
    """M1 of both sides in one row of finger pairs, ABBAABB D AABBAAB (A = p side).

    The sequence is common-centroid and mirrors onto itself with p and n swapped. D is a dummy
    pair on the axis, all on the tail. Drains and gates of each side use one level in the left
    half and the other in the right, crossing on the axis, so the row is a mirror image of
    itself but for the two crossings."""
    count = 2 * len(M1_SLOTS)
    cell, xs, gx, last = short_row(layout, "gm_stage_pair", count)

    # bottom gate contacts idle: met1 grown to the minimum area
    for j in range(2, count + 1, 2):
        rect(cell, "met1", gx[j] - 0.145, -3.06, gx[j] + 0.145, -2.66)

    # levels: tail band lowest, then the inner and outer drain bands; gate buses above the row
    band = {"t": (-2.4, -0.9), "inner": (-0.7, 0.7), "outer": (0.9, 2.4)}
    bus = {"inner": (3.3, 3.9), "outer": (4.2, 4.8)}

    def level(side, x):
        """A side's band or bus level: inner on its own half, outer on the other."""
        return "inner" if (side == "p") == (x < 0) else "outer"

    # pairs (2k-1, 2k) strapped in poly on top, reached from the odd finger's contact
    for k, slot in enumerate(M1_SLOTS, start=1):
        left, right = gx[2 * k - 1], gx[2 * k]
        rect(cell, "poly", left - 0.165, 2.6, right + 0.075, 2.94)
        if slot == "D":
            rect(cell, "met1", xs[2 * k - 1] - 0.13, 2.4, xs[2 * k] + 0.13, 3.0)
            continue
        y0, y1 = bus[level(M1_SIDES[slot], left)]
        rect(cell, "met1", left - 0.145, 2.66, left + 0.145, y1)
        cuts(cell, "via", left - 0.145, y0, left + 0.145, y1, enclosure=0.07)
    for index in range(last + 1):
        slot = M1_SLOTS[index // 2 - 1] if index % 2 == 0 and 0 < index < last else "D"
        name = "t" if slot == "D" else level(M1_SIDES[slot], xs[index])
        strip_vias(cell, xs[index], *band[name])

    # drains and gates: the p side runs inner to outer across the axis in met2, the n side outer
    # to inner over a met3 bridge
    rect(cell, "met2", xs[0] - 0.13, band["t"][0], xs[-1] + 0.13, band["t"][1])
    for levels in (band, bus):
        (i0, i1), (o0, o1) = levels["inner"], levels["outer"]
        rect(cell, "met2", xs[0] - 0.13, i0, CROSS[0], i1)
        rect(cell, "met2", -CROSS[0], i0, CROSS[0], o1)
        rect(cell, "met2", -CROSS[0], o0, xs[-1] + 0.13, o1)
        rect(cell, "met2", xs[0] - 0.13, o0, -CROSS[1], o1)
        rect(cell, "met2", CROSS[1], i0, xs[-1] + 0.13, i1)
        # the bridge is kept thin, as its area over the axis loads the n side alone
        bottom = i0 + 0.15 if levels is band else i0
        rect(cell, "met3", -CROSS[2], o0, CROSS[2], o0 + 0.4)
        rect(cell, "met3", CROSS[1], bottom, CROSS[2], o0 + 0.4)
        cuts(cell, "via2", -CROSS[2], o0, -CROSS[1], o0 + 0.4)
        cuts(cell, "via2", CROSS[1], bottom, CROSS[2], i1)
    return cell, {"p": bus["inner"], "n": bus["inner"]}, {"p": band["inner"], "n": band["inner"], "t": band["t"]}, xs


def cascode_cell(layout):
    """One cascode (p side): d1 on odd strips, s on even, gate ring on both contact rows."""
    count = CAS_FINGERS
    cell, xs, gx, last = short_row(layout, "gm_stage_cascode", count)
    edge = xs[-1] + 0.13
    for j in range(1, count + 1):
        if j % 2:
            rect(cell, "met1", gx[j] - 0.145, 2.66, gx[j] + 0.145, 3.35)
        else:
            rect(cell, "met1", gx[j] - 0.145, -3.35, gx[j] + 0.145, -2.66)
    rect(cell, "met1", -edge - 0.58, -3.35, edge + 0.58, -3.05)
    rect(cell, "met1", -edge - 0.58, 3.05, edge + 0.58, 3.35)
    rect(cell, "met1", -edge - 0.58, -3.35, -edge - 0.18, 3.35)
    rect(cell, "met1", edge + 0.18, -3.35, edge + 0.58, 3.35)

    band = {"d": (-2.4, -0.3), "s": (0.3, 2.4)}
    for y0, y1 in band.values():
        rect(cell, "met2", xs[0] - 0.13, y0, xs[-1] + 0.13, y1)
    for index in range(last + 1):
        strip_vias(cell, xs[index], *band["d" if index % 2 or index in (0, last) else "s"])
    return cell, band, edge + 0.58


# ----------------------------------------------------------------------------------------------
# L = 0.5 rows with li gate contacts: tail half rows and bleed rows (p side; n mirrored)
# ----------------------------------------------------------------------------------------------
def long_row(layout, name, kind, width, count, reach):
    """count working fingers and an end dummy each side; drains on even inner strips.

    Gate bars run from the first working finger to `reach` (the axis, in cell coordinates).
    The drain band is the lower one on pfets, the upper one on nfets."""
    cell = layout.create_cell(name)
    fet = device(layout, NFET if kind == "n" else PFET, w=width, l=0.5, nf=count + 2, guard=0, viagate=0)
    place(cell, fet)
    half = width / 2
    xs = strips(fet, width)
    gx = fingers(fet, width)
    last = len(xs) - 1
    li = layout.layer(*LAYERS["li"])
    pad = max(s.dbbox().center().y for s in fet.shapes(li).each() if s.dbbox().height() < 0.3)
    for x in xs:
        rect(cell, "met1", x - 0.13, -half, x + 0.13, half)
    drain = (0.2, half - 0.1) if kind == "n" else (-half + 0.1, -0.2)
    source = (-half + 0.1, -0.2) if kind == "n" else (0.2, half - 0.1)
    for index, x in enumerate(xs):
        if index % 2 == 0 and 0 < index < last:
            strip_vias(cell, x, *drain)
        else:
            strip_vias(cell, x, *source)
    rect(cell, "met2", xs[2] - 0.2, drain[0], xs[-3] + 0.2, drain[1])

    for sign in (1, -1):
        for x in gx[1:-1]:
            cuts(cell, "mcon", x - 0.085, sign * pad - 0.085, x + 0.085, sign * pad + 0.085, enclosure=0)
        low, high = sorted((sign * (half + 0.16), sign * (half + 0.6)))
        rect(cell, "met1", gx[1] - 0.25, low, reach, high)

    # dummy gates onto their outer strips, in li
    rect(cell, "li", xs[0] - 0.085, half, gx[0], pad + 0.085)
    rect(cell, "li", gx[-1], half, xs[-1] + 0.085, pad + 0.085)
    return cell, xs, drain, source


# ----------------------------------------------------------------------------------------------
# M2 in its deep n-well: source and body tap below, drain to the n-tap ring above
# ----------------------------------------------------------------------------------------------
def follower_cell(layout):
    cell = layout.create_cell("gm_stage_m2")
    fet = device(layout, NFET, w=5, l=0.5, nf=M2_FINGERS, guard=0)
    place(cell, fet)
    xs = strips(fet, 5)
    for index, x in enumerate(xs):
        rect(cell, "met1", x - 0.13, -2.5, x + 0.13, 2.5)
        if index % 2 == 0:
            strip_vias(cell, x, -2.4, -0.3)
        else:
            strip_vias(cell, x, 0.3, 2.4)

    # gate ring over both contact rows
    side = xs[-1] + 0.43
    rect(cell, "met1", -side - 0.4, 2.66, side + 0.4, 3.1)
    rect(cell, "met1", -side - 0.4, -3.1, side + 0.4, -2.66)
    rect(cell, "met1", -side - 0.4, -3.1, -side, 3.1)
    rect(cell, "met1", side, -3.1, side + 0.4, 3.1)

    # hole, n-well ring with its n-tap, deep n-well
    x0, y0, x1, y1 = -side - 0.9, -4.1, side + 0.9, 3.5
    ring = 1.5
    rect(cell, "dnwell", x0 - 1.05, y0 - 1.05, x1 + 1.05, y1 + 1.05)
    rect(cell, "nwell", x0 - ring, y0 - ring, x1 + ring, y0)
    rect(cell, "nwell", x0 - ring, y1, x1 + ring, y1 + ring)
    rect(cell, "nwell", x0 - ring, y0, x0, y1)
    rect(cell, "nwell", x1, y0, x1 + ring, y1)
    outer = (ring - TAP) / 2 + TAP
    tap_ring(cell, "n", x0 - outer, y0 - outer, x1 + outer, y1 + outer)
    ring_top = y1 + outer

    # body tap on the source
    tap(cell, "p", xs[0], -3.7, xs[-1], -3.29, keep=0.12)
    rect(cell, "met2", xs[0] - 0.13, -3.7, xs[-1] + 0.13, -0.3)
    cuts(cell, "via", xs[0], -3.7, xs[-1], -3.29, enclosure=0.085)

    # drain up to the ring's top side
    rect(cell, "met2", xs[1] - 0.2, 0.3, xs[-2] + 0.2, ring_top)
    cuts(cell, "via", xs[1], ring_top - TAP, xs[-2], ring_top, enclosure=0.085)
    frame = (x0 - outer, y0 - outer, x1 + outer, ring_top)
    return cell, xs, side, frame


# ----------------------------------------------------------------------------------------------
# One side: RF array, M2, bias resistors, wake switches, sense path and caps (the p side)
# ----------------------------------------------------------------------------------------------
def side_cell(layout):
    cell = layout.create_cell("gm_stage_side")
    marks = {}

    # ==== RF: rows face each other so the m2 heads meet in the middle =========================
    rf = device(layout, "sky130_fd_pr__res_high_po_5p73", l=0.6, guard=0)
    pitch_x, pitch_y = 6.13, 5.16
    for column in range(RF_COLUMNS):
        x = RF_X + 3.065 + column * pitch_x
        for row in range(RF_ROWS):
            y = RF_Y + row * pitch_y
            trans = db.DTrans(db.DTrans.M0 if row % 2 else db.DTrans.R0, db.DVector(x, y))
            cell.insert(db.DCellInstArray(rf.cell_index(), trans))
    right = RF_X + RF_COLUMNS * pitch_x
    top = RF_Y + (RF_ROWS - 1) * pitch_y
    rect(cell, "rpm", RF_X, RF_Y - 2.58, right, top + 2.58)
    rect(cell, "psdm", RF_X + 0.09, RF_Y - 2.49, right - 0.09, top + 2.49)
    rect(cell, "npc", RF_X + 0.105, RF_Y - 2.475, right - 0.105, top + 2.475)
    bands = [(RF_Y - 2.32, RF_Y - 0.275, "if"), (RF_Y + 0.275, top - 0.275, "m2"), (top + 0.275, top + 2.32, "if")]
    for y0, y1, _ in bands:
        rect(cell, "met1", RF_X + 0.22, y0, right - 0.22, y1)
    stack_x = (RF_X + 0.5, C1_AT[0] - 15.93 - 1.4)
    for y0, y1, net in bands:
        if net == "if":
            stack(cell, stack_x[0], y0, stack_x[1], y1, "met1", "met4")
    rect(cell, "met4", stack_x[0], 0.0, stack_x[1], top + 2.32)
    rect(cell, "met4", stack_x[0], 0.0, C1_AT[0] - 8.0, 3.0)
    marks["if"] = db.DBox(stack_x[0], 0.0, stack_x[1], 1.0)

    # ==== M2 and its source down to the RF array ==============================================
    m2, xs, side, frame = follower_cell(layout)
    place(cell, m2, M2_X, M2_Y)
    band_y = RF_Y + 0.275
    rect(cell, "met2", M2_X + xs[0] - 0.13, band_y, M2_X + xs[-1] + 0.13, M2_Y - 3.29)
    cuts(cell, "via", M2_X + xs[0], band_y, M2_X + xs[-1], top - 0.275)
    marks["m2"] = db.DPoint(M2_X, band_y + 0.5)

    # vdd: ring to the side rail in met1
    ring_top = M2_Y + frame[3]
    rect(cell, "met1", -EDGE, ring_top - 1.0, M2_X + frame[0] + TAP, ring_top)
    stack(cell, -EDGE, ring_top - 1.0, -RAIL_X[0], ring_top, "met1", "met3")
    rect(cell, "met3", -EDGE, VSS_Y[0], -RAIL_X[0], TOP)

    # gate: left side of the ring up to the g2 stack
    gate_x = M2_X - side - 0.4
    rect(cell, "met2", gate_x, M2_Y - 1.0, gate_x + 0.4, G2_STACK[3])
    cuts(cell, "via", gate_x, M2_Y - 1.0, gate_x + 0.4, M2_Y + 1.0, enclosure=0.085)
    rect(cell, "met2", G2_STACK[0], G2_STACK[1], gate_x + 0.4, G2_STACK[3])

    # ==== caps ================================================================================
    c1 = device(layout, "sky130_fd_pr__cap_mim_m3_1", w=30, l=30)
    c2 = device(layout, "sky130_fd_pr__cap_mim_m3_1", w=38, l=38)
    cl = device(layout, "sky130_fd_pr__cap_mim_m3_1", w=5.5, l=5.5)
    place(cell, c1, *C1_AT)
    place(cell, c2, *C2_AT, mirror=True)
    place(cell, cl, *CL_AT)

    # g2: C2's plate down to the stack that meets M2's gate and R2
    c2_bottom = C2_AT[1] - 19.2
    stack(cell, *G2_STACK, "met1", "met3")
    rect(cell, "met3", C2_AT[0] - 19.93, G2_STACK[1], G2_STACK[2], c2_bottom + 0.5)
    marks["g2"] = db.DPoint((G2_STACK[0] + G2_STACK[2]) / 2, c2_bottom - 1.0)

    # g1: C1's plate to M1's bus and T1, beside its capm
    plate_x = (C1_AT[0] + 15.93 - 1.05, C1_AT[0] + 15.93 - 0.25)
    rect(cell, "met2", plate_x[0], M1_Y + 3.3, plate_x[1], T1[1])
    cuts(cell, "via2", plate_x[0], M1_Y + 3.3, plate_x[1], T1[1])

    # ==== sense path: Rs beside M1, Cl over the tail, x2 in met4 up to C2 ======================
    rs = device(layout, "sky130_fd_pr__res_high_po_5p73", l=1.2, guard=0)
    cell.insert(db.DCellInstArray(rs.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(*RS_AT))))
    rsx, rsy = RS_AT
    rect(cell, "psdm", -RING_X + TAP, rsy - 2.975, rsx, rsy + 2.975)
    left_head = (rsx - 2.62, rsx - 0.575)
    right_head = (rsx + 0.575, rsx + 2.62)
    x2_stack = (left_head[0] + 0.1, rsy - 0.6, left_head[1] - 0.1, rsy + 0.6)
    stack(cell, *x2_stack, "met1", "met4")
    rect(cell, "met4", x2_stack[0], CL_AT[1], x2_stack[2], C2_AT[1] - 16.0)
    rect(cell, "met4", C2_AT[0] + 19.0, C2_AT[1] - 18.6, x2_stack[2], C2_AT[1] - 16.0)
    rect(cell, "met4", x2_stack[0], CL_AT[1] - 1.0, CL_AT[0], CL_AT[1] + 1.0)
    marks["x2"] = db.DPoint((x2_stack[0] + x2_stack[2]) / 2, CL_AT[1] + 4.0)

    # d1: riser from M1's band to the cascode's, landing on Rs
    stack(cell, D1_RISER[0], rsy - 0.6, D1_RISER[1], rsy + 0.6, "met1", "met3")
    rect(cell, "met3", D1_RISER[0], M1_Y - 0.7, D1_RISER[1], CAS_Y - 0.3)
    rect(cell, "met2", D1_RISER[0] - 0.2, M1_Y - 0.7, D1_RISER[1] + 0.2, M1_Y + 0.7)
    cuts(cell, "via2", D1_RISER[0], M1_Y - 0.7, D1_RISER[1], M1_Y + 0.7)
    rect(cell, "met2", D1_RISER[0] - 0.2, CAS_Y - 2.4, -7.0, CAS_Y - 0.3)
    cuts(cell, "via2", D1_RISER[0], CAS_Y - 2.4, D1_RISER[1], CAS_Y - 0.3)

    # Cl's bottom plate onto the top tail row's source bus (vss)
    row_y = TAIL_Y + (TAIL_ROWS - 1) * ROW_PITCH
    via_x = CL_AT[0] + 2.3
    cuts(cell, "via2", via_x, row_y - 0.9, via_x + 0.6, row_y - 0.2, enclosure=0.065)

    # ==== bias resistors, both ends at the bottom =============================================
    seg = device(layout, "sky130_fd_pr__res_high_po_0p35", l=R_SEGMENT, guard=0)
    count = R2_SEGMENTS + R1_SEGMENTS
    xs_r = [R2_X + index * R_PITCH for index in range(count)]
    for x in xs_r:
        place(cell, seg, x, R_Y)
    rect(cell, "rpm", xs_r[0] - 0.635, R_Y - 14.78, xs_r[-1] + 0.635, R_Y + 14.78)
    rect(cell, "psdm", xs_r[0] - 0.285, R_Y - 14.69, xs_r[-1] + 0.285, R_Y + 14.69)
    rect(cell, "npc", xs_r[0] - 0.27, R_Y - 14.675, xs_r[-1] + 0.27, R_Y + 14.675)
    head_low = (R_Y - 14.55, R_Y - 12.445)
    head_high = (R_Y + 12.445, R_Y + 14.55)
    for group in (xs_r[:R2_SEGMENTS], xs_r[R2_SEGMENTS:]):
        for index in range(len(group) - 1):
            y0, y1 = head_high if index % 2 == 0 else head_low
            rect(cell, "met1", group[index] - 0.125, y0, group[index + 1] + 0.125, y1)

    def drop(x, y0, y1, via=True):
        rect(cell, "met1", x - 0.2, y0, x + 0.2, head_low[1])
        if via:
            cuts(cell, "via", x - 0.2, y0, x + 0.2, y1, enclosure=0.085)

    r2_g, r2_v = xs_r[0], xs_r[R2_SEGMENTS - 1]
    r1_g, r1_v = xs_r[R2_SEGMENTS], xs_r[-1]
    drop(r2_g, G2_STACK[1], G2_STACK[3], via=False)
    drop(r2_v, *T3)
    drop(r1_g, *T1)
    drop(r1_v, *T2)
    rect(cell, "met2", r1_g - 0.2, T1[0], plate_x[1], T1[1])

    # ==== wake switches =======================================================================
    # Each switch sits in an n-well on its own source. With the body at vdd they hardly conducted
    # near v_b2 and v_g1 at ss_cold, so M2's and M1's gates lagged their replicas when the wake
    # pulse ended.
    switch = device(layout, PFET, w=4, l=0.15, nf=1, guard=0, topc=0, botc=1)
    met1 = layout.layer(*LAYERS["met1"])
    nwell = layout.layer(*LAYERS["nwell"])
    shapes = [shape.dbbox() for shape in switch.shapes(met1).each()]
    gate = min(shapes, key=lambda box: box.top)
    wake_y = WAKE_BAR - gate.top
    for x in (W2_X, W1_X):
        place(cell, switch, x, wake_y)
    left, right = strips(switch, 4.0)
    head = wake_y + max(box.top for box in shapes)
    wells = [shape.dbbox() for shape in switch.shapes(nwell).each()]
    well_y = (wake_y + min(box.bottom for box in wells), wake_y + max(box.top for box in wells))

    # v_b2 well with a tap beside the switch, joined to its v_b2 strip by the jog below
    rect(cell, "nwell", B2_WELL_X[0], well_y[0], B2_WELL_X[1], well_y[1])
    tap(cell, "n", B2_TAP_X[0], wake_y - 1.2, B2_TAP_X[1], wake_y + 1.2, keep=0.12)

    # v_g1 well with a tap above the switch, on the v_g1 drop
    g1_tap = (head + 0.3, head + 0.71)
    rect(cell, "nwell", W1_WELL_X[0], well_y[0], W1_WELL_X[1], g1_tap[1] + 0.18)
    tap(cell, "n", W1_X - 0.4, g1_tap[0], W1_X + 0.4, g1_tap[1], keep=0.12)

    # g2p: straight up into the g2 stack
    rect(cell, "met1", W2_X + left - 0.115, head - 0.1, W2_X + left + 0.115, G2_STACK[1] + 0.3)

    # v_b2: across the tap to its own drop and up to T3, below the g2 stack
    jog = (wake_y - 0.2, wake_y + 0.2)
    rect(cell, "met1", W2_X + right - 0.115, jog[0], VB2_DROP[1], jog[1])
    rect(cell, "met1", VB2_DROP[0], jog[0], VB2_DROP[1], T3[1])
    cuts(cell, "via", VB2_DROP[0], T3[0], VB2_DROP[1], T3[1], enclosure=0.085)

    # v_g1: up to T2
    vg1_drop = (W1_X + left - 0.17, W1_X + left + 0.17)
    rect(cell, "met1", vg1_drop[0], head - 0.1, vg1_drop[1], T2[1])
    cuts(cell, "via", vg1_drop[0], T2[0], vg1_drop[1], T2[1], enclosure=0.085)

    # g1p: up to met3 and onto C1's bottom plate beside it
    g1_stack = (W1_X + 0.8, wake_y - 0.1, W1_X + 1.3, wake_y + 0.4)
    rect(cell, "met1", W1_X + right - 0.115, g1_stack[1], g1_stack[2], g1_stack[3])
    stack(cell, *g1_stack, "met1", "met3")
    rect(cell, "met3", g1_stack[0], g1_stack[1], C1_AT[0] - 15.93 + 0.3, g1_stack[3])

    # wkb: gate bar, then met2 down the edge and along the vss strap towards the axis
    bar = (WKB_EDGE[0], WAKE_BAR - 0.375, W1_X + gate.right, WAKE_BAR)
    rect(cell, "met1", *bar)
    cuts(cell, "via", WKB_EDGE[0], bar[1], WKB_EDGE[1], bar[3], enclosure=0.075)
    rect(cell, "met2", WKB_EDGE[0], WKB_STEP[0], WKB_EDGE[1], bar[3])
    rect(cell, "met2", WKB_EDGE[0], WKB_STEP[0], WKB_JOG[1], WKB_STEP[1])
    rect(cell, "met2", WKB_JOG[0], WKB_LOW[0], WKB_JOG[1], WKB_STEP[1])
    rect(cell, "met2", WKB_JOG[0], WKB_LOW[0], WKB_RISE[1], WKB_LOW[1])
    rect(cell, "met2", WKB_RISE[0], WKB_LOW[0], WKB_RISE[1], WKB_CROSS[1])
    rect(cell, "met2", WKB_RISE[0], WKB_CROSS[0], 0.0, WKB_CROSS[1])
    return cell, marks, (vg1_drop[0], VB2_DROP[0])


# ----------------------------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------------------------
def draw(layout):
    top = layout.create_cell("gm_stage")

    def box(name, x0, y0, x1, y1):
        rect(top, name, x0, y0, x1, y1)

    # ==== sides, mirrored ======================================================================
    side, marks, track_ends = side_cell(layout)
    place(top, side)
    place(top, side, mirror=True)

    # ==== tail: half rows either side of the nb spine ==========================================
    tail, txs, tdrain, _ = long_row(layout, "gm_stage_tail", "n", 2.0, TAIL_FINGERS, TAIL_X + 0.3)
    rows = [TAIL_Y + index * ROW_PITCH for index in range(TAIL_ROWS)]
    inner = RING_X - TAP / 2
    for y in rows:
        place(top, tail, -TAIL_X, y)
        place(top, tail, TAIL_X, y, mirror=True)
        box("met2", -RING_X, y - 0.9, RING_X, y - 0.2)
        box("met2", -TAIL_X + txs[-3], y + tdrain[0], TAIL_X - txs[-3], y + tdrain[1])
        cuts(top, "via2", TAIL_TRACK[0], y + tdrain[0], TAIL_TRACK[1], y + tdrain[1])
        cuts(top, "via", -inner - 0.12, y - 0.9, -inner + 0.12, y - 0.2, enclosure=0.03)
        cuts(top, "via", inner - 0.12, y - 0.9, inner + 0.12, y - 0.2, enclosure=0.03)
    box("met1", -0.3, rows[0] - 2.2, 0.3, rows[-1] + 1.6)
    box("met2", -0.5, 0.0, 0.5, rows[0] - 1.6)
    cuts(top, "via", -0.3, rows[0] - 2.2, 0.3, rows[0] - 1.6, enclosure=0.085)
    tap_ring(top, "p", -RING_X, RING_Y[0], RING_X, RING_Y[1])

    # p-tap across under M1, whose centre is otherwise over 15 um from a tap (LU.2)
    tap(top, "p", -RING_X + TAP, M1_Y - 3.65, RING_X - TAP, M1_Y - 3.2)
    box("met1", -EDGE, VSS_Y[0], EDGE, VSS_Y[1])

    # ==== M1 pair and cascodes =================================================================
    pair, bus, band, pxs = pair_cell(layout)
    place(top, pair, 0.0, M1_Y)
    box("met3", TAIL_TRACK[0], rows[0], TAIL_TRACK[1], M1_Y + band["t"][1])
    cuts(top, "via2", TAIL_TRACK[0], M1_Y + band["t"][0], TAIL_TRACK[1], M1_Y + band["t"][1])
    plate = -(C1_AT[0] + 15.93 - 1.05)
    box("met2", -plate, M1_Y + bus["p"][0], pxs[0], M1_Y + bus["p"][1])
    box("met2", pxs[-1], M1_Y + bus["n"][0], plate, M1_Y + bus["n"][1])
    box("met2", D1_RISER[0] - 0.2, M1_Y + band["p"][0], pxs[0], M1_Y + band["p"][1])
    box("met2", pxs[-1], M1_Y + band["n"][0], -D1_RISER[0] + 0.2, M1_Y + band["n"][1])

    cascode, cband, creach = cascode_cell(layout)
    place(top, cascode, -CAS_X, CAS_Y)
    place(top, cascode, CAS_X, CAS_Y, mirror=True)
    box("met1", -CAS_X + creach - 0.4, CAS_Y - 3.35, CAS_X - creach + 0.4, CAS_Y - 3.05)
    box("met1", VCAS_TRACK[0], CAS_Y - 3.9, VCAS_TRACK[1], CAS_Y - 3.05)
    stack(top, VCAS_TRACK[0], CAS_Y - 3.9, VCAS_TRACK[1], CAS_Y - 3.35, "met1", "met3")

    # ==== bleed pfets in one n-well ============================================================
    bleed, bxs, bdrain, bsource = long_row(layout, "gm_stage_bleed", "p", 4.0, BLEED_FINGERS, BLEED_X + 0.3)
    brows = [BLEED_Y + index * BLEED_PITCH for index in range(BLEED_ROWS)]
    for y in brows:
        place(top, bleed, -BLEED_X, y)
        place(top, bleed, BLEED_X, y, mirror=True)
        box("met2", -RING_X, y + bsource[0], RING_X, y + bsource[1])
        cuts(top, "via", -inner - 0.12, y + bsource[0], -inner + 0.12, y + bsource[1], enclosure=0.03)
        cuts(top, "via", inner - 0.12, y + bsource[0], inner + 0.12, y + bsource[1], enclosure=0.03)
        stack(top, PB_TRACK[0], y - 2.6, PB_TRACK[1], y - 2.16, "met1", "met3")
    box("nwell", -RING_X - 0.3, WELL_Y[0], RING_X + 0.3, WELL_Y[1])
    tap_ring(top, "n", -RING_X, WELL_Y[0] + 0.2, RING_X, WELL_Y[1] - 0.2)
    box("met1", -RING_X, WELL_Y[1] - 0.2 - TAP, RING_X, VDD_Y[1])
    box("met1", -EDGE, VDD_Y[0], EDGE, VDD_Y[1])
    stack(top, -EDGE, VDD_Y[0], -RAIL_X[0], VDD_Y[1], "met1", "met3")
    stack(top, RAIL_X[0], VDD_Y[0], EDGE, VDD_Y[1], "met1", "met3")

    # ==== vertical met3: s_p/s_n up, bias lines from the bottom edge ===========================
    for sign in (-1, 1):
        x0, x1 = sorted((-sign * SP_TRACK[0], -sign * SP_TRACK[1]))
        rect(top, "met3", x0, CAS_Y + 0.3, x1, TOP)
        cuts(top, "via2", x0, CAS_Y + cband["s"][0], x1, CAS_Y + cband["s"][1])
        for y in brows:
            rect(top, "met2", min(x0, sign * (BLEED_X - bxs[-3])), y + bdrain[0],
                 max(x1, sign * (BLEED_X - bxs[-3])), y + bdrain[1])
            cuts(top, "via2", x0, y + bdrain[0], x1, y + bdrain[1])
    # v_cas runs on up beside s_p as far as pb runs beside s_n, so both see the same neighbour
    box("met3", VCAS_TRACK[0], 0.0, VCAS_TRACK[1], brows[-1] - 2.16)
    box("met3", VG1_TRACK[0], 0.0, VG1_TRACK[1], T2[1])
    box("met3", PB_TRACK[0], 0.0, PB_TRACK[1], brows[-1] - 2.16)
    box("met3", VB2_TRACK[0], 0.0, VB2_TRACK[1], T3[1])
    box("met2", track_ends[0], T2[0], -track_ends[0], T2[1])
    box("met2", track_ends[1], T3[0], -track_ends[1], T3[1])
    stack(top, VG1_TRACK[0], T2[0], VG1_TRACK[1], T2[1], "met2", "met3")
    stack(top, VB2_TRACK[0], T3[0], VB2_TRACK[1], T3[1], "met2", "met3")
    box("met3", WKB_TRACK[0], 0.0, WKB_TRACK[1], WKB_CROSS[1] + 0.1)

    # d1p/d1n straight down from M1's drain bands to the bottom edge, for the LO-leakage DAC
    for sign in (1, -1):
        x0, x1 = sorted((sign * D1_TRACK[0], sign * D1_TRACK[1]))
        box("met3", x0, 0.0, x1, M1_Y + band["p"][1])
        cuts(top, "via2", x0, M1_Y + band["p"][0], x1, M1_Y + band["p"][1])
    cuts(top, "via2", WKB_TRACK[0], WKB_CROSS[0], WKB_TRACK[1], WKB_CROSS[1], enclosure=0.05)
    rect(top, "boundary", -EDGE, 0.0, EDGE, TOP)

    # ==== probe labels =========================================================================
    for sign, suffix in ((-1, "p"), (1, "n")):
        text(top, "met2", f"g1{suffix}", sign * 12.0, M1_Y + bus[suffix][0] + 0.3)
        text(top, "met3", f"g2{suffix}", sign * marks["g2"].x, marks["g2"].y)
        text(top, "met4", f"x2{suffix}", sign * marks["x2"].x, marks["x2"].y)
        text(top, "met2", f"m2{suffix}", sign * marks["m2"].x, marks["m2"].y)
    text(top, "met3", "tail", 0.0, M1_Y - 3.0)

    # ==== ports ================================================================================
    ifp = marks["if"]
    pins = {
        "if_p":  ("met4", ifp),
        "if_n":  ("met4", db.DBox(-ifp.right, ifp.bottom, -ifp.left, ifp.top)),
        "s_p":   ("met3", db.DBox(SP_TRACK[0], TOP - 1.0, SP_TRACK[1], TOP)),
        "s_n":   ("met3", db.DBox(-SP_TRACK[1], TOP - 1.0, -SP_TRACK[0], TOP)),
        "d1p":   ("met3", db.DBox(D1_TRACK[0], 0.0, D1_TRACK[1], 1.0)),
        "d1n":   ("met3", db.DBox(-D1_TRACK[1], 0.0, -D1_TRACK[0], 1.0)),
        "v_g1":  ("met3", db.DBox(VG1_TRACK[0], 0.0, VG1_TRACK[1], 1.0)),
        "v_cas": ("met3", db.DBox(VCAS_TRACK[0], 0.0, VCAS_TRACK[1], 1.0)),
        "pb":    ("met3", db.DBox(PB_TRACK[0], 0.0, PB_TRACK[1], 1.0)),
        "v_b2":  ("met3", db.DBox(VB2_TRACK[0], 0.0, VB2_TRACK[1], 1.0)),
        "wkb":   ("met3", db.DBox(WKB_TRACK[0], 0.0, WKB_TRACK[1], 1.0)),
        "nb":    ("met2", db.DBox(-0.5, 0.0, 0.5, 1.0)),
        "vdd":   ("met1", db.DBox(-EDGE, VDD_Y[0], EDGE, VDD_Y[1])),
        "vss":   ("met1", db.DBox(-EDGE, VSS_Y[0], EDGE, VSS_Y[1])),
    }
    pins = {name: (metal, pin.to_itype(layout.dbu)) for name, (metal, pin) in pins.items()}
    return top, pins


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    write(*draw(layout))


if __name__ == "__main__":
    main()
