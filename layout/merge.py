# ============================================================================
# merge.py                     parallel fingers of an extraction as one
# ============================================================================

import re
import sys
from collections import defaultdict

JUNCTIONS = (("ad", "as"), ("pd", "ps"))
SUMMED = ("ad", "pd", "as", "ps", "w")


def parse(card):
    words = card.split()
    sizes = dict(word.split("=", 1) for word in words if "=" in word)
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) != 5 or not {"w", "l"} <= set(sizes) or not set(SUMMED) <= set(sizes):
        raise ValueError(f"unreadable transistor card: {card}")
    return words[0], nodes[:-1], nodes[-1], sizes


def merge(text):
    """The netlist with every set of parallel transistors as one device of nf fingers.

    Fingers are parallel when they are in one subcircuit and gate, body,
    model and length agree and the source and drain nets agree in either
    order. Widths, junction areas and perimeters add up; resistors,
    capacitors and every other card are kept in place.
    """
    cards = re.sub(r"\n\+", " ", text).splitlines()
    groups, kept, scope = defaultdict(list), [], 0
    for card in cards:
        if card.lower().startswith((".subckt", ".ends")):
            scope += 1
        if not card.startswith("X") or "fet" not in card:
            kept.append(card)
            continue
        name, (drain, gate, source, body), model, sizes = parse(card)
        if source < drain:
            drain, source = source, drain
            for inner, outer in JUNCTIONS:
                sizes[inner], sizes[outer] = sizes[outer], sizes[inner]
        key = (scope, drain, gate, source, body, model, sizes["l"])
        if key not in groups:
            kept.append(key)
        groups[key].append((name, sizes))

    merged = []
    for card in kept:
        if not isinstance(card, tuple):
            merged.append(card)
            continue
        _, drain, gate, source, body, model, length = card
        fingers = groups[card]
        total = {field: sum(float(sizes[field]) for _, sizes in fingers) for field in SUMMED}
        sizes = " ".join(f"{field}={total[field]:.6g}" for field in SUMMED)
        merged.append(f"{fingers[0][0]} {drain} {gate} {source} {body} {model} {sizes} l={length} nf={len(fingers)}")
    return "\n".join(merged) + "\n"


if __name__ == "__main__":
    source, target = sys.argv[1:3]
    with open(source) as extracted:
        text = extracted.read()
    if "extracted by Magic" not in text.splitlines()[0]:
        sys.exit(f"{source}: not a Magic extraction")
    with open(target, "w") as out:
        out.write(merge(text).replace("extracted by Magic", "extracted by Magic, parallel fingers merged", 1))
