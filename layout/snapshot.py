# Generates doc/tank_core_layout.png from build/gds/tank_core.gds, and doc/tuner_layout.png from the routed tuner.
# Run with: klayout -zz -r layout/snapshot.py [-rd gds=...] [-rd png=...] [-rd window=x1,y1,x2,y2]
#           [-rd layers=8,10,...] [-rd size=640]

import os

import pya

gds = globals().get("gds", "build/gds/tank_core.gds")
png = globals().get("png", "doc/tank_core_layout.png")
window = globals().get("window", "")
layers = globals().get("layers", "")
size = globals().get("size", "")
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")

print(f"snapshot: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(f"{pdk}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Show only the listed layers (drawing purpose), or hide fill and marker layers that only clutter the picture
shown = {int(layer) for layer in layers.split(",")} if layers else None
for layer in view.each_layer():
    if shown is not None:
        layer.visible = layer.source_layer in shown and layer.source_datatype == 0
    elif layer.source_layer in (189, 235):
        layer.visible = False

if window:
    x1, y1, x2, y2 = (float(v) for v in window.split(","))
    view.zoom_box(pya.DBox(x1, y1, x2, y2))
    width, height = 1600, 1200
else:
    view.zoom_fit()
    width, height = 900, 760
if size:
    width = height = int(size)

view.save_image_with_options(png, width, height, 0, 0, 0, pya.DBox(), False)
print(f"snapshot: wrote {png} ({os.path.getsize(png)} bytes)")
