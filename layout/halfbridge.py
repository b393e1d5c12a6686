# ============================================================================
# halfbridge.py                one output leg, drawn with klayout.db
# ============================================================================

import sys

import klayout.db as db

import canvas
from canvas import box, label, square


# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------

def cuts(a, b, margin, size=0.17, pitch=0.34):
    count = max(1, int((b - a - 2 * margin - size) / pitch + 1e-6) + 1)
    first = (a + b) / 2 - (count - 1) * pitch / 2
    return [first + pitch * k for k in range(count)]


def grid(name, x1, y1, x2, y2, size, pitch, margin):
    for x in cuts(x1, x2, margin, size, pitch[0]):
        for y in cuts(y1, y2, margin, size, pitch[1]):
            square(name, x, y, size)


def stack(levels, x1, y1, x2, y2):
    # vias of each level over one rectangle, with the metals they join
    for cut, below, above, size, pitch, margin in levels:
        box(below, x1, y1, x2, y2)
        box(above, x1, y1, x2, y2)
        grid(cut, x1, y1, x2, y2, size, pitch, margin)


VIA1 = ("via",  "met1", "met2", 0.15, (1.0, 1.0), 0.1)
VIA2 = ("via2", "met2", "met3", 0.20, (1.2, 1.2), 0.1)
VIA3 = ("via3", "met3", "met4", 0.20, (1.2, 1.2), 0.1)


# ----------------------------------------------------------------------------
# Fingered 5 V transistor
# ----------------------------------------------------------------------------
# Local frame: diffusion from y = 0 to the finger width, drains strapped
# upwards and sources downwards on stacked met1 and met2 columns, gates barred
# in poly at both ends and joined by a met1 gate ring inside the tap ring.

SD = 1.0                 # source and drain width between gates
COLUMN = 1.1             # metal column over each source or drain
TAP_GAP = 0.8            # diffusion to the tap columns between sub-arrays
TAP = 0.6
BAR = (0.3, 1.5)         # poly gate bar, from the diffusion edge
GATE_BUS = (0.3, 3.3)    # met1 gate bus
RING = (3.8, 4.4)        # tap ring
SIDE = (0.35, 2.35)      # met1 gate riser, beside the outer diffusion
BUS_START = 5.0          # drain and source buses, beyond the ring
SOURCE_BUS = 5.0


def ring(x1, y1, x2, y2, kind):
    implant = "nsdm" if kind == "n" else "psdm"
    for rx1, ry1, rx2, ry2 in ((x1, y1, x2, y1 + TAP), (x1, y2 - TAP, x2, y2),
                               (x1, y1, x1 + TAP, y2), (x2 - TAP, y1, x2, y2)):
        box("tap", rx1, ry1, rx2, ry2)
        box(implant, rx1 - 0.125, ry1 - 0.125, rx2 + 0.125, ry2 + 0.125)
        box("li", rx1, ry1, rx2, ry2)
        if rx2 - rx1 > ry2 - ry1:
            grid("licon", rx1 + 0.35, ry1, rx2 - 0.35, ry2, 0.17, (0.34, 0.34), 0.2)
        else:
            grid("licon", rx1, ry1 + 0.35, rx2, ry2 - 0.35, 0.17, (0.34, 0.34), 0.2)


def mos(x, width, length, groups, kind, tie="source"):
    """Sub-arrays of fingers from x; returns the x range of the tap ring.

    The ring is tied to the source bus, or with tie = "left" to a met1 strip
    down its left side that leaves the source on a net of its own.
    """
    pitch = length + SD
    implant, body = ("psdm", "n") if kind == "p" else ("nsdm", "p")
    spans, columns = [], []
    left = x
    for fingers in groups:
        right = left + fingers * pitch + SD
        spans.append((left, right))
        box("diff", left, 0, right, width)
        box(implant, left - 0.125, -0.125, right + 0.125, width + 0.125)
        gates = [left + SD + length / 2 + k * pitch for k in range(fingers)]
        for gate in gates:
            box("poly", gate - length / 2, -BAR[1], gate + length / 2, width + BAR[1])
        for y1, y2 in ((width + BAR[0], width + BAR[1]), (-BAR[1], -BAR[0])):
            x1, x2 = gates[0] - length / 2, gates[-1] + length / 2
            box("poly", x1, y1, x2, y2)
            box("npc", x1, y1 + 0.07, x2, y2 - 0.07)
            box("li", x1, y1 + 0.085, x2, y2 - 0.105)
            grid("licon", x1, y1 + 0.085, x2, y2 - 0.105, 0.17, (0.34, 0.34), 0.165)
            grid("mcon", x1, y1 + 0.085, x2, y2 - 0.105, 0.17, (0.36, 0.36), 0.09)
        for k in range(fingers + 1):
            columns.append((left + SD / 2 + k * pitch, "source" if k % 2 == 0 else "drain"))
        left = right + 2 * TAP_GAP + TAP
    first, last = spans[0][0], spans[-1][1]

    # columns, drains up and sources down
    for cx, net in columns:
        box("li", cx - 0.34, 0.02, cx + 0.34, width - 0.02)
        for dx in (-0.17, 0.17):
            for y in cuts(0, width, 0.06):
                square("licon", cx + dx, y, 0.17)
            for y in cuts(0, width, 0.2, 0.17, 0.36):
                square("mcon", cx + dx * 18 / 17, y, 0.17)
        for y in cuts(0, width, 0.2, 0.15, 0.5):
            square("via", cx, y, 0.15)
        box("met1", cx - COLUMN / 2, 0, cx + COLUMN / 2, width)
        if net == "drain":
            box("met2", cx - COLUMN / 2, 0, cx + COLUMN / 2, width + BUS_START + 0.5)
        else:
            box("met2", cx - COLUMN / 2, -BUS_START, cx + COLUMN / 2, width)

    # tap columns between sub-arrays
    for (_, right), (left, _) in zip(spans, spans[1:]):
        box("tap", right + TAP_GAP, -RING[0], left - TAP_GAP, width + RING[0])
        box("nsdm" if body == "n" else "psdm", right + TAP_GAP - 0.125, -RING[0], left - TAP_GAP + 0.125, width + RING[0])
        box("li", right + TAP_GAP, -RING[0], left - TAP_GAP, width + RING[0])
        grid("licon", right + TAP_GAP, -RING[0] + 0.3, left - TAP_GAP, width + RING[0] - 0.3, 0.17, (0.34, 0.34), 0.2)

    # gate ring in met1
    inner = (first - SIDE[1], last + SIDE[1])
    box("met1", inner[0], width + GATE_BUS[0], inner[1], width + GATE_BUS[1])
    box("met1", inner[0], -GATE_BUS[1], inner[1], -GATE_BUS[0])
    box("met1", inner[0], -GATE_BUS[1], first - SIDE[0], width + GATE_BUS[1])
    box("met1", last + SIDE[0], -GATE_BUS[1], inner[1], width + GATE_BUS[1])

    # tap ring, its tie, well and thick-oxide marker
    outer = (first - SIDE[1] - 0.5 - TAP, last + SIDE[1] + 0.5 + TAP)
    ring(outer[0], -RING[1], outer[1], width + RING[1], body)
    bus = outer[0] if tie == "source" else outer[0] + TAP + 0.3
    box("met1", bus, -RING[1] - 0.1 - SOURCE_BUS, outer[1], -RING[0] + 0.05)
    box("met2", outer[0], -RING[1] - 0.1 - SOURCE_BUS, outer[1], -RING[0] + 0.05)
    grid("via", bus, -RING[1] - 0.1 - SOURCE_BUS, outer[1], -RING[1] - 0.2, 0.15, (0.5, 0.5), 0.15)
    if tie == "source":
        grid("mcon", outer[0] + 0.2, -RING[1], outer[1] - 0.2, -RING[0], 0.17, (0.36, 0.36), 0.215)
    else:
        box("met1", outer[0], -RING[1] - 0.1 - SOURCE_BUS - 2.5, outer[0] + TAP, width + RING[1])
        grid("mcon", outer[0], -RING[1] + 0.7, outer[0] + TAP, width + RING[1] - 0.7, 0.17, (0.36, 0.36), 0.215)
    if kind == "p":
        box("nwell", outer[0] - 0.6, -RING[1] - 0.6, outer[1] + 0.6, width + RING[1] + 0.6)
    box("hvi", outer[0] - 0.8, -RING[1] - 0.8, outer[1] + 0.8, width + RING[1] + 0.8)
    return outer


def gate_feed(outer, width, side, reach, wide):
    """A met1 stub from the gate riser at mid-height; returns its far end."""
    y = width / 2
    if side == "left":
        x1, x2 = outer[0] - reach, outer[0] + 0.6 + 0.5 + 1.0
    else:
        x1, x2 = outer[1] - 0.6 - 0.5 - 1.0, outer[1] + reach
    box("met1", x1, y - wide / 2, x2, y + wide / 2)
    return (x1 + 0.3 if side == "left" else x2 - 0.3), y


# ----------------------------------------------------------------------------
# Generic-poly ballast
# ----------------------------------------------------------------------------
# Local frame: body from y = 0 to the length, head bus below (drain side) and
# head bus above (output side), segments side by side from x.

HEAD = 1.6
SEGMENT_GAP = 1.0


def ballast(x, segments, width, length):
    spans = []
    for k in range(segments):
        x1 = x + k * (width + SEGMENT_GAP)
        x2 = x1 + width
        spans.append((x1, x2))
        box("poly", x1, -HEAD, x2, length + HEAD)
        box("polyres", x1, 0, x2, length)
        for sign, edge in ((-1, 0.0), (1, length)):
            rows = [edge + sign * d for d in (0.4, 0.74, 1.08)]
            box("npc", x1 - 0.1, edge + sign * 0.2, x2 + 0.1, edge + sign * HEAD)
            box("li", x1 + 0.12, edge + sign * 0.235, x2 - 0.12, edge + sign * 1.245)
            for y in rows:
                for cx in cuts(x1, x2, 0.2):
                    square("licon", cx, y, 0.17)
            for d in (0.42, 0.78, 1.14):
                for cx in cuts(x1, x2, 0.25, 0.17, 0.36):
                    square("mcon", cx, edge + sign * d, 0.17)
    return spans[0][0], spans[-1][1]


# ----------------------------------------------------------------------------
# High-resistance poly (0.35 um, P+ implant and RPM), along x
# ----------------------------------------------------------------------------

def high_po(x, y, length):
    """Body from x to x + length, centred on y; returns both terminal points."""
    end = 2.08
    box("poly", x - end, y - 0.175, x + length + end, y + 0.175)
    box("polyres", x, y - 0.175, x + length, y + 0.175)
    box("rpm", x - end - 0.2, y - 0.635, x + length + end + 0.2, y + 0.635)
    box("psdm", x - end - 0.11, y - 0.285, x + length + end + 0.11, y + 0.285)
    box("npc", x - end - 0.095, y - 0.27, x + length + end + 0.095, y + 0.27)
    terminals = []
    for a, b in ((x - 2.0, x), (x + length, x + length + 2.0)):
        box("licon", a, y - 0.095, b, y + 0.095)
        box("li", a - 0.08, y - 0.175, b + 0.08, y + 0.175)
        box("met1", a - 0.055, y - 0.125, b + 0.05, y + 0.125)
        for cx in cuts(a, b, 0.0, 0.17, 0.36):
            square("mcon", cx, y, 0.17)
        terminals.append(((a + b) / 2, y))
    return terminals


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The PMOS sits above the centre line and the NMOS is its mirror image below,
# each feeding its ballast on the far side, and the output buses close the
# cell at top and bottom. The hold capacitor covers both devices.

FINGER = 50.0
ROW = 10.5                       # diffusion edge of both output devices
PMOS_GROUPS = (12, 12, 12)       # 36 fingers of 50 um, 1800 um
NMOS_GROUPS = (13,)              # 13 fingers of 50 um, 650 um
SEGMENTS, SEGMENT_WIDTH, LENGTH = 8, 50.0, 112.0
DRAIN_BUS = 14.8
OUT_BUS = 7.5
MIM = 158.0
TAB = 4.5                        # bottom-plate tabs beyond the MIM, for via2
FEED = 10.0                      # gate stub beyond the tap ring
FEED_WIDTH = 0.8 / 650           # um of stub a um of gate, so both see one RC

DRAWN = {}


def leg(kind, groups, mirror):
    pitch = 0.5 + SD
    width = sum(g * pitch + SD for g in groups) + (len(groups) - 1) * (2 * TAP_GAP + TAP)
    base = db.DCplxTrans(1, 0, mirror, 0, 0) * db.DCplxTrans(0, ROW)
    canvas.place = base
    outer = mos(-width / 2, FINGER, 0.5, groups, kind)
    fingers = sum(groups)
    end = gate_feed(outer, FINGER, "left", FEED, round(FEED_WIDTH * fingers * FINGER, 2))
    DRAWN["g" + kind] = base * db.DPoint(*end)
    DRAWN["source_" + kind] = base * db.DPoint(0, -RING[1] - 0.1 - SOURCE_BUS / 2)

    # drain bus along the ballast's near head, then ballast and output bus
    half = (SEGMENTS * SEGMENT_WIDTH + (SEGMENTS - 1) * SEGMENT_GAP) / 2
    bus = (FINGER + BUS_START, FINGER + BUS_START + DRAIN_BUS)
    box("met1", -half, bus[0], half, bus[1] + 0.3)
    box("met2", -half, bus[0], half, bus[1] + 0.3)
    grid("via", -half, bus[0], half, bus[1] - 1.6, 0.15, (1.0, 1.0), 0.15)
    body = bus[1] + 0.5
    canvas.place = base * db.DCplxTrans(0, body)
    ballast(-half, SEGMENTS, SEGMENT_WIDTH, LENGTH)
    top = (LENGTH + 0.2, LENGTH + 0.2 + OUT_BUS)
    box("met1", -half, top[0], half, top[1])
    stack((VIA1, VIA2, VIA3), -half, LENGTH + HEAD + 0.2, half, top[1])
    DRAWN["edge"] = max(DRAWN.get("edge", 0), ROW + body + top[1])
    DRAWN["half"] = half
    canvas.place = db.DCplxTrans()
    return outer


def hold_capacitor():
    half = MIM / 2
    box("met3", -half - 0.5, -half - 0.5, half + 0.5, half + 0.5)
    box("capm", -half, -half, half, half)
    grid("via3", -half, -half, half, half, 0.2, (2.0, 2.0), 0.5)

    # Magic refuses via2 under the MIM, so the vss bus runs out past both sides
    # of it to tabs of the bottom plate.
    y = DRAWN["source_n"].y
    reach = half + TAB
    box("met2", -reach, y - 2.5, reach, y + 2.5)
    for sign in (-1, 1):
        box("met3", sign * (half + 0.5), y - 2.7, sign * reach, y + 2.7)
        grid("via2", sign * (half + 0.9), y - 2.5, sign * reach, y + 2.5, 0.2, (0.6, 0.6), 0.1)


# ----------------------------------------------------------------------------
# Bleed network
# ----------------------------------------------------------------------------
# Drawn from the Bleed section of the schematic: the 1000/1 bleed XMB in two
# sub-arrays of 50 um fingers, the foot switch XMS (2/0.5, gate on out), the
# 1/1 diode replica XMD above the foot, and the 0.35/90 res_high_po XRB from
# the bleed line. The band between the bleed and the foot switch, about
# 2,500 um2, is left free for a longer res_high_po and a small MIM.

BLEED_X = 95.0                   # left diffusion edge of the bleed
BLEED_ROW = -45.0                # its diffusion, drains up toward the outputs
BLEED_GROUPS = (10, 10)          # 20 fingers of 50 um, 1000 um, L = 1
SWITCH_X = 172.0
REPLICA_X = 185.5
BIAS_LINE = 194.5
RESISTOR = (84.0, 45.0, 90.0)    # left end, height and length of XRB


def bleed():
    canvas.place = db.DCplxTrans(0, BLEED_ROW)
    outer = mos(BLEED_X, FINGER, 1.0, BLEED_GROUPS, "n")
    feed = gate_feed(outer, FINGER, "right", 0.0, 1.0)

    # drain bus up to the output sheet, source bus on to the foot switch
    stack((VIA1, VIA2, VIA3), outer[0], FINGER + BUS_START, outer[1], FINGER + BUS_START + 6.0)
    source = (-RING[1] - 0.1 - SOURCE_BUS, -RING[1] - 0.1)
    box("met1", outer[0], source[0], SWITCH_X, source[1])
    box("met2", MIM / 2 + TAB - 5.0, source[0], SWITCH_X, source[1])
    box("met2", MIM / 2 + TAB - 5.0, source[0], MIM / 2 + TAB, -BLEED_ROW + DRAWN["source_n"].y + 2.5)

    # foot switch, gate up to the output sheet
    switch = mos(SWITCH_X, 2.0, 0.5, (1,), "n")
    gate = gate_feed(switch, 2.0, "left", 3.0, 1.0)
    stack((VIA1, VIA2, VIA3), gate[0] - 1.5, gate[1] - 1.0, gate[0] + 0.5, gate[1] + 1.0)
    foot = 2.0 + BUS_START
    box("met1", switch[0], foot, switch[1], foot + 2.0)
    box("met2", switch[0], foot, switch[1] + 2.5, foot + 2.0)
    grid("via", switch[0], foot, switch[1], foot + 2.0, 0.15, (0.5, 0.5), 0.15)

    # diode replica on the foot, its ring tied down its left side
    replica = mos(REPLICA_X, 1.0, 1.0, (1,), "n", tie="left")
    box("met2", switch[1] + 1.5, source[0], switch[1] + 2.5, foot + 2.0)
    box("met2", switch[1] + 1.5, source[0], replica[0] + 1.0, source[1])
    box("met1", switch[0], source[0] - 2.5, replica[0] + TAP, source[0])
    drain = 1.0 + BUS_START
    box("met1", replica[0], drain, BIAS_LINE + 0.5, drain + 2.0)
    box("met2", replica[0], drain, replica[1], drain + 2.0)
    grid("via", replica[0], drain, replica[1], drain + 2.0, 0.15, (0.5, 0.5), 0.15)
    replica_gate = gate_feed(replica, 1.0, "right", BIAS_LINE - replica[1], 1.0)

    # bias line: resistor end, replica drain and both gates
    x, y, length = RESISTOR
    line_end, bias_end = high_po(x, y - BLEED_ROW, length)
    box("met1", BIAS_LINE - 0.5, replica_gate[1] - 0.5, BIAS_LINE + 0.5, bias_end[1] + 0.125)
    box("met1", bias_end[0], bias_end[1] - 0.125, BIAS_LINE + 0.5, bias_end[1] + 0.125)
    box("met1", feed[0], feed[1] - 0.5, BIAS_LINE + 0.5, feed[1] + 0.5)
    label("bleed", *line_end)
    canvas.place = db.DCplxTrans()


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def draw(name="halfbridge"):
    cell = canvas.new_cell(name)
    leg("p", PMOS_GROUPS, False)
    leg("n", NMOS_GROUPS, True)
    hold_capacitor()
    bleed()

    # output sheet over the whole leg, and ports
    half, edge = DRAWN["half"], DRAWN["edge"]
    box("met4", -half, -edge, half, edge)
    for net, point in (("gp", DRAWN["gp"]), ("gn", DRAWN["gn"]),
                       ("vdd", DRAWN["source_p"]), ("vss", DRAWN["source_n"])):
        label(net, point.x, point.y)
    label("out", 0.0, 0.0, "label4")
    return cell


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/halfbridge.gds"
    draw()
    canvas.layout.write(gds)
    if len(sys.argv) > 2:
        canvas.picture(gds, sys.argv[2], ("licon", "mcon", "via", "via2", "via3", "nsdm", "psdm", "npc", "hvi", "met4"))
