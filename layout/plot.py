import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# markers and the MIM via arrays clutter the picture, and Ch would hide every device under it unless its
# layers are drawn as outlines
HIDDEN = {(40, 0), (51, 0), (63, 0), (129, 0), (125, 0)}
OUTLINED = {(36, 0), (67, 0), (126, 0)}
HOLLOW = 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="Picture of a drawn cell.")
    parser.add_argument("gds", nargs="?", default="build/gds/csa_core.gds")
    parser.add_argument("png", nargs="?", default="doc/plots/csa_core_layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    view.load_layout(str(ROOT / args.gds), False)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    for layer in view.each_layer():
        source = (layer.source_layer, layer.source_datatype)
        if source in HIDDEN:
            layer.visible = False
        elif source in OUTLINED:
            layer.dither_pattern = HOLLOW
            layer.width = 2
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    box = view.active_cellview().layout().top_cell().dbbox()
    height = round(args.width * box.height() / box.width())
    output = ROOT / args.png
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(output), args.width, height)


if __name__ == "__main__":
    main()
