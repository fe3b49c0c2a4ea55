# ----------------------------------------------------------------------------------------------
# follower.py: deep n-well output followers and their mirror sinks
# ----------------------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import LAYERS, device, write  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
GRID = 0.005

# ---- cut sizes and spacings (um) ----
CUTS = {
    "licon": (0.17, 0.17),
    "mcon":  (0.17, 0.19),
    "via":   (0.15, 0.17),
    "via2":  (0.20, 0.20),
}

# ---- follower: W = 76 in 12 fingers, body on source inside its own deep n-well ----
FOLLOWER = dict(w=6.34, l=0.15, nf=12, guard=0)
HOLE     = (-3.9, -4.05, 3.9, 4.75)  # n-well hole (isolated p-well), device centred
RING     = 1.5                       # n-well ring width, 0.45 of it outside the deep n-well
DNW_GROW = 1.05

# ---- sink rows: 30 mirror units and a dummy at each end, 5 rows a side ----
SINK      = dict(w=2, l=0.5, nf=32, guard=0, viagate=0)
ROWS      = 5
ROW_PITCH = 3.2

# ---- floorplan (um, block origin on the bottom edge at x = 0) ----
SIDE_X     = 13.385  # centre of each side's sink rows and follower
FOLLOWER_Y = 6.46
VDD_STRAP  = (0.0, 2.0)
RING_Y     = (0.2, 13.1)  # bottom of the p-tap ring, and of its side between followers and sinks
ROW_Y      = 15.4    # centre of the first sink row
TAP        = 0.41
HALF_WIDTH = 27.2


def rect(cell, name, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*LAYERS[name])).insert(db.DBox(x0, y0, x1, y1))


def snap_up(value):
    return math.ceil(value / GRID - 1e-6) * GRID


def cuts(cell, name, x0, y0, x1, y1):
    """A centred array of cuts inside the box (the box already allows for enclosure)."""
    size, space = CUTS[name]
    pitch = size + space
    origin = []
    for low, high in ((x0, x1), (y0, y1)):
        count = int((high - low + space) / pitch + 1e-6)
        start = snap_up((low + high - (count * pitch - space)) / 2)
        if start + count * pitch - space > high + 1e-6:
            count -= 1
            start = snap_up((low + high - (count * pitch - space)) / 2)
        if count < 1:
            raise ValueError(f"no room for {name} in {x0, y0, x1, y1}")
        origin.append((start, count))
    (xs, nx), (ys, ny) = origin
    for i in range(nx):
        for j in range(ny):
            x, y = xs + i * pitch, ys + j * pitch
            rect(cell, name, x, y, x + size, y + size)


def tap(cell, kind, x0, y0, x1, y1, keep=0.0):
    """A tap strip with li and met1 over it; `keep` holds cuts back from the strip's ends."""
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    rect(cell, "li", x0, y0, x1, y1)
    rect(cell, "met1", x0, y0, x1, y1)
    if x1 - x0 > y1 - y0:
        box = (x0 + 0.12 + keep, y0 + 0.12, x1 - 0.12 - keep, y1 - 0.12)
    else:
        box = (x0 + 0.12, y0 + 0.12 + keep, x1 - 0.12, y1 - 0.12 - keep)
    cuts(cell, "licon", *box)
    cuts(cell, "mcon", *box)


def tap_ring(cell, kind, x0, y0, x1, y1, width=TAP):
    """A closed tap ring whose outer edge is the box."""
    tap(cell, kind, x0, y0, x1, y0 + width)
    tap(cell, kind, x0, y1 - width, x1, y1)
    tap(cell, kind, x0, y0, x0 + width, y1, keep=width + 0.2)
    tap(cell, kind, x1 - width, y0, x1, y1, keep=width + 0.2)


def strips(fet, height):
    """Centres of the generator's source and drain strips, left to right."""
    li = fet.layout().layer(*LAYERS["li"])
    boxes = [shape.dbox for shape in fet.shapes(li).each() if shape.dbox.height() > height / 2]
    return sorted(box.center().x for box in boxes)


def gates(fet, height):
    poly = fet.layout().layer(*LAYERS["poly"])
    boxes = [shape.dbox for shape in fet.shapes(poly).each() if shape.dbox.height() > height]
    return sorted(box.center().x for box in boxes)


# ----------------------------------------------------------------------------------------------
# Follower in its deep n-well (drain below, source above, gate from the lower left)
# ----------------------------------------------------------------------------------------------
def follower_cell(layout):
    cell = layout.create_cell("follower_fet")
    fet = device(layout, NFET, **FOLLOWER)
    cell.insert(db.CellInstArray(fet.cell_index(), db.Trans()))
    half = FOLLOWER["w"] / 2
    centres = strips(fet, FOLLOWER["w"])

    # source and drain strips
    for index, x in enumerate(centres):
        rect(cell, "met1", x - 0.13, -half, x + 0.13, half)
        if index % 2 == 0:
            cuts(cell, "via", x - 0.075, 0.35, x + 0.075, half - 0.15)
        else:
            cuts(cell, "via", x - 0.075, -half + 0.15, x + 0.075, -0.35)
    source_x = (centres[0] - 0.2, centres[-1] + 0.2)
    drain_x = (centres[1] - 0.2, centres[-2] + 0.2)
    rect(cell, "met2", source_x[0], 0.25, source_x[1], 4.6)
    rect(cell, "met2", drain_x[0], VDD_STRAP[0] - FOLLOWER_Y, drain_x[1], -0.25)

    # gate ring and the op landing
    rect(cell, "met1", -3.6, half + 0.16, 3.6, 3.6)
    rect(cell, "met1", -3.6, -3.6, 3.6, -half - 0.16)
    rect(cell, "met1", -3.6, -3.6, -3.2, 3.6)
    rect(cell, "met1", 3.2, -3.6, 3.6, 3.6)
    rect(cell, "met1", -4.2, -4.0, -3.2, -3.33)
    rect(cell, "met2", -4.2, -4.0, -3.2, -3.33)
    cuts(cell, "via", -4.115, -3.915, -3.285, -3.415)
    cuts(cell, "via2", -4.115, -3.915, -3.285, -3.415)
    rect(cell, "met3", -4.2, VDD_STRAP[0] - FOLLOWER_Y, -3.2, -3.33)

    # body tap on the source
    tap(cell, "p", -3.3, 3.95, 3.3, 3.95 + TAP)
    cuts(cell, "via", source_x[0] + 0.085, 4.07, source_x[1] - 0.085, 4.24)

    # source to the output strap
    cuts(cell, "via2", -1.4, 0.6, 1.4, 4.45)

    # deep n-well, n-well ring and its n-tap on vdd
    x0, y0, x1, y1 = HOLE
    rect(cell, "dnwell", x0 - DNW_GROW, y0 - DNW_GROW, x1 + DNW_GROW, y1 + DNW_GROW)
    rect(cell, "nwell", x0 - RING, y0 - RING, x1 + RING, y0)
    rect(cell, "nwell", x0 - RING, y1, x1 + RING, y1 + RING)
    rect(cell, "nwell", x0 - RING, y0, x0, y1)
    rect(cell, "nwell", x1, y0, x1 + RING, y1)
    outer = (RING - TAP) / 2 + TAP
    tap_ring(cell, "n", x0 - outer, y0 - outer, x1 + outer, y1 + outer)
    ring_bottom = y0 - outer
    cuts(cell, "via", drain_x[0] + 0.085, ring_bottom + 0.12, drain_x[1] - 0.085, ring_bottom + TAP - 0.12)
    return cell


# ----------------------------------------------------------------------------------------------
# Sink row: 30 fingers on one drain bus, a shorted dummy at each end (p side; n side mirrored)
# ----------------------------------------------------------------------------------------------
def sink_row_cell(layout):
    cell = layout.create_cell("follower_sink_row")
    fet = device(layout, NFET, **SINK)
    cell.insert(db.CellInstArray(fet.cell_index(), db.Trans()))
    half = SINK["w"] / 2
    centres = strips(fet, SINK["w"])
    fingers = gates(fet, SINK["w"])

    # drains (even inner strips) up, sources and dummy ends down
    last = len(centres) - 1
    for index, x in enumerate(centres):
        rect(cell, "met1", x - 0.13, -half, x + 0.13, half)
        if index % 2 == 0 and 0 < index < last:
            cuts(cell, "via", x - 0.075, 0.285, x + 0.075, half - 0.085)
        else:
            cuts(cell, "via", x - 0.075, -half + 0.085, x + 0.075, -0.285)
    rect(cell, "met2", centres[2] - 0.2, 0.2, centres[-3] + 0.2, 1.1)

    # gate bars on the working fingers, out to the centre spine
    for sign in (1, -1):
        for x in fingers[1:-1]:
            cuts(cell, "mcon", x - 0.085, sign * 1.275 - 0.085, x + 0.085, sign * 1.275 + 0.085)
        low, high = sorted((sign * 1.16, sign * 1.6))
        rect(cell, "met1", fingers[1] - 0.25, low, SIDE_X + 0.3, high)

    # dummy gates onto their outer strips, in li
    rect(cell, "li", centres[0] - 0.085, half, fingers[0], 1.36)
    rect(cell, "li", fingers[-1], half, centres[-1] + 0.085, 1.36)
    return cell


# ----------------------------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------------------------
def draw(layout):
    cell = layout.create_cell("follower")
    follower = follower_cell(layout)
    row = sink_row_cell(layout)
    mirror = db.DTrans.M90
    top = ROW_Y + (ROWS - 1) * ROW_PITCH + 1.6 + 0.3 + TAP + 0.99

    # followers, p side at x < 0
    cell.insert(db.DCellInstArray(follower.cell_index(), db.DTrans(-SIDE_X, FOLLOWER_Y)))
    cell.insert(db.DCellInstArray(follower.cell_index(), db.DTrans(mirror, SIDE_X, FOLLOWER_Y)))
    rect(cell, "met2", -HALF_WIDTH, VDD_STRAP[0], HALF_WIDTH, VDD_STRAP[1])

    # sink rows; one p-tap ring round the followers and another round the sinks
    rows = [ROW_Y + index * ROW_PITCH for index in range(ROWS)]
    for y in rows:
        cell.insert(db.DCellInstArray(row.cell_index(), db.DTrans(-SIDE_X, y)))
        cell.insert(db.DCellInstArray(row.cell_index(), db.DTrans(mirror, SIDE_X, y)))
    ring_x = HALF_WIDTH - 0.19
    ring_top = rows[-1] + 1.6 + 0.3 + TAP
    tap_ring(cell, "p", -ring_x, RING_Y[0], ring_x, RING_Y[1] + TAP)
    tap_ring(cell, "p", -ring_x, RING_Y[1], ring_x, ring_top)

    # vss: row source buses to the ring sides, ring top to the strap
    for y in rows:
        rect(cell, "met2", -ring_x, y - 1.1, ring_x, y - 0.2)
    for side in (-1, 1):
        rect(cell, "met2", side * (HALF_WIDTH - 1.3), RING_Y[1], side * HALF_WIDTH, top)
        edge = side * (ring_x - TAP / 2)
        cuts(cell, "via", edge - 0.12, RING_Y[1] + 0.085, edge + 0.12, ring_top - 0.085)
    rect(cell, "met2", -HALF_WIDTH, ring_top - TAP - 0.1, HALF_WIDTH, top)
    cuts(cell, "via", -ring_x + 0.8, ring_top - TAP + 0.085, ring_x - 0.8, ring_top - 0.085)

    # nb: centre spine joins every gate bar, up to the top edge
    rect(cell, "met1", -0.3, rows[0] - 1.6, 0.3, rows[-1] + 1.6)
    for y in rows[:-1]:
        rect(cell, "met2", -0.3, y + 1.3, 0.3, y + 1.9)
        cuts(cell, "via", -0.215, y + 1.385, 0.215, y + 1.815)
        cuts(cell, "via2", -0.215, y + 1.385, 0.215, y + 1.815)
    rect(cell, "met3", -0.5, rows[0] + 1.0, 0.5, top)

    # outputs: follower source up through the sink drain buses
    for side in (-1, 1):
        x = side * SIDE_X
        rect(cell, "met3", x - 1.5, FOLLOWER_Y + 0.5, x + 1.5, top)
        for y in rows:
            cuts(cell, "via2", x - 1.4, y + 0.285, x + 1.4, y + 1.015)

    # ports
    pins = {
        "op":   ("met3", db.DBox(-SIDE_X - 4.2, 0, -SIDE_X - 3.2, 1.0)),
        "on":   ("met3", db.DBox(SIDE_X + 3.2, 0, SIDE_X + 4.2, 1.0)),
        "rf_p": ("met3", db.DBox(-SIDE_X - 1.5, top - 1.0, -SIDE_X + 1.5, top)),
        "rf_n": ("met3", db.DBox(SIDE_X - 1.5, top - 1.0, SIDE_X + 1.5, top)),
        "nb":   ("met3", db.DBox(-0.5, top - 1.0, 0.5, top)),
        "vdd":  ("met2", db.DBox(-HALF_WIDTH, VDD_STRAP[0], HALF_WIDTH, VDD_STRAP[1])),
        "vss":  ("met2", db.DBox(-HALF_WIDTH, ring_top - TAP - 0.1, HALF_WIDTH, top)),
    }
    pins = {name: (metal, box.to_itype(layout.dbu)) for name, (metal, box) in pins.items()}
    return cell, pins


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    write(*draw(layout))


if __name__ == "__main__":
    main()
