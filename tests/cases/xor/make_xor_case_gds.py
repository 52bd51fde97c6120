# Generates xor_case.gds and xor_pair.gds, the stream-outs expected from their .mag files

import datetime
import math
import sys
from pathlib import Path

import gdstk

NAME = "xor_case"

# Rectangles in nm as (layer, datatype, x1, y1, x2, y2).
SHAPES = [
    # ndiff and its ndiffc
    (65, 20, 0, 0, 260, 690),

    # licon cuts centred in the 170 x 600 nm ndiffc, the odd 5 nm left above
    (66, 44, 45, 90, 215, 260),
    (66, 44, 45, 430, 215, 600),

    # locali with both contact areas
    (67, 20, 25, 25, 355, 1015),

    # mcon cut centred in the 290 x 290 nm viali
    (67, 44, 105, 765, 275, 935),

    # metal1 with the viali
    (68, 20, 0, 675, 400, 1050),

    # port rectangle of the VGND label
    (68, 16, 100, 750, 275, 950),

    # NSDM grown 125 nm about the diffusion, joined by the MASKHINTS_NSDM rectangle
    (93, 44, -125, -125, 385, 815),
    (93, 44, -50, -50, 460, 300),

    # FIXED_BBOX boundary
    (235, 4, 0, 0, 460, 1100),
]


def build_case():
    library = gdstk.Library(NAME, unit=1e-6, precision=1e-9)
    cell = library.new_cell(NAME)

    # draw the shapes
    for layer, datatype, x1, y1, x2, y2 in SHAPES:
        cell.add(gdstk.rectangle((x1 / 1000, y1 / 1000), (x2 / 1000, y2 / 1000), layer=layer, datatype=datatype))

    # Put the text at the label centre truncated to whole nm (187.5 becomes 187), as Magic does.
    cell.add(gdstk.Label("VGND", (0.187, 0.850), anchor="o", magnification=0.125, layer=68, texttype=5))
    return library


def build_pair():
    library = build_case()
    case = library.cells[0]
    pair = library.new_cell("xor_pair")

    # place xor_case as is and mirrored about x = 1 um, as the two uses in xor_pair.mag
    pair.add(gdstk.Reference(case, (0, 0)))
    pair.add(gdstk.Reference(case, (2.0, 0), rotation=math.pi, x_reflection=True))
    return library


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_xor_case_gds.py FOLDER")
    folder = Path(sys.argv[1])
    for name, build in ((NAME, build_case), ("xor_pair", build_pair)):
        out = folder / f"{name}.gds"
        build().write_gds(str(out), timestamp=datetime.datetime(2000, 1, 1))
        print(f"wrote {out}")
