import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["ota", "chopper"]
LAYERS = [("31/0", 0xe4e4f4, 0), ("1/0", 0x9fd09f, 0), ("5/0", 0xd03030, 0), ("8/0", 0x3060d0, 0),
          ("10/0", 0xd0a020, 0), ("30/0", 0xa040c0, 0)]   # source, colour, dither pattern


def core():
    layout = db.Layout()
    top = layout.create_cell("core")
    x = 0
    for name in CELLS:
        source = db.Layout()
        source.read(str(ROOT / "build" / "gds" / f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 10
    return layout


def render(png, width=1000):
    view = lay.LayoutView()
    view.show_layout(core(), False)
    view.max_hier()
    view.clear_layers()
    for source, colour, pattern in LAYERS:
        properties = lay.LayerProperties()
        properties.source = source
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.box()
    view.save_image(str(png), width, int(width * box.height() / box.width()))


if __name__ == "__main__":
    render(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc" / "core.png")
