# ============================================================================
# meas/stepcheck.py            damp bench at two maximum steps, one half the other
# ============================================================================
# Reads the post.log of every run folder under a signoff sim folder made with
# --at refine=1,2 (the bench's maximum step and half of it), pairs each run
# with the same case at twice the refinement, and prints how far the motional
# current after the stop edge (ring_damped_ua) moved when the step was halved.
# Exits 1 where it moved by LIMIT or more, and on any missing or unreadable run.

import os
import re
import sys

FIGURE = "ring_damped_ua"
LIMIT = 0.10


class StepError(Exception):
    pass


def read_post(path):
    figures = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise StepError(f"cannot read {path}: {error}") from error
    for line in lines:
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise StepError(f"{path}: unreadable line '{line.strip()}'")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise StepError(f"{path}: unreadable value '{match.group(2)}'") from error
    return figures


def split_case(name):
    """Refinement and the rest of a run folder's name, which names the case."""
    match = re.search(r"(^|_)refine_([0-9.]+)(_|$)", name)
    if not match:
        raise StepError(f"run folder {name} has no refine")
    case = (name[:match.start()] + match.group(1) + name[match.end():]).strip("_")
    return float(match.group(2)), case.replace("__", "_")


def pairs(folder):
    """{case: (coarse refinement, coarse figure, fine refinement, fine figure)}."""
    if not os.path.isdir(folder):
        raise StepError(f"no run folder {folder}")
    runs = {}
    for name in sorted(os.listdir(folder)):
        if not os.path.isdir(os.path.join(folder, name)):
            continue
        refine, case = split_case(name)
        figures = read_post(os.path.join(folder, name, "post.log"))
        if FIGURE not in figures:
            raise StepError(f"{name}: no {FIGURE}")
        runs.setdefault(case, []).append((refine, figures[FIGURE]))
    if not runs:
        raise StepError(f"no runs under {folder}")
    found = {}
    for case, steps in runs.items():
        steps.sort()
        if len(steps) != 2 or steps[1][0] != 2 * steps[0][0]:
            raise StepError(f"{case}: refine {[s[0] for s in steps]}, not N and 2N")
        found[case] = (steps[0][0], steps[0][1], steps[1][0], steps[1][1])
    return found


def change(coarse, fine):
    if fine <= 0:
        raise StepError(f"{FIGURE} at the finer step is {fine:g}, not positive")
    return abs(coarse - fine) / fine


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m meas.stepcheck FOLDER (the damp runs of signoff sim)", file=sys.stderr)
        return 2
    try:
        found = pairs(argv[1])
        failed = 0
        print(f"{'case':<28} {'refine':>6} {FIGURE:>15} {'refine':>6} {FIGURE:>15} {'change':>7}")
        for case, (n_coarse, coarse, n_fine, fine) in sorted(found.items()):
            moved = change(coarse, fine)
            verdict = "" if moved < LIMIT else f"  at least {LIMIT:.0%}"
            failed += moved >= LIMIT
            print(f"{case:<28} {n_coarse:>6g} {coarse:>15.4g} {n_fine:>6g} {fine:>15.4g} {moved:>7.2%}{verdict}")
    except StepError as error:
        print(f"stepcheck: {error}", file=sys.stderr)
        return 1
    print(f"stepcheck: {len(found) - failed} of {len(found)} cases moved by under {LIMIT:.0%}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
