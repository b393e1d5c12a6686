# ============================================================================
# core.py                      core layout, drawn with klayout.db
# ============================================================================

import sys

import klayout.db as db

import canvas
from canvas import box, label, square


# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------

def cuts(y1, y2, margin):
    count = max(1, int((y2 - y1 - 2 * margin + 0.17) / 0.34 + 1e-6))
    first = (y1 + y2) / 2 - (count - 1) * 0.17
    return [first + 0.34 * k for k in range(count)]


def mcon(x, y):
    square("li", x, y, 0.17)
    square("mcon", x, y, 0.17)
    square("met1", x, y, 0.29)


def via(x, y):
    square("via", x, y, 0.15)
    square("met1", x, y, 0.32)
    square("met2", x, y, 0.32)


def gate_contact(x, y, width=0.27):
    box("poly", x - width / 2, y - 0.165, x + width / 2, y + 0.165)
    square("licon", x, y, 0.17)
    box("li", x - 0.125, y - 0.165, x + 0.125, y + 0.165)


def tap(x1, y, x2, kind):
    box("tap", x1, y - 0.205, x2, y + 0.205)
    box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
    count = int((x2 - x1 - 0.24 + 0.17) / 0.34 + 1e-6)
    first = (x1 + x2) / 2 - (count - 1) * 0.17
    for k in range(count):
        square("licon", first + 0.34 * k, y, 0.17)
    box("li", x1, y - 0.085, x2, y + 0.085)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Each island is one half of one channel's device. The lower half of a
# section holds a half of both channels, a beside b, and the upper half is its
# mirror about the section's centre rail with a and b exchanged. Every matched
# device is therefore a cross-quad (a b / b a) about one point.
#
# A column "-" has no contacts (the NOR's series node). "vss/line2" is vss in
# the lower half and line2 in the upper, for the delay line's series halves.
# fb is the other channel's delayed.

#            stage       N devices      w     l     columns        gates        P devices      w     l     columns         gates
STAGES_18 = [
    ("dummy",   (None,         0.65, 0.15, "vss vss",      "vss"),     (None,         0.65, 0.15, "vddl vddl",    "vddl")),
    ("request", ("XMNR",       0.65, 0.3,  "vss reqb",     "req"),     ("XMPR",       0.65, 0.15, "vddl reqb",    "req")),
    ("nor",     ("XMNB XMNA",  0.65, 0.3,  "vss nor vss",  "fb reqb"), ("XMPB XMPA",  1.3,  0.15, "vddl - nor",   "fb reqb")),
    ("buffer",  ("XMN1",       0.65, 0.3,  "vss norb",     "nor"),     ("XMP1",       0.65, 0.15, "vddl norb",    "nor")),
    ("driver",  ("XMN2",       1.0,  0.15, "vss phase",    "norb"),    ("XMP2",       2.0,  0.15, "vddl phase",   "norb")),
    ("input",   ("XMNI",       0.5,  0.15, "vss inb",      "phase"),   ("XMPI",       1.0,  0.15, "vddl inb",     "phase")),
    ("line1",   ("XMND1",      0.42, 0.3,  "vss line1",    "phase"),   ("XMPD1",      0.42, 0.15, "vddl line1",   "phase")),
    ("dummy",   (None,         0.65, 0.15, "vss vss",      "vss"),     (None,         0.65, 0.15, "vddl vddl",    "vddl")),
]

# long stages of the delay line and its output stage, in a section of their own
# below; line2 and line3 are the slowest nodes, so their wires stay short
STAGES_DELAY = [
    ("dummy",   (None,         0.42, 0.15, "vss vss",      "vss"),     (None,         0.42, 0.15, "vddl vddl",    "vddl")),
    ("delayed", ("XMND4",      0.65, 0.3,  "vss delayed",  "line3"),   ("XMPD4",      0.65, 0.15, "vddl delayed", "line3")),
    ("line3",   ("XMND3",      0.42, 3,    "vss/line3 mid3", "line2"), ("XMPD3",      0.42, 6,    "vddl line3",   "line2")),
    ("line2",   ("XMND2",      0.42, 3,    "vss/line2 mid2", "line1"), ("XMPD2",      0.42, 6,    "vddl line2",   "line1")),
    ("dummy",   (None,         0.42, 0.15, "vss vss",      "vss"),     (None,         0.42, 0.15, "vddl vddl",    "vddl")),
]

# level shifter, latch pair in the middle and its buffers mirrored outside
STAGES_5 = [
    ("dummy",   (None,         1.5,  0.5,  "vss vss",      "vss"),     (None,         2.0,  0.5,  "vdd vdd",      "vdd")),
    ("outb",    ("XMC2N",      1.5,  0.5,  "vss outb vss", "mid mid"), ("XMC2P",      3.5,  0.5,  "vdd outb vdd", "mid mid")),
    ("mid",     ("XMC1N",      0.5,  0.5,  "vss mid",      "latchb"),  ("XMC1P",      1.0,  0.5,  "vdd mid",      "latchb")),
    ("latchb",  ("XMN1",       2.0,  0.5,  "vss latchb",   "phase"),   ("XMP1",       0.42, 1.0,  "vdd latchb",   "latch")),
    ("latch",   ("XMN2",       2.0,  0.5,  "vss latch",    "inb"),     ("XMP2",       0.42, 1.0,  "vdd latch",    "latchb")),
    ("midb",    ("XMB1N",      0.5,  0.5,  "vss midb",     "latch"),   ("XMB1P",      1.0,  0.5,  "vdd midb",     "latch")),
    ("out",     ("XMB2N",      1.5,  0.5,  "vss out vss",  "midb midb"), ("XMB2P",    3.5,  0.5,  "vdd out vdd",  "midb midb")),
    ("dummy",   (None,         1.5,  0.5,  "vss vss",      "vss"),     (None,         2.0,  0.5,  "vdd vdd",      "vdd")),
]

RAILS = ("vss", "vddl", "vdd")
PITCH = 0.55              # track pitch in a routing band
MARGIN = 0.45             # tallest diffusion to the nearest track
RAIL_P = 0.90             # centre rail to the p row
SPACE = 0.75              # least gap between two nets' pins on one track
LINK_PITCH = 0.6          # a net's two met2 links across a section's centre
LINK_SPACE = 2.0          # to the links of other nets, which would couple unevenly
HVTP_ENCLOSURE = 0.18     # hvtp.3, over the p diffusion on every side


class Section:
    def __init__(self, stages, gap, rail_n, block, hvt=False):
        self.rail_n = rail_n
        self.hvt = hvt
        self.islands = []
        x = 0.0
        for stage, nspec, pspec in stages:
            for slot in ((None,) if stage == "dummy" else (0, 1)):
                x = self.add(stage, slot, nspec, pspec, x, block) + gap
        self.width = x - gap
        self.maxw = {kind: max(i["w"] for i in self.islands if i["kind"] == kind) for kind in "np"}

    def add(self, stage, slot, nspec, pspec, x, block):
        count = len(nspec[4].split())
        offsets = [max(0.14 + spec[2] / 2, 0.38) for spec in (nspec, pspec)]
        if count > 1 or abs(offsets[0] - offsets[1]) < 0.5:
            offsets = [max(offsets)] * 2
        width = max(2 * offset * count + 0.3 for offset in offsets)
        centre = x + width / 2
        for kind, spec, offset in zip("np", (nspec, pspec), offsets):
            devices, w, l, columns, gates = spec
            gates = gates.split()
            devices = (devices.split() * count)[:count] if devices else [None] * count
            self.islands.append({
                "stage": stage, "kind": kind, "slot": slot, "w": w, "l": l, "block": block(stage),
                "hvt": self.hvt and kind == "p" and l < 1,
                "columns": [(centre + (k - count / 2) * 2 * offset, net) for k, net in enumerate(columns.split())],
                "gates": [(centre + (k - (count - 1) / 2) * 2 * offset, net, device)
                          for k, (net, device) in enumerate(zip(gates, devices))],
                "left": centre - offset * count - 0.15, "right": centre + offset * count + 0.15,
            })
        return x + width

    def shift(self, dx):
        dx = round(dx / 0.01) * 0.01
        for island in self.islands:
            island["columns"] = [(x + dx, net) for x, net in island["columns"]]
            island["gates"] = [(x + dx, net, device) for x, net, device in island["gates"]]
            island["left"] += dx
            island["right"] += dx
        self.left, self.right = self.islands[0]["left"], self.islands[-1]["right"]

    # pins of every net by (net, slot), from both halves
    def pins(self):
        pins = {}
        for island in self.islands:
            slot = island["slot"]
            for x, net in island["columns"]:
                for variant in set(net.split("/")):
                    if variant not in RAILS and variant != "-":
                        pins.setdefault(key(variant, slot), []).append(x)
            for x, net, _ in island["gates"]:
                if net not in RAILS:
                    pins.setdefault(key(net, slot), []).append(x)
        return pins

    # tracks: greedy, but a p gate that shares its gate column with an n gate
    # of another net must sit nearer the p row
    def route(self, spans):
        above, below = set(), {}
        for n_island, p_island in zip(self.islands[0::2], self.islands[1::2]):
            for (_, n_net, _), (_, p_net, _) in zip(n_island["gates"], p_island["gates"]):
                if n_net != p_net and n_net not in RAILS:
                    above.add(key(p_net, p_island["slot"]))
                    below[key(n_net, n_island["slot"])] = key(p_net, p_island["slot"])
        order = sorted(spans, key=lambda k: (k not in above, k in below, spans[k][0]))
        tracks, self.track = [], {}
        for net in order:
            lowest = self.track[below[net]] + 1 if net in below else 0
            x1, x2 = spans[net]
            index = lowest
            while index < len(tracks) and any(x1 < b + SPACE and a < x2 + SPACE for a, b in tracks[index]):
                index += 1
            if index == len(tracks):
                tracks.append([])
            tracks[index].append((x1, x2))
            self.track[net] = index
        self.spans = spans

        # rows and band, in the lower half, centre rail at 0
        self.p_far = -RAIL_P
        near = self.p_far - self.maxw["p"]
        self.y = {net: near - MARGIN - PITCH * index for net, index in self.track.items()}
        self.n_far = near - 2 * MARGIN - PITCH * (len(tracks) - 1) - self.maxw["n"]
        self.vss = self.n_far - self.rail_n
        self.band = (near - MARGIN + 0.205, near - MARGIN - PITCH * (len(tracks) - 1) - 0.205)


def key(net, slot):
    return ("delayed", 1 - slot) if net == "fb" else (net, slot)


def nop_or_ls(stage):
    return "ls" if stage == "input" else "nop"


# ----------------------------------------------------------------------------
# One half of a section
# ----------------------------------------------------------------------------

def island(section, item, upper, channels):
    kind, w, l = item["kind"], item["w"], item["l"]
    y = section.n_far + section.maxw["n"] - w if kind == "n" else section.p_far - section.maxw["p"]
    near, far = (y + w, y) if kind == "n" else (y, y + w)
    rail = section.vss if kind == "n" else 0.0
    slot = item["slot"]
    box("diff", item["left"], y, item["right"], y + w)

    for x, net in item["columns"]:
        net = net.split("/")[-1 if upper else 0]
        if net == "-":
            continue
        rows = cuts(y, y + w, 0.06)
        for row in rows:
            square("licon", x, row, 0.17)
        box("li", x - 0.085, min(rows) - 0.165, x + 0.085, max(rows) + 0.165)
        target = rail if net in RAILS else section.y[key(net, slot)]
        box("li", x - 0.085, y + w / 2, x + 0.085, target + (0.085 if target > y else -0.085))
        if net not in RAILS:
            mcon(x, target)

    stem = min(l, 0.5)
    for x, net, device in item["gates"]:
        box("poly", x - l / 2, y - 0.13, x + l / 2, y + w + 0.13)
        if net in RAILS:
            pad = far + (0.33 if kind == "p" else -0.33)
            box("poly", x - l / 2, far, x + l / 2, pad)
            gate_contact(x, pad)
            box("li", item["columns"][0][0], pad - 0.165, item["columns"][-1][0], pad + 0.165)
            square("npc", x, pad, 0.41)
            continue
        target = section.y[key(net, slot)]
        box("poly", x - stem / 2, near, x + stem / 2, target)
        gate_contact(x, target, max(0.27, stem))
        mcon(x, target)
        label(f"{item['block']}.{device}_{channels[slot]}", x, y + w / 2, "device")


def half(section, centre, upper):
    canvas.place = db.DCplxTrans(1, 0, upper, 0, centre)
    channels = ("b", "a") if upper else ("a", "b")
    for item in section.islands:
        island(section, item, upper, channels)
    for net, (x1, x2) in section.spans.items():
        y = section.y[net]
        box("met1", x1 - 0.145, y - 0.145, x2 + 0.145, y + 0.145)

    # implants and the gate-contact band
    left, right = section.left, section.right
    box("psdm", left - 0.125, section.p_far + 0.125, right + 0.125, section.p_far - section.maxw["p"] - 0.125)
    box("nsdm", left - 0.125, section.n_far - 0.125, right + 0.125, section.n_far + section.maxw["n"] + 0.125)
    box("npc", left, section.band[0], right, section.band[1])

    # High-threshold implant over each run of short PMOS. The L = 6 delay PMOS
    # stay at standard threshold and keep the hvtp.4 spacing to these runs.
    bottom = section.p_far - section.maxw["p"] - HVTP_ENCLOSURE
    runs = []
    for item in (i for i in section.islands if i["kind"] == "p"):
        if not item["hvt"]:
            runs.append(None)
        elif runs and runs[-1]:
            runs[-1][1] = item["right"]
        else:
            runs.append([item["left"], item["right"]])
    for x1, x2 in filter(None, runs):
        box("hvtp", x1 - HVTP_ENCLOSURE, bottom, x2 + HVTP_ENCLOSURE, section.p_far + HVTP_ENCLOSURE)
    canvas.place = db.DCplxTrans()


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

def draw(name="core"):
    cell = canvas.new_cell(name)
    delay = Section(STAGES_DELAY, 0.5, 0.905, nop_or_ls, hvt=True)
    low = Section(STAGES_18, 0.5, 0.905, nop_or_ls, hvt=True)
    high = Section(STAGES_5, 0.6, 1.045, lambda stage: "ls")
    sections = (delay, low, high)

    for section in sections:
        section.shift(-section.width / 2)
    edge = (min(s.left for s in sections) - 0.6, max(s.right for s in sections) + 0.6)

    # Links: each net of channel a runs from the lower half's first slot to the
    # upper half's second slot, and b the other way, on met2 of equal length.
    # A net's two links are placed side by side and away from other links, so
    # that both see the same neighbours, and channel a takes the left link of
    # every other net, so that what the two links still cross differently
    # averages out between the channels.
    pins = {section: section.pins() for section in sections}
    for (net, slot), xs in pins[low].items():
        if net == "req":
            xs.append(low.left - 0.6)
    for (net, slot), xs in pins[high].items():
        if net == "out":
            xs.append(high.right + 0.6)
    nets = sorted({net for section in pins for net, _ in pins[section]})
    straps = (edge[0] - 1.2, edge[0] - 0.6, edge[1] + 0.6, edge[1] + 1.2)
    links, used = {}, [(x, sections) for x in straps]
    for index, net in enumerate(nets):
        where = [s for s in sections if (net, 0) in pins[s]]
        ranges = [(min(pins[s][net, slot]), max(pins[s][net, slot])) for s in where for slot in (0, 1)]
        middle = (max(r[0] for r in ranges) + min(r[1] for r in ranges)) / 2
        for step in range(800):
            x = round(round(middle / 0.01) * 0.01 + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1), 3)
            if all(abs(x + dx - u) >= LINK_SPACE for u, others in used if set(others) & set(where) for dx in (0, LINK_PITCH)):
                break
        for channel, dx in zip("ab" if index % 2 else "ba", (0, LINK_PITCH)):
            used.append((x + dx, where))
            links[net, channel] = (x + dx, where)
            for s in where:
                for slot in (0, 1):
                    pins[s][net, slot].append(x + dx)
    for section in sections:
        section.route({net: (min(xs), max(xs)) for net, xs in pins[section].items()})

    # sections stacked on their shared vss rails
    centres = {delay: 0.0}
    centres[low] = -delay.vss - low.vss
    centres[high] = centres[low] - low.vss - high.vss
    for section in sections:
        for upper in (False, True):
            half(section, centres[section], upper)

    # A link reaches as far into the upper half of a section as into the lower
    # half, so that it crosses the same shapes twice, once as a's and once as
    # b's. One that joins two sections spans both whole.
    for (net, channel), (x, where) in links.items():
        first, second = ((net, 0), (net, 1)) if channel == "a" else ((net, 1), (net, 0))
        for s in where:
            via(x, centres[s] + s.y[first])
            via(x, centres[s] - s.y[second])
        if len(where) == 1:
            depth = max(-where[0].y[net, slot] for slot in (0, 1)) + 0.16
        else:
            depth = -where[0].vss
        bottom, top = centres[where[0]] - depth, centres[where[-1]] + depth if len(where) == 1 else centres[where[-1]] - where[-1].vss
        box("met2", x - 0.16, bottom, x + 0.16, top)

    # rails, taps, straps and wells
    vss = [delay.vss] + [centres[s] - s.vss for s in sections]
    vddl = [centres[delay], centres[low]]
    for y in vss:
        tap(edge[0], y, edge[1], "p")
    for section in sections:
        tap(section.left, centres[section], section.right, "n")
    rails = [(y, edge[0], edge[1], edge[0] - 0.9, edge[1] + 0.9) for y in vss]
    rails += [(centres[s], s.left, s.right, edge[0] - 1.5, edge[1] + 1.5) for s in (delay, low)]
    rails += [(centres[high], high.left, high.right, high.left - 0.3, high.right + 0.3)]
    for y, x1, x2, metal1, metal2 in rails:
        box("met1", metal1, y - 0.3, metal2, y + 0.3)
        count = int((x2 - x1 - 0.6) / 0.68) + 1
        for k in range(count):
            mcon((x1 + x2) / 2 + 0.68 * (k - (count - 1) / 2), y)
    for x, ys in zip(straps, (vddl, vss, vss, vddl)):
        for y in ys:
            via(x, y)
        box("met2", x - 0.16, min(ys), x + 0.16, max(ys))
    for section in sections:
        reach = RAIL_P + section.maxw["p"] + 0.4
        box("nwell", section.left - 0.4, centres[section] - reach, section.right + 0.4, centres[section] + reach)
    box("hvi", high.left - 0.5, centres[high] + high.vss + 0.495, high.right + 0.5, centres[high] - high.vss - 0.495)

    # ports and probe points, on the lower halves' tracks
    for slot, channel in enumerate("ab"):
        label("req_" + channel, low.left - 0.6, centres[low] + low.y["req", slot])
        label("phase_" + channel, high.right + 0.6, centres[high] + high.y["out", slot])
        label("phase18_" + channel, low.spans["phase", slot][0], centres[low] + low.y["phase", slot])
        label("delayed_" + channel, low.spans["delayed", slot][1], centres[low] + low.y["delayed", slot])
    label("vddl", 0, centres[low])
    label("vss", 0, centres[low] + low.vss)
    label("vdd", high.left, centres[high])
    return cell


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
    draw()
    canvas.layout.write(gds)
    if len(sys.argv) > 2:
        canvas.picture(gds, sys.argv[2], ("licon", "mcon", "nsdm", "psdm", "npc", "hvi", "device"))
