"""A PNG of the drawn core in the kit's layer colours."""

import os
import pathlib
import sys

import klayout.lay as lay

GDS = pathlib.Path("build/gds/lna_core.gds")
PNG = pathlib.Path("doc/lna_core_layout.png")
PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# the upper metals and the vias hide the array, so only these are shown
SHOWN = {(1, 0), (14, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0), (36, 0), (5, 0), (26, 0)}


def main(gds=GDS, png=PNG, pixels=900):
    if not pathlib.Path(gds).is_file():
        print(f"no layout at {gds}; run make layout first")
        return 1
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if PROPERTIES.is_file():
        view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        iterator.next()
    view.zoom_fit()
    png = pathlib.Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), pixels, pixels)
    print(f"wrote {png} ({png.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
