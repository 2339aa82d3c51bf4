"""Generates doc/img/partrim_logic_routed.png from build/flow's 6_final.gds (make flow): the routed search and decoder."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
from png import draw  # noqa: E402  (layout/png.py)

GDS = "build/flow/results/sky130hd/partrim_logic/base/6_final.gds"
# sky130 layer: colour, bottom first
LAYERS = {(64, 20): 0xe0e0f0, (65, 20): 0xb0d0b0, (66, 20): 0xe08080, (67, 20): 0xc0a0e0,
          (68, 20): 0x3060ff, (69, 20): 0xd0a000, (70, 20): 0x00b0b0, (71, 20): 0x909090,
          (72, 20): 0xff60ff}


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else GDS,
         sys.argv[2] if len(sys.argv) > 2 else "doc/img/partrim_logic_routed.png",
         LAYERS, lambda layer: 5 if layer >= 68 else 0)
