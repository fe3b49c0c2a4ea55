# ----------------------------------------------------------------------------------------------
# devices.py: kit device cells from Magic's generators, for klayout.db
# ----------------------------------------------------------------------------------------------
import hashlib
import math
import os
import subprocess
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "layout" / "devices"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

# ---- layers (GDS layer, datatype) ----
LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "pwell": (64, 44),
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44), "rpm": (86, 20), "urpm": (79, 20),
    "poly_res": (66, 13), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44), "boundary": (235, 4),
}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
GRID = 0.005

# ---- cuts: size, space, metal enclosure ----
CUTS = {
    "licon": (0.17, 0.17, 0.12),
    "mcon":  (0.17, 0.19, 0.06),
    "via":   (0.15, 0.17, 0.085),
    "via2":  (0.20, 0.20, 0.085),
    "via3":  (0.20, 0.20, 0.09),
}
STACK = [("li", "mcon"), ("met1", "via"), ("met2", "via2"), ("met3", "via3"), ("met4", None)]


# ---- drawing in um ----------------------------------------------------------------------------
def snap(value):
    return round(value / GRID) * GRID


def rect(cell, name, x0, y0, x1, y1):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.shapes(cell.layout().layer(*LAYERS[name])).insert(box)


def cuts(cell, name, x0, y0, x1, y1, enclosure=None):
    """A centred array of cuts in the box, less the metal enclosure."""
    size, space, margin = CUTS[name]
    margin = margin if enclosure is None else enclosure
    pitch = size + space
    starts = []
    for low, high in ((x0 + margin, x1 - margin), (y0 + margin, y1 - margin)):
        count = int((high - low + space) / pitch + 1e-6)
        if count < 1:
            raise ValueError(f"no room for {name} in {x0, y0, x1, y1}")
        start = math.floor(((low + high) / 2 - (count * pitch - space) / 2) / GRID + 0.5) * GRID
        starts.append((start, count))
    (xs, nx), (ys, ny) = starts
    for i in range(nx):
        for j in range(ny):
            rect(cell, name, xs + i * pitch, ys + j * pitch, xs + i * pitch + size, ys + j * pitch + size)


def stack(cell, x0, y0, x1, y1, bottom, top):
    """Metal on every level from bottom to top over the box, joined by cut arrays."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    names = [metal for metal, _ in STACK]
    levels = STACK[names.index(bottom):names.index(top) + 1]
    for index, (metal, cut) in enumerate(levels):
        rect(cell, metal, x0, y0, x1, y1)
        if index < len(levels) - 1:
            cuts(cell, cut, x0, y0, x1, y1)


def _magic_cell(device, params):
    """Write the generator's cell for these parameters once; return its GDS path and cell name."""
    text = " ".join(f"{key} {value}" for key, value in sorted(params.items()))
    digest = hashlib.sha1(f"{device} {text}".encode()).hexdigest()[:10]
    name = f"{device.replace('sky130_fd_pr__', '')}_{digest}"
    gds = CACHE / f"{name}.gds"
    if gds.exists():
        return gds, name
    CACHE.mkdir(parents=True, exist_ok=True)
    script = CACHE / f"{name}.tcl"
    script.write_text(
        f"load {name} -silent\n"
        "box 0 0 0 0\n"
        f"sky130::{device}_draw [dict merge [sky130::{device}_defaults] {{{text}}}]\n"
        f"gds write {gds}\n"
        "quit -noprompt\n")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                          cwd=CACHE, capture_output=True, text=True, timeout=300)
    if done.returncode != 0 or not gds.exists():
        raise RuntimeError(f"Magic could not draw {device} {text}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return gds, name


def device(layout, device, **params):
    """The generator's cell for `device` (for example sky130_fd_pr__nfet_01v8) read into `layout`.

    Parameters are the generator's own (w, l, nf, guard, ...). The cell is centred on its device
    and carries only the device's own shapes: every wire is drawn by the calling script."""
    gds, name = _magic_cell(device, params)
    found = layout.cell(name)
    if found is not None:
        return found
    source = db.Layout()
    source.read(str(gds))
    top = source.cell(name) or source.top_cell()
    target = layout.create_cell(name)
    target.copy_tree(top)
    return target


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def label(layout, cell, metal, text, box):
    """A port: the pin shape and its text on the same metal."""
    cell.shapes(layout.layer(*LAYERS[metal])).insert(box)
    cell.shapes(layout.layer(*PINS[metal])).insert(box)
    cell.shapes(layout.layer(*LABELS[metal])).insert(db.Text(text, db.Trans(box.center())))


def write(cell, pins):
    """Label the ports and write build/layout/CELL.gds with the cell on top."""
    layout = cell.layout()
    for name, (metal, box) in pins.items():
        label(layout, cell, metal, name, box)
    out = ROOT / "build" / "layout" / f"{cell.name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    cell.write(str(out))
    size = cell.dbbox()
    print(f"{out}: {size.width():.2f} x {size.height():.2f} um, {size.width() * size.height():.0f} um2")
