# PNG of a layout, for the documentation

import os

import pya

source = os.environ.get("GDS", "build/gds/reference.gds")
target = os.environ.get("PNG", "doc/reference_layout.png")
size = int(os.environ.get("SIZE", "900"))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(source, "sg13g2", True)
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(target, size, size, 0, 0, 0, pya.DBox(), False)
print(f"{target}: {os.path.getsize(target) // 1024} KB")
