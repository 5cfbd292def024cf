import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = {"1/0": "#3f9f3f", "5/0": "#d03030", "31/0": "#c8c8ff", "8/0": "#3060d0", "10/0": "#d0a020", "30/0": "#a040c0"}


def render(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    for source, color in LAYERS.items():
        properties = lay.LayerProperties()
        properties.source = source
        properties.fill_color = properties.frame_color = int(color[1:], 16)
        properties.dither_pattern = 2 if source != "31/0" else 0
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    box = view.box()
    view.save_image(str(png), width, int(width * box.height() / box.width()))


if __name__ == "__main__":
    render(Path(sys.argv[1]), Path(sys.argv[2]))
