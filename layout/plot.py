# ----------------------------------------------------------------------------------------------
# plot.py: core layout drawn to doc/layout.png
# ----------------------------------------------------------------------------------------------
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "fatmix_core.gds"
PNG = ROOT / "doc" / "layout.png"
WIDTH, HEIGHT = 900, 950
BAR = 20.0     # um

# ---- layers: (GDS layer, datatype), colour, KLayout stipple (0 solid, 1 hollow) ----
STYLE = [
    ((64, 18), 0x909090, 1),   # dnwell, outline only
    ((64, 20), 0xa0a000, 1),   # nwell
    ((65, 20), 0x00a000, 0),   # diff, solid
    ((65, 44), 0x806000, 0),   # tap
    ((66, 20), 0xd00000, 0),   # poly
    ((86, 20), 0xff8000, 1),   # rpm
    ((67, 20), 0x9090ff, 1),   # li
    ((68, 20), 0x2040ff, 9),   # met1, hatched
    ((69, 20), 0xe040e0, 5),   # met2
    ((70, 20), 0x00c0c0, 9),   # met3
    ((89, 44), 0x604000, 1),   # capm
    ((71, 20), 0xc0c000, 5),   # met4
]


def main():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("ruler-color", "#000000")
    index = view.load_layout(str(GDS), False)
    view.max_hier()

    # only the drawn layers, lowest first
    view.clear_layers()
    for (number, datatype), colour, stipple in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    # scale bar under the bottom left corner
    box = view.cellview(index).cell.dbbox()
    view.zoom_box(box.enlarged(6.0, 6.0))
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, box.bottom - 3.0)
    ruler.p2 = db.DPoint(box.left + BAR, box.bottom - 3.0)
    ruler.fmt = f"{BAR:g} um"
    ruler.style = lay.Annotation.StyleRuler
    view.insert_annotation(ruler)

    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), WIDTH, HEIGHT)
    print(f"{PNG}: {PNG.stat().st_size / 1000:.0f} kB")


if __name__ == "__main__":
    main()
