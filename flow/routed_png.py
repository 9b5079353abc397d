"""Routed logic picture."""
# Usage: $PYTHON_EXE flow/routed_png.py GDS PNG [SIZE]   (klayout's Python module, no display)
import os
import sys

import klayout.lay as lay

# the routing layers drawn (asap7 GDS numbers): M1..M7
METALS = {19: 0x3060ff, 20: 0xff4040, 30: 0x30c030, 40: 0xe0c000, 50: 0xc040ff, 60: 0x00c0c0,
          70: 0xff8000}
LYP = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "asap7", "KLayout",
                   "asap7.lyp")


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: routed_png.py GDS PNG [SIZE]")
    gds, png = argv[1], argv[2]
    size = int(argv[3]) if len(argv) == 4 else 480
    if not os.path.isfile(gds):
        sys.exit(f"routed_png: no GDS {gds}")
    # load the layout with the kit's layer colours, the whole die in view
    print(f"routed_png: reading {gds}", file=sys.stderr, flush=True)
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    # hide every layer but the metals' drawn shapes, each a solid colour
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        lp.visible = lp.source_layer in METALS and lp.source_datatype == 0
        if lp.visible:
            lp.fill_color = lp.frame_color = METALS[lp.source_layer]
            lp.dither_pattern = 0
            lp.transparent = True
        view.set_layer_properties(it, lp)
        it.next()
    view.zoom_fit()
    # write a square picture, no grid, small enough to commit
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#000000")
    view.save_image(png, size, size)
    kb = os.path.getsize(png) / 1024
    print(f"routed_png: wrote {png} ({size} x {size} px, {kb:.0f} kB)", file=sys.stderr)
    if kb >= 100:
        sys.exit(f"routed_png: {png} is {kb:.0f} kB, over 100 kB")


if __name__ == "__main__":
    main(sys.argv)
