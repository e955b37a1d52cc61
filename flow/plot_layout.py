import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# routing layers from M1 up, with the cell boundary, at a size that keeps the committed image small
PIXELS = 480
LAYERS = [(100, 0x808080, 1), (19, 0x4a90d9, 5), (20, 0xd94a4a, 5), (30, 0x4ad94a, 9), (40, 0xd9c84a, 9),
          (50, 0xc84ad9, 9), (60, 0x4ad9d9, 9)]


def main(argv):
    if len(argv) != 3:
        print("usage: plot_layout.py ROUTED.gds IMAGE.png", file=sys.stderr)
        return 2
    gds, image = Path(argv[1]), Path(argv[2])
    if not gds.is_file():
        print(f"plot_layout: missing layout {gds}", file=sys.stderr)
        return 1
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"plot_layout: {gds} has {len(tops)} top cells", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    view.clear_layers()
    for number, color, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/0@1"
        node.fill_color = color
        node.frame_color = color
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.cellview(index).cell = tops[0]
    view.max_hier()
    view.zoom_fit()
    image.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(image), PIXELS, PIXELS)
    print(f"{image}: {tops[0].name}, {tops[0].dbbox().width():.2f} x {tops[0].dbbox().height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
