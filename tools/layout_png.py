import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) < 3:
        print("usage: layout_png.py CELL.gds OUT.png [WIDTH_PX]", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) > 3 else 800
    if not os.path.isfile(gds):
        print(f"layout_png.py: no file {gds}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(props):
        view.load_layer_props(props)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(100, int(width * box.height() / max(box.width(), 1e-9)))
    view.resize(width, height)
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(png, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
