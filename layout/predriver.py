# ============================================================================
# predriver.py                 gate drive of one leg, drawn with klayout.db
# ============================================================================

import sys

import klayout.db as db

import canvas
from canvas import box, label, square
from halfbridge import cuts


# ----------------------------------------------------------------------------
# Rows and channel
# ----------------------------------------------------------------------------
# Small blocks are two rows of devices, NMOS below and PMOS mirrored above,
# with one met1 track a net in the channel between them. Every device is an
# island of fingers drawn in the NMOS frame: diffusion from y = 0 to the
# finger width, source strap outside toward the rail, drain strap and gate
# strap inside toward the channel. A met2 riser joins each strap to its
# track. NMOS risers take the odd slots and PMOS risers the even ones, so the
# two rows never meet in met2.

SD = 0.5                 # source and drain column between gates
SOURCE = (-0.7, -0.3)    # source strap
DRAIN = (0.3, 0.7)       # drain strap, beyond the finger width
GATE = (1.05, 1.45)      # gate bar and strap, beyond the finger width
RAIL = (-1.9, -1.0)
TAP = (-1.66, -1.25)
WELL = (-2.1, 0.45)      # nwell below the tap and beyond the widest finger
GAP = 0.8                # between islands
SLOT = 0.7               # riser pitch of both rows together
TRACK = 0.4
TRACK_SPACE = 0.3
CLEAR = 0.6              # island tops to the channel's first and last track


class Island:
    """Fingers of one device, or a custom body with the same three straps."""

    def __init__(self, names, kind, width, length, fingers, drain, gate, source, body=None, span=None):
        self.names, self.kind, self.width, self.length = names, kind, width, length
        self.fingers, self.body = fingers, body
        self.nets = {"drain": drain, "gate": gate, "source": source}
        self.extra = []          # (net, local y) of straps drawn elsewhere
        self.span = span or fingers * (length + SD) + SD

    @property
    def top(self):
        return self.width + GATE[1] if self.fingers else 0.0


def device(names, kind, width, length, fingers, nets):
    drain, gate, source = nets.split()
    return Island(names, kind, width, length, fingers, drain, gate, source)


def tie(net, y):
    """A riser from a strap at local y outside the islands, on no device."""
    island = Island("", "", 0.0, 0.0, 0, None, None, None)
    island.extra.append((net, y))
    return island


class Segment:
    def __init__(self, rail, islands, start=None, thin=False):
        self.rail, self.islands, self.start, self.thin = rail, islands, start, thin


class Row:
    def __init__(self, kind, segments, risers=None, start=0.0, pitch=2.6):
        self.kind, self.segments = kind, segments
        self.parity = 1 if kind == "n" else 0
        self.risers = risers or {}
        x = start
        for segment in segments:
            x = segment.left = max(x, segment.start or x)
            for island in segment.islands:
                x = self.place(island, x, segment.rail) + GAP
            segment.right = x - GAP
            x = segment.right + pitch
        self.top = max(i.top for s in segments for i in s.islands)

    def place(self, island, x, rail):
        wanted = [(net, y) for net, y in island.extra]
        for terminal, y in (("source", sum(SOURCE) / 2), ("drain", island.width + sum(DRAIN) / 2),
                            ("gate", island.width + sum(GATE) / 2)):
            net = island.nets[terminal]
            if net is None or (terminal == "source" and net == rail):
                continue
            wanted += [(net, y)] * self.risers.get(net, 1)
        slot = int(x / SLOT) + 1
        island.risers = []
        for net, y in wanted:
            while slot * SLOT < x + 0.2 or slot % 2 != self.parity:
                slot += 1
            island.risers.append((net, round(slot * SLOT, 3), y))
            slot += 1
        island.left = x
        island.right = max(x + island.span if island.fingers else x,
                           island.risers[-1][1] + 0.2 if island.risers else x)
        return island.right


# ----------------------------------------------------------------------------
# One island
# ----------------------------------------------------------------------------

def fingers(island):
    w, l, x0 = island.width, island.length, island.left
    implant = "nsdm" if island.kind == "n" else "psdm"
    box("diff", x0, 0, x0 + island.span, w)
    box(implant, x0 - 0.125, -0.125, x0 + island.span + 0.125, w + 0.125)

    gates = [x0 + SD + k * (l + SD) for k in range(island.fingers)]
    for g in gates:
        box("poly", g, -0.13, g + l, w + GATE[1])
    bar = (min(gates[0] - 0.1, gates[0] + l / 2 - 0.3), max(gates[-1] + l + 0.1, gates[-1] + l / 2 + 0.3))
    gate_bar(bar, w)

    for k in range(island.fingers + 1):
        cx = x0 + SD / 2 + k * (l + SD)
        rows = cuts(0, w, 0.06)
        for y in rows:
            square("licon", cx, y, 0.17)
        li = (rows[0] - 0.165, rows[-1] + 0.165)
        box("li", cx - 0.085, li[0], cx + 0.085, li[1])
        dots = cuts(li[0], li[1], 0.0, 0.17, 0.36)
        for y in dots:
            square("mcon", cx, y, 0.17)
        if k % 2:
            box("met1", cx - 0.13, dots[0] - 0.145, cx + 0.13, w + sum(DRAIN) / 2)
        else:
            box("met1", cx - 0.13, sum(SOURCE) / 2, cx + 0.13, dots[-1] + 0.145)


def gate_bar(bar, w):
    y1, y2 = w + GATE[0], w + GATE[1]
    box("poly", bar[0], y1, bar[1], y2)
    box("npc", bar[0] - 0.1, y1 + 0.015, bar[1] + 0.1, y2 - 0.015)
    box("li", bar[0], y1 + 0.075, bar[1], y2 - 0.075)
    for x in cuts(bar[0], bar[1], 0.1):
        square("licon", x, (y1 + y2) / 2, 0.17)
    for x in cuts(bar[0], bar[1], 0.1, 0.17, 0.36):
        square("mcon", x, (y1 + y2) / 2, 0.17)


def straps(island, rail):
    x1, x2, w = island.left, island.right, island.width
    if island.nets["source"] == rail:
        box("met1", x1, RAIL[1] - 0.05, x2, SOURCE[1])
    else:
        box("met1", x1, SOURCE[0], x2, SOURCE[1])
    box("met1", x1, w + DRAIN[0], x2, w + DRAIN[1])
    box("met1", x1, w + GATE[0], x2, w + GATE[1])


def tap_strip(x1, x2, kind):
    implant = "psdm" if kind == "n" else "nsdm"
    box("tap", x1, TAP[0], x2, TAP[1])
    box(implant, x1 - 0.125, TAP[0] - 0.125, x2 + 0.125, TAP[1] + 0.125)
    box("li", x1, TAP[0], x2, TAP[1])
    middle = sum(TAP) / 2
    for x in cuts(x1, x2, 0.12):
        square("licon", x, middle, 0.17)
    for x in cuts(x1 + 0.1, x2 - 0.1, 0.0, 0.17, 0.36):
        square("mcon", x, middle, 0.17)
    box("met1", x1, RAIL[0], x2, RAIL[1])


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

def riser(x, y1, y2):
    box("met2", x - 0.16, min(y1, y2) - 0.16, x + 0.16, max(y1, y2) + 0.16)
    for y in (y1, y2):
        square("via", x, y, 0.15)


def block(name, rows, ports, wide=()):
    """Both rows and their channel; returns the cell, the y of each track and
    the PMOS row's base line.

    rows is (NMOS row, PMOS row). Tracks of nets with more PMOS risers lie
    nearer the PMOS row. Ports are labelled on their tracks, rails on the rail.
    """
    cell = canvas.new_cell(name)
    n_row, p_row = rows
    nets = []
    for row in rows:
        for segment in row.segments:
            for island in segment.islands:
                nets += [net for net, _, _ in island.risers]
    nets = list(dict.fromkeys(nets))
    nets.sort(key=lambda net: sum(1 if r.kind == "p" else -1 for r in rows for s in r.segments
                                  for i in s.islands for n, _, _ in i.risers if n == net))
    tracks, y = {}, n_row.top + CLEAR
    for net in nets:
        half = (0.8 if net in wide else TRACK) / 2
        tracks[net] = y + half
        y += 2 * half + TRACK_SPACE
    base_p = y - TRACK_SPACE + CLEAR + p_row.top

    for row, place in ((n_row, db.DCplxTrans()), (p_row, db.DCplxTrans(1, 0, True, 0, base_p))):
        flip = -1 if row.kind == "p" else 1
        origin = 0.0 if row.kind == "n" else base_p
        for segment in row.segments:
            canvas.place = place
            widest = max((i.width for i in segment.islands if i.fingers), default=0.0)
            for island in segment.islands:
                if island.fingers:
                    (island.body or fingers)(island)
                    straps(island, segment.rail)
            tap_strip(segment.left, segment.right, row.kind)
            if row.kind == "p":
                box("nwell", segment.left - 0.6, WELL[0], segment.right + 0.6, widest + WELL[1])
            label(segment.rail, (segment.left + segment.right) / 2, sum(RAIL) / 2)
            canvas.place = db.DCplxTrans()
            for island in segment.islands:
                for net, x, y in island.risers:
                    riser(x, origin + flip * y, tracks[net])
        for first, second in zip(row.segments, row.segments[1:]):
            if first.rail == second.rail:
                canvas.place = place
                box("met1", first.right, RAIL[0], second.left, RAIL[1])
                canvas.place = db.DCplxTrans()

    xs = {}
    for row in rows:
        for segment in row.segments:
            for island in segment.islands:
                for net, x, _ in island.risers:
                    xs.setdefault(net, []).append(x)
    for net, y in tracks.items():
        half = (0.8 if net in wide else TRACK) / 2
        box("met1", min(xs[net]) - 0.3, y - half, max(xs[net]) + 0.3, y + half)
        if net in ports:
            label(net, min(xs[net]) - 0.1, y)

    # thick-oxide marker from the first 5 V segment to the right edge
    bbox = cell.dbbox()
    start = min(s.left for r in rows for s in r.segments if not s.thin)
    box("hvi", start - 1.5, -2.6, bbox.right + 0.8, base_p + 2.6)
    return cell, tracks, base_p


# ----------------------------------------------------------------------------
# Predriver
# ----------------------------------------------------------------------------
# Fingers are at most 12 um wide, so every diffusion is within 15 um of its
# row's tap. gp and gn take three risers each.

NMOS = [
    device("XSN1", "n", 4,   0.5, 1, "gn_off gn vss"),
    device("XSN2", "n", 0.5, 8,   1, "p_on gp vss"),
    device("XSN3", "n", 2,   0.5, 1, "gp_off p_on vss"),
    device("XPA1", "n", 12,  0.5, 1, "p1 up pa1"),
    device("XPA2", "n", 12,  0.5, 1, "pa1 en_p pa2"),
    device("XPA3", "n", 12,  0.5, 1, "pa2 gn_off vss"),
    device("XPB1", "n", 10,  0.5, 2, "p2 p1 vss"),
    device("XPC1", "n", 9,   0.5, 4, "gp p2 vss"),
    device("XNA1", "n", 12,  0.5, 1, "n1 dn na1"),
    device("XNA2", "n", 12,  0.5, 1, "n1 brake na1"),
    device("XNA3", "n", 12,  0.5, 1, "na1 en_n na2"),
    device("XNA4", "n", 12,  0.5, 1, "na2 gp_off vss"),
    device("XNB1", "n", 6,   0.5, 1, "n2 n1 vss"),
    device("XNC1", "n", 10,  0.5, 1, "n3 n2 vss"),
    device("XND1", "n", 10,  0.5, 4, "gn n3 vss"),
]

PMOS = [
    device("XSP1", "p", 1,   2,   1, "gn_off gn vdd"),
    device("XSP2", "p", 10,  0.5, 1, "p_on gp vdd"),
    device("XSP3", "p", 4,   0.5, 1, "gp_off p_on vdd"),
    device("XPA4", "p", 12,  0.5, 1, "p1 up vdd"),
    device("XPA5", "p", 2,   0.5, 1, "p1 en_p vdd"),
    device("XPA6", "p", 2,   0.5, 1, "p1 gn_off vdd"),
    device("XPB2", "p", 8,   0.5, 4, "p2 p1 vdd"),
    device("XPC2", "p", 10,  0.5, 16, "gp p2 vdd"),
    device("XNA5", "p", 8,   0.5, 2, "na3 brake vdd"),
    device("XNA6", "p", 8,   0.5, 2, "n1 dn na3"),
    device("XNA7", "p", 2,   0.5, 1, "n1 en_n vdd"),
    device("XNA8", "p", 2,   0.5, 1, "n1 gp_off vdd"),
    device("XNB2", "p", 8,   0.5, 1, "n2 n1 vdd"),
    device("XNC2", "p", 12,  0.5, 2, "n3 n2 vdd"),
    device("XND2", "p", 10,  0.5, 4, "gn n3 vdd"),
]

PORTS = ("up", "dn", "en_p", "en_n", "brake", "gp", "gn")


def draw(name="predriver"):
    risers = {"gp": 3, "gn": 3}
    rows = (Row("n", [Segment("vss", NMOS)], risers), Row("p", [Segment("vdd", PMOS)], risers))
    return block(name, rows, PORTS, wide=("gp", "gn"))[0]


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/predriver.gds"
    draw()
    canvas.layout.write(gds)
    if len(sys.argv) > 2:
        canvas.picture(gds, sys.argv[2], ("licon", "mcon", "via", "nsdm", "psdm", "npc", "hvi"))
