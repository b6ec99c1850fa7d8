"""Euplo core layout picture"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

BUILD = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
PNG = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/plots/core_layout.png")
GDS = BUILD / "euplo_core.gds"
ISLANDS = BUILD / "islands.txt"
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Layers shown, as (layer, datatype): wells, diffusion and taps, poly, local interconnect,
# metal 1 to 4 and the MIM capacitor; implants, markers and contacts stay hidden.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (89, 44)}
NAMES = (1000, 0)

for path in (GDS, ISLANDS):
    if not path.exists():
        sys.exit(f"plot: {path} is missing; run make core-layout first")

print(f"plot: reading {GDS}")
view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(LYP))
view.max_hier()
layout = view.cellview(0).layout()
top = view.cellview(0).cell

# name each island above its lower left corner
names = layout.layer(*NAMES)
for line in ISLANDS.read_text().splitlines():
    name, x1, y1, x2, y2 = line.split()
    text = db.DText(name, db.DTrans(float(x1) + 1.0, float(y2) - 3.0))
    text.size = 3.0
    top.shapes(names).insert(text)

# hide every layer not shown, and show the names in black
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    index = props.layer_index()
    info = layout.get_info(index) if index >= 0 else None
    props.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.set_layer_properties(node, props)
    node.next()
props = lay.LayerPropertiesNode()
props.source = f"{NAMES[0]}/{NAMES[1]}@1"
props.fill_color = props.frame_color = 0x000000
view.insert_layer(view.end_layers(), props)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "3")
view.set_config("apply-text-trans", "true")
view.set_config("text-font", "1")
view.zoom_fit()

box = top.dbbox()
height = 1100
width = int(height * box.width() / box.height())
PNG.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(PNG), width, height)
print(f"plot: wrote {PNG}, {width} x {height} px, {PNG.stat().st_size // 1024} kB")
