import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/sg13g2.lyp"

# the fill and the top metals hide the cells, so the picture shows the layers up to Metal3
SHOWN = {"Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Via1", "Via2"}


def render(gds, png, width):
    for path in (gds, LAYER_PROPERTIES):
        if not Path(path).is_file():
            raise FileNotFoundError(f"missing {path}")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    for layer in view.each_layer():
        if layer.source_layer >= 0 and layer.name.split(".")[0].split(" ")[0] not in SHOWN:
            layer.visible = False
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    if box.empty():
        raise ValueError(f"{gds} is empty")
    view.save_image(str(png), width, round(width * box.height() / box.width()))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vettedlatch.block.picture", description="a picture of the routed block")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    arguments = parser.parse_args(argv)
    try:
        render(arguments.gds, arguments.png, arguments.width)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"no picture: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
