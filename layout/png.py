"""Generates doc/img/{leaf}_layout.png, one small picture of each drawn leaf of the core."""
import sys
import klayout.db as db
import klayout.lay as lay

LEAVES = ["partrim_bias_loop", "partrim_ctat", "partrim_ptat", "partrim_ready"]
# sky130 layer: colour
LAYERS = {(64, 18): 0x9090ff, (64, 20): 0xc0c0c0, (65, 20): 0x00b000, (65, 44): 0x007000,
          (66, 20): 0xe00000, (67, 20): 0x8040c0, (68, 20): 0x3060ff, (69, 20): 0xd0a000,
          (70, 20): 0x00c0c0, (89, 44): 0xff60ff, (71, 20): 0x606060}


def draw(src, dst, layers=LAYERS, dither=lambda layer: 5):
    """src's top cell drawn with `layers` (layer: colour), fitted into a 700 x 700 PNG at dst."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(src)
    view.clear_layers()
    for (ln, dt), col in layers.items():
        p = lay.LayerPropertiesNode()
        p.source = f"{ln}/{dt}@1"
        p.fill_color = col
        p.frame_color = col
        p.dither_pattern = dither(ln)
        p.transparent = False
        view.insert_layer(view.end_layers(), p)
    view.max_hier()
    view.zoom_fit()
    view.save_image(dst, 700, 700)


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "doc/img"
    for leaf in LEAVES:
        draw(f"build/layout/{leaf}.gds", f"{out}/{leaf}_layout.png")
