# Picture of the drawn core for doc/, run by `make picture` (klayout -zz -r layout/picture.py)
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "build", "gds", "zt_core.gds")
TARGET = os.path.join(ROOT, "doc", "core_layout.png")

# layer, colour, and whether it is drawn solid
LAYERS = [
    ((64, 20), 0x7f7f00, False),
    ((65, 20), 0x00c000, True),
    ((65, 44), 0x008000, True),
    ((66, 20), 0xd00000, True),
    ((67, 20), 0x8080ff, False),
    ((68, 20), 0x2060ff, False),
    ((69, 20), 0xff40ff, False),
    ((70, 20), 0x00d0d0, False),
    ((89, 44), 0xffa000, False),
    ((71, 20), 0xa060ff, False),
    ((72, 20), 0xffe080, False),
]

if not os.path.exists(SOURCE):
    raise SystemExit(f"no {SOURCE}: run make layout first")
view = pya.LayoutView()
view.load_layout(SOURCE, True)
view.max_hier()
for (layer, datatype), colour, solid in LAYERS:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 0 if solid else 5
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(TARGET, 700, 1000)
print("wrote", TARGET, os.path.getsize(TARGET), "bytes")
