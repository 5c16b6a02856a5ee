import os
import struct
import zlib

import pya

gds = os.environ.get("LAYOUT_GDS", "build/layout/th_core.gds")
png = os.environ.get("LAYOUT_PNG", "doc/th_core_layout.png")
width = int(os.environ.get("LAYOUT_PNG_WIDTH", "1600"))
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(properties)
view.max_hier()

# the pcells' own device names hide the wiring at this scale
for properties_entry in view.each_layer():
    if properties_entry.source_layer in (51, 63):
        properties_entry.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / box.width()))
view.zoom_box(box.enlarged(box.width() * 0.01, box.width() * 0.01))
view.save_image(png, width, height)

# say where the picture comes from, in a text chunk after the header
with open(png, "rb") as handle:
    data = handle.read()
text = b"Comment\x00written by layout/png.py from " + gds.encode()
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
with open(png, "wb") as handle:
    handle.write(data[:33] + chunk + data[33:])
print(f"{png}: {width} x {height}")
