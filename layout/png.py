import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main():
    source = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "sampler.gds")
    target = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", "sampler_layout.png")
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 800
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("layout/png.py: PDK_ROOT is not set")
    properties = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(source):
        sys.exit(f"layout/png.py: no layout at {source}")
    if not os.path.isfile(properties):
        sys.exit(f"layout/png.py: no layer properties at {properties}")

    view = lay.LayoutView()
    view.load_layout(source, False)
    view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()

    # cut, implant and marker layers only add noise at this scale, and outlines keep the file small
    hidden = {(5, 2), (6, 0), (8, 2), (14, 0), (19, 0), (29, 0), (40, 0), (44, 0), (49, 0), (51, 0), (63, 0),
              (66, 0), (125, 0), (129, 0), (133, 0)}
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if (node.source_layer, node.source_datatype) in hidden:
            node.visible = False
        node.dither_pattern = 1
        view.set_layer_properties(layers, node)
        layers.next()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox().enlarged(4.0, 2.0)
    height = int(width * box.height() / box.width())
    os.makedirs(os.path.dirname(target), exist_ok=True)
    view.save_image_with_options(target, width, height, 0, 2, 0, box, False)
    print(f"{target}: {width} x {height} px, {os.path.getsize(target)} bytes")


if __name__ == "__main__":
    main()
