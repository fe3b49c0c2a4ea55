# ----------------------------------------------------------------------------------------------
# devices.py: kit device cells from Magic's generators, for klayout.db
# ----------------------------------------------------------------------------------------------
import hashlib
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
