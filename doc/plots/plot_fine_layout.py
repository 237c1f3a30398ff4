"""Draws fine_layout.png from the built layout. Run with KLayout's Python ($PYTHON_EXE)."""
import argparse
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
LAYOUT = ROOT / "build" / "layout" / "dsk_fine.gds"
OUTPUT = ROOT / "doc" / "plots" / "fine_layout.png"

# GDS layer, colour, fill pattern (0 solid, 1 none, 5 hatched)
LAYERS = {
    (31, 0): (0xfff2a8, 5),  # NWell
    (1, 0): (0x2aa02b, 5),   # Activ
    (5, 0): (0xd62728, 5),   # GatPoly
    (6, 0): (0x000000, 0),   # Cont
    (8, 0): (0x1f77b4, 5),   # Metal1
    (19, 0): (0xe377c2, 0),  # Via1
    (10, 0): (0xff9f1c, 5),  # Metal2
    (29, 0): (0x7f7f7f, 0),  # Via2
    (30, 0): (0x9467bd, 5),  # Metal3
    (49, 0): (0x404040, 0),  # Via3
    (50, 0): (0x17becf, 5),  # Metal4
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--layout", type=Path, default=LAYOUT)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--window", type=float, nargs=4, default=(-0.5, -0.5, 33.0, 8.0),
                        metavar=("X1", "Y1", "X2", "Y2"), help="area drawn, in um")
    parser.add_argument("--width", type=int, default=1400, help="image width in pixels")
    arguments = parser.parse_args(argv)
    if not arguments.layout.is_file():
        raise SystemExit(f"{arguments.layout} is missing, run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(arguments.layout), True)
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        style = LAYERS.get((properties.source_layer, properties.source_datatype))
        properties.visible = style is not None
        if style:
            properties.fill_color = properties.frame_color = style[0]
            properties.dither_pattern = style[1]
        view.set_layer_properties(layer, properties)
        layer.next()

    x1, y1, x2, y2 = arguments.window
    view.zoom_box(db.DBox(x1, y1, x2, y2))
    height = int(arguments.width * (y2 - y1) / (x2 - x1))
    view.save_image(str(arguments.output), arguments.width, height)


if __name__ == "__main__":
    main()
