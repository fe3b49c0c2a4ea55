# ----------------------------------------------------------------------------------------------
# core.py: mixer core, the three blocks stacked and wired
# ----------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import follower  # noqa: E402
import gm_stage  # noqa: E402
import quad  # noqa: E402
from devices import LABELS, cuts, label, rect, stack, write  # noqa: E402

# ---- floorplan (um, origin at the bottom edge on the axis) ----
GAP       = 0.3               # wide met1 space, gm stage's vdd strap to the quad's vss strap
QUAD_Y    = 72.2 + GAP + 8.0  # quad origin; its frame starts 8 um below
FOLLOW_Y  = QUAD_Y + 15.3     # follower abuts the quad, vdd straps merge in met2
TOP       = FOLLOW_Y + 31.5
EDGE      = 59.3
RAIL_X    = (57.8, EDGE)      # vdd in met3 (the gm stage's own), vss in met4 over it
LINK      = 2.3               # met2 to met3 vdd link beside the follower
BUS_X     = (53.0, 56.5)      # vss in met2 beside the quad and follower
FOOT_X    = (55.9, 57.4)      # vss stack onto the gm stage's bottom strap
RISE      = 2.0               # vss bus to rail stack above the quad's strap, clear of the gm caps
JOG_Y     = FOLLOW_Y + 0.1    # op/on jog over the vdd strap, clear of the quad's cap plates
JOG_WIDTH = 0.4
NB_WIDTH  = 0.4


# ---- drawing helpers -------------------------------------------------------------------------
def both(cell, name, x0, y0, x1, y1):
    """A shape and its mirror about the axis."""
    rect(cell, name, x0, y0, x1, y1)
    rect(cell, name, -x0, y0, -x1, y1)


def text(cell, metal, name, x, y):
    cell.shapes(cell.layout().layer(*LABELS[metal])).insert(db.DText(name, db.DTrans(x, y)))


def place(parent, child, pins, y):
    """Place a block on the axis at height y; return its pins in core coordinates (um)."""
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0.0, y)))
    dbu = parent.layout().dbu
    return {name: (metal, box.to_dtype(dbu).moved(db.DVector(0.0, y))) for name, (metal, box) in pins.items()}


# ----------------------------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------------------------
def draw(layout):
    core = layout.create_cell("fatmix_core")
    gm = place(core, *gm_stage.draw(layout), 0.0)
    sw = place(core, *quad.draw(layout), QUAD_Y)
    fol = place(core, *follower.draw(layout), FOLLOW_Y)

    # ==== s_p/s_n: straight up across the gap ==================================================
    for name in ("s_p", "s_n"):
        lower, upper = gm[name][1], sw[name][1]
        rect(core, "met3", lower.left, lower.top, lower.right, upper.bottom)
        text(core, "met3", name, lower.center().x, lower.top)

    # ==== op/on: thin jog over the quad's top edge into the follower's landing ================
    # The jog runs over the vdd strap, 5 um above the LO cap plates: 2 um above them it still
    # coupled 0.12 fF more of g_p than of g_n into op, which the balun passes as LO leakage.
    track, landing = sw["op"][1], fol["op"][1]
    leg = (landing.center().x - JOG_WIDTH / 2, landing.center().x + JOG_WIDTH / 2)
    both(core, "met3", track.left, track.top, track.right, JOG_Y + JOG_WIDTH)
    both(core, "met3", track.right, JOG_Y, leg[0], JOG_Y + JOG_WIDTH)
    both(core, "met3", leg[0], JOG_Y, leg[1], landing.bottom + 0.5)
    text(core, "met3", "op", (track.left + leg[1]) / 2, JOG_Y + JOG_WIDTH / 2)
    text(core, "met3", "on", -(track.left + leg[1]) / 2, JOG_Y + JOG_WIDTH / 2)

    # ==== quad's v_lo onto the gm stage's vdd strap ============================================
    v_lo, strap = sw["v_lo"][1], gm["vdd"][1]
    rect(core, "met2", v_lo.left, strap.bottom, v_lo.right, v_lo.bottom)
    cuts(core, "via", v_lo.left, strap.bottom, v_lo.right, strap.top)

    # ==== nb: down the axis in met4, follower's spine to the gm stage's bottom stub ============
    spine, stub = fol["nb"][1], gm["nb"][1]
    spine_bottom = FOLLOW_Y + follower.ROW_Y + 1.0
    rect(core, "met3", stub.left, stub.bottom + 0.3, stub.right, stub.bottom + 1.9)
    stack(core, stub.left, stub.bottom + 0.3, stub.right, stub.bottom + 1.9, "met2", "met4")
    stack(core, spine.left, spine_bottom, spine.right, spine_bottom + 1.0, "met3", "met4")
    rect(core, "met4", -NB_WIDTH / 2, stub.bottom + 0.3, NB_WIDTH / 2, spine_bottom + 1.0)

    # ==== vdd: the gm stage's met3 side rails up the core, joined at the quad/follower straps ==
    both(core, "met3", RAIL_X[0], gm["vdd"][1].top, RAIL_X[1], TOP)
    band = (sw["vdd"][1].bottom, fol["vdd"][1].top)
    for sign in (-1, 1):
        x = sign * fol["vdd"][1].right
        stack(core, x, band[0], x + sign * LINK, band[1], "met2", "met3")
        rect(core, "met3", x, band[0], sign * EDGE, band[1])

    # ==== vss: met4 over the vdd rails beside the gm stage, met2 bus beside quad and follower ==
    gm_vss, sw_vss, fol_vss = gm["vss"][1], sw["vss"][1], fol["vss"][1]
    rail_top = sw_vss.top + RISE
    both(core, "met4", RAIL_X[0], 0.0, RAIL_X[1], rail_top)
    both(core, "met4", FOOT_X[0], gm_vss.bottom, RAIL_X[0], gm_vss.top)
    for sign in (-1, 1):
        stack(core, sign * FOOT_X[0], gm_vss.bottom, sign * FOOT_X[1], gm_vss.top, "met1", "met4")
        stack(core, sign * BUS_X[0], sw_vss.bottom, sign * BUS_X[1], sw_vss.top, "met1", "met2")
        stack(core, sign * BUS_X[0], rail_top - 1.0, sign * BUS_X[1], rail_top, "met2", "met4")
    both(core, "met4", BUS_X[0], rail_top - 1.0, RAIL_X[0], rail_top)
    both(core, "met1", sw_vss.right, sw_vss.bottom, BUS_X[1], sw_vss.top)
    both(core, "met2", BUS_X[0], sw_vss.bottom, BUS_X[1], TOP)
    both(core, "met2", fol_vss.right, fol_vss.bottom, BUS_X[1], fol_vss.top)

    # ==== lo_p/lo_n out to the side edges in met4 ==============================================
    lo = sw["lo_p"][1]
    both(core, "met4", -EDGE, lo.bottom, lo.left, lo.top)
    rect(core, "boundary", -EDGE, 0.0, EDGE, TOP)

    # ==== ports ================================================================================
    pins = {name: gm[name] for name in ("if_p", "if_n", "d1p", "d1n", "v_g1", "v_b2", "v_cas", "nb", "pb", "wkb")}
    pins.update({name: fol[name] for name in ("rf_p", "rf_n")})
    pins["lo_p"] = ("met4", db.DBox(-EDGE, lo.bottom, -EDGE + 1.0, lo.top))
    pins["lo_n"] = ("met4", db.DBox(EDGE - 1.0, lo.bottom, EDGE, lo.top))
    pins["vdd"] = ("met3", db.DBox(-RAIL_X[1], 0.0, -RAIL_X[0], TOP))
    pins["vss"] = ("met4", db.DBox(-RAIL_X[1], 0.0, -RAIL_X[0], rail_top))
    pins = {name: (metal, box.to_itype(layout.dbu)) for name, (metal, box) in pins.items()}

    # second access to each supply: right-hand rails, vss strap along the top edge
    for name, metal, box in (
        ("vdd", "met3", db.DBox(RAIL_X[0], 0.0, RAIL_X[1], TOP)),
        ("vss", "met4", db.DBox(RAIL_X[0], 0.0, RAIL_X[1], rail_top)),
        ("vss", "met2", db.DBox(-BUS_X[1], fol_vss.bottom, BUS_X[1], TOP)),
    ):
        label(layout, core, metal, name, box.to_itype(layout.dbu))
    return core, pins


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    write(*draw(layout))


if __name__ == "__main__":
    main()
