import os
import sys

import klayout.lay as lay

source = "build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds"
target = "doc/plots/sequencer_routed.png"
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

if not os.path.isfile(source):
    print(f"flow plot: {source} is missing, run make flow-bench first", file=sys.stderr)
    sys.exit(1)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.load_layer_props(properties)
view.max_hier()

# pin, label and marker layers hide the routing at this scale
for layer in view.each_layer():
    if layer.source_datatype != 0 or layer.source_layer in (51, 63):
        layer.visible = False
view.zoom_fit()
view.save_image(target, 600, 600)
print(f"wrote {target}")
