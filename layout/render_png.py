import os
from pathlib import Path

import pya

root = Path.cwd()
layers = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
height = 1000


def render(cell):
    gds = root / "build" / "layout" / f"{cell}.gds"
    png = root / "build" / "layout" / f"{cell}.png"
    if not gds.is_file():
        raise SystemExit(f"{gds}: no GDS, run make layout first")

    view = pya.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()

    box = view.cellview(0).layout().top_cell().dbbox()
    width = round(height * box.width() / box.height()) + 40
    view.save_image(str(png), width, height)
    print(f"wrote {png} ({width} x {height})")


for cell in cells.split():
    render(cell)
