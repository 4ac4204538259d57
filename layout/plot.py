# th_quad layout as a PNG: klayout -zz -r layout/plot.py, from the project root, with KLAYOUT_PATH set to the kit's libs.tech/klayout

import os
import pathlib
import sys

import klayout.lay as lay

GDS = pathlib.Path(os.environ.get("PLOT_GDS", "build/layout/th_quad.gds"))
PNG = pathlib.Path(os.environ.get("PLOT_PNG", "doc/plots/th_quad_layout.png"))
CELL = os.environ.get("PLOT_CELL", "th_quad")
WIDTH = 1400

# wells, devices, the four routing metals and the MIM top plates
SHOWN = [(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]


def stop(message):
    print(f"plot: {message}", file=sys.stderr)
    sys.exit(1)


properties = [pathlib.Path(folder) / "tech" / "sg13g2.lyp" for folder in os.environ.get("KLAYOUT_PATH", "").split(":")]
properties = [path for path in properties if path.is_file()]
if not properties:
    stop("no sg13g2.lyp under KLAYOUT_PATH; set it to the kit's libs.tech/klayout")
if not GDS.is_file():
    stop(f"no {GDS}; run make layout first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(GDS), False)
view.load_layer_props(str(properties[0]))
layout = view.cellview(0).layout()
if not layout.has_cell(CELL):
    stop(f"{GDS} has no cell {CELL}")
view.select_cell(layout.cell(CELL).cell_index(), 0)
view.max_hier()
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    node.dither_pattern = 1 if (node.source_layer, node.source_datatype) in SHOWN[:3] else node.dither_pattern
    node.transparent = True

box = layout.cell(CELL).dbbox()
view.zoom_box(box.enlarged(box.width() * 0.01, box.width() * 0.01))
height = round(WIDTH * box.height() / box.width() * 1.02) + 10
PNG.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(PNG), WIDTH, height)
print(f"wrote {PNG}, {PNG.stat().st_size // 1024} kB, {box.width():.1f} x {box.height():.1f} um")
