# Generates doc/tank_core_layout.png from build/gds/tank_core.gds.
# Run with: klayout -zz -r layout/snapshot.py [-rd gds=...] [-rd png=...] [-rd window=x1,y1,x2,y2]

import os

import pya

gds = globals().get("gds", "build/gds/tank_core.gds")
png = globals().get("png", "doc/tank_core_layout.png")
window = globals().get("window", "")
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")

print(f"snapshot: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(f"{pdk}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Hide fill and marker layers that only clutter the picture
for layer in view.each_layer():
    if layer.source_layer in (189, 235):
        layer.visible = False

if window:
    x1, y1, x2, y2 = (float(v) for v in window.split(","))
    view.zoom_box(pya.DBox(x1, y1, x2, y2))
    size = (1600, 1200)
else:
    view.zoom_fit()
    size = (900, 760)

view.save_image_with_options(png, size[0], size[1], 0, 0, 0, pya.DBox(), False)
print(f"snapshot: wrote {png} ({os.path.getsize(png)} bytes)")
