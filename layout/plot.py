"""Plot of the drawn core from its GDS files."""

# klayout -zz -rd gds=build/gds -rd out=doc/core_layout.png -r layout/plot.py

import os

import pya

CELLS = ["vco_pair", "cap_bank", "msspd", "gm"]
GAP_UM = 20.0
WIDTH_PX = 1600
HEIGHT_PX = 700

folder = globals().get("gds", "build/gds")
CELLS = globals().get("cells", " ".join(CELLS)).split()
target = globals().get("out", "doc/core_layout.png")
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# place the four cells in a row, each under a text with its name
core = pya.Layout()
core.dbu = 0.001
top = core.create_cell("frolock_core")
names = core.layer(pya.LayerInfo(83, 44))
x = 0.0
for name in CELLS:
    path = os.path.join(folder, f"{name}.gds")
    if not os.path.exists(path):
        raise RuntimeError(f"no GDS for {name} at {path}")
    part = pya.Layout()
    part.read(path)
    source = part.cell(name)
    if source is None:
        raise RuntimeError(f"{path} has no cell {name}")
    cell = core.create_cell(name)
    cell.copy_tree(source)
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    top.shapes(names).insert(pya.DText(name, pya.DTrans(x, box.height() + 3.0)))
    print(f"{name}: {box.width():.1f} x {box.height():.1f} um")
    x += box.width() + GAP_UM

# draw it with the kit's layer colours
view = pya.LayoutView()
index = view.create_layout(True)
view.cellview(index).layout().assign(core)
view.select_cell(view.cellview(index).layout().cell("frolock_core").cell_index(), index)
view.load_layer_props(properties)

# show the kit's text layer, which its layer file hides, for the cell names
names_layer = pya.LayerPropertiesNode()
names_layer.source = "83/44@1"
names_layer.frame_color = 0xffffff
view.insert_layer(view.end_layers(), names_layer)
view.max_hier()
view.zoom_fit()
view.save_image(target, WIDTH_PX, HEIGHT_PX)
print(f"wrote {target}")
