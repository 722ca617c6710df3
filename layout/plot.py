"""PNG of each drawn cell from its GDS, in the kit's layer colours (run with the klayout module)."""

import os
import pathlib
import sys

import klayout.lay as lay

WIDTH_PX = 720
HEIGHT_PX = 420
# the MIM plates and the metals above Metal3 cover the devices, so they are left out of the picture
HIDDEN_LAYERS = {36, 49, 50, 66, 67, 125, 126, 129, 133, 134}


def render(gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    properties = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view.load_layer_props(str(properties))
    layer = view.begin_layers()
    while not layer.at_end():
        if layer.current().source_layer in HIDDEN_LAYERS:
            properties = layer.current().dup()
            properties.visible = False
            view.set_layer_properties(layer, properties)
        layer.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH_PX, HEIGHT_PX)


def main(argv):
    if len(argv) < 3:
        print("usage: plot.py OUTPUT_FOLDER CELL.gds ...", file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[1])
    for gds in map(pathlib.Path, argv[2:]):
        if not gds.is_file():
            print(f"{gds} is missing", file=sys.stderr)
            return 1
        render(gds, folder / f"layout_{gds.stem}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
