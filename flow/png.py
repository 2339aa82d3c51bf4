"""Generates doc/img/partrim_logic_routed.png from build/flow's 6_final.gds (make flow): the routed search and decoder."""
import sys
import klayout.lay as lay

GDS = "build/flow/results/sky130hd/partrim_logic/base/6_final.gds"
# sky130 layer: colour, bottom first
LAYERS = {(64, 20): 0xe0e0f0, (65, 20): 0xb0d0b0, (66, 20): 0xe08080, (67, 20): 0xc0a0e0,
          (68, 20): 0x3060ff, (69, 20): 0xd0a000, (70, 20): 0x00b0b0, (71, 20): 0x909090,
          (72, 20): 0xff60ff}


def draw(src, dst):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(src)
    view.clear_layers()
    for (ln, dt), col in LAYERS.items():
        p = lay.LayerPropertiesNode()
        p.source = f"{ln}/{dt}@1"
        p.fill_color = col
        p.frame_color = col
        p.dither_pattern = 5 if ln >= 68 else 0
        p.transparent = False
        view.insert_layer(view.end_layers(), p)
    view.max_hier()
    view.zoom_fit()
    view.save_image(dst, 700, 700)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else GDS,
         sys.argv[2] if len(sys.argv) > 2 else "doc/img/partrim_logic_routed.png")
