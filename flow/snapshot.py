# Generates doc/tuner_layout.png from the routed tuner's GDS.
# Run with: klayout -zz -r flow/snapshot.py -rd gds=build/flow/run/results/ihp-sg13g2/tuner/base/6_final.gds -rd png=doc/tuner_layout.png

import os

import pya

gds = globals().get("gds", "build/flow/run/results/ihp-sg13g2/tuner/base/6_final.gds")
png = globals().get("png", "doc/tuner_layout.png")
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")

print(f"snapshot: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(f"{pdk}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Show the metals alone (Metal1 to TopMetal2), which keeps the picture readable and the file small
routing = {8, 10, 30, 50, 67, 126, 134}
for layer in view.each_layer():
    layer.visible = layer.source_layer in routing and layer.source_datatype == 0

view.zoom_fit()
view.save_image_with_options(png, 640, 640, 0, 0, 0, pya.DBox(), False)
print(f"snapshot: wrote {png} ({os.path.getsize(png)} bytes)")
