# ============================================================================
# lsctl.py                     control level shifter, drawn with klayout.db
# ============================================================================

import sys

import canvas
from canvas import box, square
from predriver import GATE, SD, Island, Row, Segment, block, device, gate_bar, tie, RAIL


# ----------------------------------------------------------------------------
# Leaker stack
# ----------------------------------------------------------------------------
# Sixteen 0.42/20 PMOS in series, folded into eight strips of two gates. Each
# gate is one poly plate across all strips, so the stack is 41 um long. The
# chain runs from the inner strip's left end (outb) to the outer strip's left
# end (vdd), turning at alternate ends.

STRIPS, PLATES, PLATE, PLATE_GAP = 8, 2, 20.0, 0.4
STRIP, STRIP_PITCH = 0.42, 0.8
END = 0.5


def strip_contact(x, y):
    square("licon", x, y, 0.17)
    box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)


def stack(island):
    x0, w, width = island.left, island.width, STRIP
    x_end = x0 + island.span
    for k in range(STRIPS):
        box("diff", x0, k * STRIP_PITCH, x_end, k * STRIP_PITCH + width)
    box("psdm", x0 - 0.125, -0.125, x_end + 0.125, w + 0.125)
    plates = [x0 + END + j * (PLATE + PLATE_GAP) for j in range(PLATES)]
    for g in plates:
        box("poly", g, -0.13, g + PLATE, w + GATE[1])
    gate_bar((plates[0] - 0.1, plates[-1] + PLATE + 0.1), w)

    centre = [k * STRIP_PITCH + width / 2 for k in range(STRIPS)]
    left, right = x0 + END / 2, x_end - END / 2
    for k in range(STRIPS):
        for x in (left, right):
            strip_contact(x, centre[k])

    # turns, the last one at the right end
    for k in range(STRIPS - 1):
        x = right if (STRIPS - 2 - k) % 2 == 0 else left
        box("li", x - 0.085, centre[k] - 0.165, x + 0.085, centre[k + 1] + 0.165)

    # ends: outb up to the drain strap, vdd down to the rail
    for y, reach in ((centre[-1], w + 0.5), (centre[0], -0.5)):
        square("mcon", left, y, 0.17)
        box("met1", left - 0.13, min(y - 0.145, reach), left + 0.13, max(y + 0.145, reach))


def leakers():
    return Island("XMLP1-16", "p", (STRIPS - 1) * STRIP_PITCH + STRIP, PLATE, 1, "outb", "vddl", "vdd",
                  body=stack, span=2 * END + PLATES * PLATE + (PLATES - 1) * PLATE_GAP)


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
# The 1.8 V input inverter sits left of the thick-oxide edge, its well 2.8 um
# from the 5 V well.

WELL_GAP = 4.0

NMOS_THIN = [device("XMNI", "n", 0.5, 0.15, 1, "inb in vss")]
NMOS = [
    device("XMN1", "n", 2.0,  0.5, 1, "outb in vss"),
    device("XMN2", "n", 2.0,  0.5, 1, "out inb vss"),
    device("XMLN", "n", 0.42, 4.0, 1, "out outb vss"),
]
PMOS_THIN = [device("XMPI", "p", 1.0, 0.15, 1, "inb in vddl"), tie("vddl", sum(RAIL) / 2)]
PMOS = [
    device("XMP1", "p", 0.42, 1.0, 1, "outb out vdd"),
    device("XMP2", "p", 0.42, 1.0, 1, "out outb vdd"),
    leakers(),
]

PORTS = ("in", "out", "outb")


def draw(name="lsctl"):
    thin = (Row("n", [Segment("vss", NMOS_THIN)]), Row("p", [Segment("vddl", PMOS_THIN)]))
    start = max(row.segments[0].right for row in thin) + WELL_GAP
    rows = (Row("n", [Segment("vss", NMOS_THIN, thin=True), Segment("vss", NMOS, start=start)]),
            Row("p", [Segment("vddl", PMOS_THIN, thin=True), Segment("vdd", PMOS, start=start)]))
    return block(name, rows, PORTS)[0]


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lsctl.gds"
    draw()
    canvas.layout.write(gds)
    if len(sys.argv) > 2:
        canvas.picture(gds, sys.argv[2], ("licon", "mcon", "via", "nsdm", "psdm", "npc", "hvi"))
