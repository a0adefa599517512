import os
import sys

import klayout.lay as lay

source = os.environ.get("PLOT_GDS", os.environ.get("OTA_GDS", "build/layout/ota.gds"))
target = os.environ.get("PLOT_PNG", "doc/plots/ota_layout.png")
size = int(os.environ.get("PLOT_SIZE", "900"))
labels = os.environ.get("PLOT_LABELS", "true")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

if not os.path.isfile(source):
    print(f"plot: {source} is missing", file=sys.stderr)
    sys.exit(1)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", labels)
view.load_layout(source, True)
view.load_layer_props(properties)
view.max_hier()

# pin, label and marker layers hide the devices at this scale
for layer in view.each_layer():
    if layer.source_datatype != 0 or layer.source_layer in (51, 63):
        layer.visible = False
view.zoom_fit()
os.makedirs(os.path.dirname(target), exist_ok=True)
view.save_image(target, size, size)
print(f"wrote {target}")
