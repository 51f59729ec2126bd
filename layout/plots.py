# make plots (klayout -b -zz -r layout/plots.py, after make layout) writes doc/ota_pair.png and doc/cfb_array.png
import os

import pya

properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
width = 900

for name in ("ota_pair", "cfb_array"):
    view = pya.LayoutView()
    view.load_layout(f"build/gds/{name}.gds", True)
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    # the PCells' marker and text layers only clutter a small picture
    for layer in view.each_layer():
        if layer.source_layer in (51, 63) or layer.source_datatype not in (0, 25):
            layer.visible = False

    frame = view.active_cellview().cell.dbbox()
    frame = frame.enlarged(frame.width() * 0.05, frame.height() * 0.05)
    view.zoom_box(frame)
    view.save_image(f"doc/{name}.png", width, round(width * frame.height() / frame.width()))
