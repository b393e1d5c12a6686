# ============================================================================
# merge.py                     parallel fingers of an extraction as one
# ============================================================================

import re
import sys
from collections import defaultdict

JUNCTIONS = (("ad", "as"), ("pd", "ps"))


def parse(card):
    words = card.split()
    sizes = dict(word.split("=", 1) for word in words if "=" in word)
    nodes = [word for word in words[1:] if "=" not in word]
    return words[0], nodes[:-1], nodes[-1], sizes


def merge(text):
    """The netlist with every set of parallel transistors as one device of nf fingers.

    Fingers are parallel when gate, body, model and length agree and the
    source and drain nets agree in either order. Widths, junction areas and
    perimeters add up; resistors, capacitors and every other card are kept.
    """
    cards = re.sub(r"\n\+", " ", text).splitlines()
    groups, order, kept = defaultdict(list), [], []
    for card in cards:
        if not card.startswith("X") or "fet" not in card:
            kept.append(card)
            continue
        name, (drain, gate, source, body), model, sizes = parse(card)
        if source < drain:
            drain, source = source, drain
            for inner, outer in JUNCTIONS:
                sizes[inner], sizes[outer] = sizes[outer], sizes[inner]
        key = (drain, gate, source, body, model, sizes["l"])
        if key not in groups:
            order.append(key)
            kept.append(key)
        groups[key].append((name, sizes))

    merged = []
    for card in kept:
        if not isinstance(card, tuple):
            merged.append(card)
            continue
        drain, gate, source, body, model, length = card
        fingers = groups[card]
        total = {field: sum(float(sizes[field]) for _, sizes in fingers) for field in ("ad", "pd", "as", "ps", "w")}
        sizes = " ".join(f"{field}={total[field]:.6g}" for field in ("ad", "pd", "as", "ps", "w"))
        merged.append(f"{fingers[0][0]} {drain} {gate} {source} {body} {model} {sizes} l={length} nf={len(fingers)}")
    return "\n".join(merged) + "\n"


if __name__ == "__main__":
    source, target = sys.argv[1:3]
    with open(source) as extracted:
        text = extracted.read()
    with open(target, "w") as out:
        out.write(merge(text).replace("extracted by Magic", "extracted by Magic, parallel fingers merged", 1))
