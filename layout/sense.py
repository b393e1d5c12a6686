# ============================================================================
# sense.py                     leg level sense, drawn with klayout.db
# ============================================================================

import sys

import canvas
from canvas import box, square
from halfbridge import high_po
from predriver import RAIL, Row, Segment, block, device, tie


# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------
# Sixteen 0.35/80 high-resistance segments stacked below the NMOS row, joined
# at alternate ends. out enters the top segment at its right end, the tap is
# the right-end junction of the second and third, and the last segment leaves
# at its right end to vss. Three met1 tabs carry those nets past the heads to
# met2 risers: out and tap up to the channel, vss up to the row's rail.

SEGMENTS, LENGTH = 16, 80.0
PITCH = 1.2              # rpm of neighbours merges
TOP = -4.0               # first segment, below the NMOS row's thick-oxide edge
RIGHT = -0.8             # right end of the heads


def row_y(k):
    return TOP - k * PITCH


def pad(x, y):
    square("via", x, y, 0.15)
    box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def divider(risers):
    x = RIGHT - 2.0 - LENGTH
    heads = [high_po(x, row_y(k), LENGTH) for k in range(SEGMENTS)]
    for k in range(SEGMENTS - 1):
        side = 0 if k % 2 == 0 else 1
        (xa, ya), (_, yb) = heads[k][side], heads[k + 1][side]
        box("met1", xa - 0.15, yb, xa + 0.15, ya)

    for net, k in (("out", 0), ("tap", 1), ("vss", SEGMENTS - 1)):
        x_head, y = heads[k][1]
        x_riser = risers[net]
        box("met1", x_head, y - 0.125, x_riser + 0.16, y + 0.125)
        pad(x_riser, y)
    x_vss = risers["vss"]
    box("met2", x_vss - 0.16, row_y(SEGMENTS - 1) - 0.16, x_vss + 0.16, sum(RAIL) / 2 + 0.16)
    square("via", x_vss, sum(RAIL) / 2, 0.15)


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

NMOS = [
    tie("out", row_y(0)),
    tie("tap", row_y(1)),
    tie("vss", sum(RAIL) / 2),
    device("XMN1", "n", 3, 2.0, 1, "nx tap vss"),
    device("XMN2", "n", 3, 1.0, 1, "trip tap nx"),
    device("XMN3", "n", 1, 2.0, 1, "vdd trip nx"),
    device("XMN4", "n", 1, 0.5, 1, "sense trip vss"),
]
PMOS = [
    tie("vdd", sum(RAIL) / 2),
    device("XMP1", "p", 4, 2.0, 1, "px tap vdd"),
    device("XMP2", "p", 4, 1.0, 1, "trip tap px"),
    device("XMP3", "p", 1, 2.0, 1, "vss trip px"),
]
PMOS_LOW = [device("XMP4", "p", 3, 0.5, 1, "sense trip vddl")]

PORTS = ("out", "sense")


def draw(name="sense"):
    rows = (Row("n", [Segment("vss", NMOS)]),
            Row("p", [Segment("vdd", PMOS), Segment("vddl", PMOS_LOW)], pitch=3.4))
    cell = block(name, rows, PORTS)[0]

    # the divider's vss riser continues the row's vss tie down past the rail
    divider({net: x for net, x, _ in (r for i in NMOS[:3] for r in i.risers)})
    return cell


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sense.gds"
    draw()
    canvas.layout.write(gds)
    if len(sys.argv) > 2:
        canvas.picture(gds, sys.argv[2], ("licon", "mcon", "via", "nsdm", "psdm", "npc", "hvi", "rpm"))
