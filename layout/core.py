# ============================================================================
# core.py                      core layout, drawn with klayout.db
# ============================================================================

import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li":    (67, 20), "mcon":  (67, 44), "met1": (68, 20),
    "via":   (68, 44), "met2":  (69, 20), "label": (68, 5),  "nsdm": (93, 44),
    "psdm":  (94, 20), "npc":   (95, 20), "hvi":   (75, 20),
}

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
cell = None
place = db.DCplxTrans()


def new_cell(name):
    global cell
    cell = layout.create_cell(name)
    return cell


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

def box(name, x1, y1, x2, y2):
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer[name]).insert(place * shape)


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(text, x, y):
    cell.shapes(layer["label"]).insert(db.DText(text, db.DTrans(place * db.DPoint(x, y))))


def cuts(y1, y2, margin):
    count = max(1, int((y2 - y1 - 2 * margin + 0.17) / 0.34 + 1e-6))
    first = (y1 + y2) / 2 - (count - 1) * 0.17
    return [first + 0.34 * k for k in range(count)]


# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------

def mcon(x, y):
    square("li", x, y, 0.17)
    square("mcon", x, y, 0.17)
    square("met1", x, y, 0.29)


def via(x, y):
    square("via", x, y, 0.15)
    square("met1", x, y, 0.32)
    square("met2", x, y, 0.32)


def gate_contact(x, y):
    box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    square("licon", x, y, 0.17)
    box("li", x - 0.125, y - 0.165, x + 0.125, y + 0.165)


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

def span(l, fingers):
    return 0.58 + fingers * l + (fingers - 1) * 0.28


def mos(x, y, w, l, fingers=1, contacted=None):
    pitch = l + 0.28
    right = x + span(l, fingers)
    box("diff", x, y, right, y + w)
    columns = [x + 0.15 + k * pitch for k in range(fingers + 1)]
    gates = [x + 0.29 + l / 2 + k * pitch for k in range(fingers)]
    for gate in gates:
        box("poly", gate - l / 2, y - 0.13, gate + l / 2, y + w + 0.13)
    for k, column in enumerate(columns):
        if contacted is not None and k not in contacted:
            continue
        rows = cuts(y, y + w, 0.06)
        for row in rows:
            square("licon", column, row, 0.17)
        box("li", column - 0.085, min(rows) - 0.165, column + 0.085, max(rows) + 0.165)
    return columns, gates, right


def tap(x1, y1, x2, y2, kind):
    box("tap", x1, y1, x2, y2)
    box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    yc = (y1 + y2) / 2
    count = int((x2 - x1 - 0.24 + 0.17) / 0.34 + 1e-6)
    first = (x1 + x2) / 2 - (count - 1) * 0.17
    for k in range(count):
        square("licon", first + 0.34 * k, yc, 0.17)
    box("li", x1, yc - 0.085, x2, yc + 0.085)


# ----------------------------------------------------------------------------
# Floorplan of channel A, below the centre line
# ----------------------------------------------------------------------------
# Channel B is channel A turned 180 degrees about the cell's centre, so every
# device, route and label of one channel has an exact twin in the other.

RAIL = {"vddl": 0.0, "vss": -7.255, "vdd": -18.055}

ROWS = {
    #        edge     aligned   band
    "n18": (-6.35,  "bottom", "up"),
    "p18": (-0.90,  "top",    "down"),
    "n5":  (-8.30,  "top",    "down"),
    "p5":  (-13.80, "top",    "up"),
}

TRACKS = {
    "18": {"nor": -3.90, "inb": -3.90,
           "fb": -4.45, "phase": -4.45, "line2": -4.45, "delayed": -4.45,
           "req": -5.00, "reqb": -5.00, "norb": -5.00, "line1": -5.00, "line3": -5.00},
    "5":  {"phase": -10.70, "inb": -11.25, "mid": -11.80, "midb": -11.80,
           "out": -12.35, "outb": -12.35, "latchb": -12.90, "latch": -13.45},
}

# A column net "-" is left without contacts (the NOR's series node), and "."
# leaves that column without diffusion in the row.

# non-overlap cell and shifter input inverter, N and P sharing each gate column
#            stage        l     N w   N columns              N gates        P w   P columns              P gates        pads
STAGES_18 = [
    ("dummy",     0.15, 0.65, "vss vss",               "vss",         1.3,  "vddl vddl",             "vddl",        {}),
    ("request",   0.15, 0.65, "vss reqb",              "req",         1.3,  "vddl reqb",             "req",         {"req": 0}),
    ("nor",       0.15, 0.65, "vss nor vss",           "fb reqb",     2.6,  "vddl - nor",            "fb reqb",     {"fb": 0, "reqb": 2}),
    ("buffer",    0.15, 0.65, "vss norb",              "nor",         1.3,  "vddl norb",             "nor",         {"nor": 0}),
    ("driver",    0.15, 1.0,  "phase vss phase",       "norb norb",   2.0,  "phase vddl phase",      "norb norb",   {"norb": 1}),
    ("input",     0.15, 1.0,  "vss inb",               "phase",       2.0,  "vddl inb",              "phase",       {"phase": 0}),
    ("line1",     0.15, 0.42, "vss line1",             "phase",       0.84, "vddl line1",            "phase",       {"phase": 0}),
    ("line2",     6.0,  0.42, "vss line2",             "line1",       0.84, "vddl line2",            "line1",       {"line1": 0}),
    ("line3",     6.0,  0.42, "vss line3",             "line2",       0.84, "vddl line3",            "line2",       {"line2": 0}),
    ("delayed",   0.15, 0.65, "vss delayed",           "line3",       1.3,  "vddl delayed",          "line3",       {"line3": 0}),
    ("dummy",     0.15, 0.65, "vss vss",               "vss",         1.3,  "vddl vddl",             "vddl",        {}),
]

# level shifter, latch pair in the middle and its buffers mirrored outside
STAGES_5 = [
    ("dummy",     0.5,  1.5,  "vss vss",               "vss",         2.0,  "vdd vdd",               "vdd",         {}),
    ("outb",      0.5,  1.5,  "vss outb vss outb vss", "mid " * 4,    3.5,  "vdd outb vdd outb vdd", "mid " * 4,    {"mid": 4}),
    ("mid",       0.5,  1.0,  "mid vss",               "latchb",      2.0,  "mid vdd",               "latchb",      {"latchb": 1}),
    ("latchb",    0.5,  2.0,  "vss latchb vss",        "phase phase", 0.42, "vdd latchb",            "latch",       {"phase": 2, "latch": 0}),
    ("latch",     0.5,  2.0,  "vss latch vss",         "inb inb",     0.42, ". latch vdd",           "latchb",      {"inb": 0, "latchb": 2}),
    ("midb",      0.5,  1.0,  "vss midb",              "latch",       2.0,  "vdd midb",              "latch",       {"latch": 0}),
    ("out",       0.5,  1.5,  "vss out vss out vss",   "midb " * 4,   3.5,  "vdd out vdd out vdd",   "midb " * 4,   {"midb": 0}),
    ("dummy",     0.5,  1.5,  "vss vss",               "vss",         2.0,  "vdd vdd",               "vdd",         {}),
]

GAP_18 = 0.5
GAP_5 = 0.6
START_5 = -12.59          # shifter input gates sit just right of the two met2 drops
VSS_TOP = -7.05           # p-tap between the 1.8 V and 5 V n rows
VDD_TOP = -17.85          # n-tap below the 5 V p row
NWELL_18 = -3.75
NWELL_5 = (-13.47, -18.59)
HVI_TOP = -7.75


# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------

def island(x, row, w, l, nets, gates, pads, pins, band):
    edge, aligned, facing = ROWS[row]
    offset = nets.index(next(net for net in nets if net != "."))
    nets = nets[offset:]
    x += offset * (l + 0.28)
    y = edge if aligned == "bottom" else edge - w
    near, far = (y + w, y) if facing == "up" else (y, y + w)
    columns, gate_xs, right = mos(x, y, w, l, len(gates), [k for k, n in enumerate(nets) if n != "-"])
    step = 1 if facing == "up" else -1
    dummy_pad = far - 0.33 * step

    # contacts to the rails and tracks
    for column, net in zip(columns, nets):
        if net == "-":
            continue
        target = RAIL[net] if net in RAIL else TRACKS[band][net]
        box("li", column - 0.085, y + w / 2, column + 0.085, target + 0.085 * (1 if target > y else -1))
        if net not in RAIL:
            mcon(column, target)
            pins.setdefault(net, []).append(column)

    # gates, dummies tied to their rail
    for net in dict.fromkeys(gates):
        xs = [g for g, n in zip(gate_xs, gates) if n == net]
        if net in RAIL:
            box("poly", min(xs) - l / 2, far, max(xs) + l / 2, dummy_pad)
            gate_contact(xs[0], dummy_pad)
            box("li", columns[0], dummy_pad - 0.165, columns[-1], dummy_pad + 0.165)
            square("npc", xs[0], dummy_pad, 0.41)
            continue
        target = TRACKS[band][net]
        pad = columns[pads[net] - offset]

        # A long gate leaves its diffusion by a 0.5 stem at the pad's side, to
        # keep field poly off the delay line's nodes.
        stem = min(l, 0.5)
        stems = [g + (l - stem) / 2 * (1 if pad > g else -1) for g in xs]
        for x_stem in stems:
            box("poly", x_stem - stem / 2, near, x_stem + stem / 2, target)
        box("poly", min(stems + [pad]) - stem / 2, target - 0.165, max(stems + [pad]) + stem / 2, target + 0.165)
        gate_contact(pad, target)
        mcon(pad, target)
        pins.setdefault(net, []).append(pad)
    return columns, right


def stage_row(x, stages, gap, rows, band, pins):
    placed = {}
    for name, l, nw, ncols, ngates, pw, pcols, pgates, pads in stages:
        placed[name], right = island(x, rows[0], nw, l, ncols.split(), ngates.split(), pads, pins, band)
        island(x, rows[1], pw, l, pcols.split(), pgates.split(), pads, pins, band)
        x = right + gap
    return placed, x - gap


def route(tracks, pins, extra=()):
    for net, x in extra:
        pins.setdefault(net, []).append(x)
    for net, xs in pins.items():
        y = tracks[net]
        box("met1", min(xs) - 0.145, y - 0.145, max(xs) + 0.145, y + 0.145)


# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

def channel(suffix):
    width = sum(span(stage[1], len(stage[4].split())) + GAP_18 for stage in STAGES_18) - GAP_18
    left = -width / 2
    pins18, pins5 = {}, {}
    cols18, right = stage_row(left, STAGES_18, GAP_18, ("n18", "p18"), "18", pins18)
    _, right5 = stage_row(START_5, STAGES_5, GAP_5, ("n5", "p5"), "5", pins5)
    edge = right + 1.5

    # met2 drops to the shifter, and delayed across the centre to the other fb
    x_phase = (cols18["input"][1] + cols18["line1"][0]) / 2
    x_inb = cols18["input"][0]
    x_cross = cols18["delayed"][1] + 0.4
    drops = [(x_phase, TRACKS["18"]["phase"], TRACKS["5"]["phase"]),
             (x_inb, TRACKS["18"]["inb"], TRACKS["5"]["inb"]),
             (x_cross, TRACKS["18"]["delayed"], -TRACKS["18"]["fb"])]
    for x, y1, y2 in drops:
        via(x, y1)
        via(x, y2)
        box("met2", x - 0.16, y1, x + 0.16, y2)
    via(-x_cross, TRACKS["18"]["fb"])

    route(TRACKS["18"], pins18, [("phase", x_phase), ("inb", x_inb), ("delayed", x_cross),
                                 ("fb", -x_cross), ("req", -edge)])
    route(TRACKS["5"], pins5, [("phase", x_phase), ("inb", x_inb), ("out", edge)])

    # rails, taps and straps to the other channel's rails
    tap(left, -0.205, right, 0.205, "n")
    tap(left, VSS_TOP - 0.41, right, VSS_TOP, "p")
    tap(left, VDD_TOP - 0.41, right, VDD_TOP, "n")
    for net, reach, strap in (("vddl", 0.3, None), ("vss", 0.85, 0.6), ("vdd", 1.55, 1.3)):
        y = RAIL[net]
        box("met1", left - reach, y - 0.3, right + reach, y + 0.3)
        for k in range(int(right / 0.68) + 1):
            mcon(k * 0.68, y)
            mcon(-k * 0.68, y)
        if strap:
            via(left - strap, y)
            via(left - strap, -y)
            box("met2", left - strap - 0.16, y, left - strap + 0.16, -y)

    # wells, implants and the thick-oxide marker
    box("nwell", left - 0.4, NWELL_18, right + 0.4, 0)
    box("nwell", left - 0.4, NWELL_5[0], right + 0.4, NWELL_5[1])
    box("hvi", left - 0.5, HVI_TOP, right + 0.5, NWELL_5[1])
    rows = (("n18", "nsdm", STAGES_18, 2, left, right), ("p18", "psdm", STAGES_18, 5, left, right),
            ("n5", "nsdm", STAGES_5, 2, START_5, right5), ("p5", "psdm", STAGES_5, 5, START_5, right5))
    for row, implant, stages, column, x1, x2 in rows:
        y1, aligned, _ = ROWS[row]
        y2 = y1 + max(stage[column] for stage in stages) * (1 if aligned == "bottom" else -1)
        box(implant, x1 - 0.125, min(y1, y2) - 0.125, x2 + 0.125, max(y1, y2) + 0.125)
    band = lambda ys: box("npc", left, min(ys) - 0.205, right, max(ys) + 0.205)
    band(TRACKS["18"].values())
    band(TRACKS["5"].values())

    # ports and probe points
    label("req_" + suffix, -edge, TRACKS["18"]["req"])
    label("phase_" + suffix, edge, TRACKS["5"]["out"])
    label("delayed_" + suffix, x_cross, TRACKS["18"]["delayed"])
    label("phase18_" + suffix, x_phase, TRACKS["18"]["phase"])
    if suffix == "a":
        label("vddl", 0, RAIL["vddl"])
        label("vss", 0, RAIL["vss"])
        label("vdd", 0, RAIL["vdd"])


def draw(name="core"):
    global place
    new_cell(name)
    for suffix, turn in (("a", 0), ("b", 180)):
        place = db.DCplxTrans(1, turn, False, 0, 0)
        channel(suffix)
    place = db.DCplxTrans()
    return cell


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    hidden = [LAYERS[name] for name in ("licon", "mcon", "nsdm", "psdm", "npc", "hvi")]
    node = view.begin_layers()
    while not node.at_end():
        if (node.current().source_layer, node.current().source_datatype) in hidden:
            node.current().visible = False
        node.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 640, 820)


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
    draw()
    layout.write(gds)
    if len(sys.argv) > 2:
        picture(gds, sys.argv[2])
