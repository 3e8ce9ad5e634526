"""PNG of a GDS cell for looking at (layers in the kit's usual colours)."""
import sys
import klayout.db as db
import klayout.lay as lay

COLOURS = {(64, 20): 0xbbbb66, (65, 20): 0x33cc33, (66, 20): 0xff3333, (66, 44): 0x000000,
           (67, 20): 0x6666ff, (67, 44): 0x222222, (68, 20): 0x33aaaa, (93, 44): 0x99ff99,
           (94, 20): 0xffaa66, (95, 20): 0xcc99cc, (78, 44): 0xdddd00, (236, 0): 0x000000}


def snap(gds, png, cell=None, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    ly = view.active_cellview().layout()
    if cell:
        view.active_cellview().cell = ly.cell(cell)
    for (l, d), col in COLOURS.items():
        p = lay.LayerProperties()
        p.source = f"{l}/{d}"
        p.fill_color = p.frame_color = col
        p.dither_pattern = 5 if (l, d) not in ((66, 44), (67, 44)) else 0
        p.transparent = False
        view.insert_layer(view.end_layers(), p)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, int(width * 1.1))


if __name__ == "__main__":
    snap(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else None)
