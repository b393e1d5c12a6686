# ============================================================================
# test_merge.py                merging of parallel extracted fingers
# ============================================================================

import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location("merge", Path(__file__).parent.parent / "layout" / "merge.py")
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)

EXTRACTED = """* leg, extracted by Magic
.subckt leg g out vdd vss
X0 out g vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=25 pd=51 as=50 ps=102 w=50 l=0.5
X1 vss g out vss sky130_fd_pr__nfet_g5v0d10v5 ad=25 pd=51 as=25 ps=51
+ w=50 l=0.5
X2 out g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=1 l=0.5
X3 out g vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=1 l=1
X4 out vss sky130_fd_pr__res_generic_po w=50 l=112
X5 out vss sky130_fd_pr__res_generic_po w=50 l=112
Cw0 out vss 1e-15
.ends leg
"""


def cards():
    return {line.split()[0]: line for line in merge.merge(EXTRACTED).splitlines() if line.startswith(("X", "C"))}


def test_parallel_fingers_become_one_device():
    card = cards()["X0"]
    assert "w=100 " in card and card.endswith("nf=2")
    assert "ad=50 pd=102 as=75 ps=153" in card
    assert "X1" not in cards()


def test_other_devices_are_kept():
    found = cards()
    assert {"X2", "X3", "X4", "X5", "Cw0"} <= set(found)
    assert found["X3"].endswith("l=1 nf=1")


def test_fingers_of_two_subcircuits_stay_apart():
    text = """* two cells, extracted by Magic
.subckt first a y vdd vss
X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=1 l=0.15
.ends first
.subckt second a y vdd vss
X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=1 l=0.15
X1 vss a y vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=1 ps=4 w=2 l=0.15
.ends second
"""
    lines = [line for line in merge.merge(text).splitlines() if line.startswith("X")]
    assert len(lines) == 2
    assert lines[0].endswith("w=1 l=0.15 nf=1")
    assert "ad=5 pd=14 as=2 ps=8 w=3 l=0.15 nf=2" in lines[1]


def test_junctions_follow_the_drain_in_either_order():
    first = "X0 vss g out vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=2 as=3 ps=4 w=5 l=0.5"
    second = "X1 out g vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=10 pd=20 as=30 ps=40 w=7 l=0.5"
    for pair in ((first, second), (second, first)):
        card = [line for line in merge.merge("\n".join(pair)).splitlines() if line.startswith("X")]
        assert len(card) == 1
        assert "out g vss vss" in card[0]
        assert "ad=13 pd=24 as=31 ps=42 w=12 l=0.5 nf=2" in card[0]


def test_unreadable_card_fails():
    try:
        merge.merge("X0 out g vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=2 as=3 ps=4 l=0.5\n")
    except ValueError as error:
        assert "unreadable" in str(error)
    else:
        raise AssertionError("a card without w was merged")
