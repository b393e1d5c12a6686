# ============================================================================
# tests/test_centroid.py       common centroid of the drawn core
# ============================================================================

import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
DIFF = (65, 20)
POLY = (66, 20)
DEVICE = (236, 0)

# every matched device of a channel, by block and schematic name
MATCHED = [
    "nop.XMNR", "nop.XMPR", "nop.XMNA", "nop.XMNB", "nop.XMPA", "nop.XMPB",
    "nop.XMN1", "nop.XMP1", "nop.XMN2", "nop.XMP2",
    "nop.XMND1", "nop.XMPD1", "nop.XMND2", "nop.XMPD2", "nop.XMND3", "nop.XMPD3",
    "nop.XMND4", "nop.XMPD4",
    "ls.XMNI", "ls.XMPI", "ls.XMN1", "ls.XMN2", "ls.XMP1", "ls.XMP2",
    "ls.XMB1N", "ls.XMB1P", "ls.XMB2N", "ls.XMB2P", "ls.XMC1N", "ls.XMC1P", "ls.XMC2N", "ls.XMC2P",
]


def region(layout, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index))


def moments(polygon):
    """Area and first moments of a polygon, exact, in dbu."""
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    area = mx = my = 0
    for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]):
        cross = x1 * y2 - x2 * y1
        area += cross
        mx += (x1 + x2) * cross
        my += (y1 + y2) * cross
    return Fraction(area, 2), Fraction(mx, 6), Fraction(my, 6)


def gates(path):
    """Gate polygons (poly AND diff) of every labelled device half."""
    if not Path(path).is_file():
        raise FileNotFoundError(path)
    layout = db.Layout()
    layout.read(str(path))
    if layout.dbu != 0.001 or layout.top_cell() is None:
        raise ValueError(f"{path}: not the core's layout")
    gate = (region(layout, POLY) & region(layout, DIFF)).merged()
    found = {}
    index = layout.find_layer(*DEVICE)
    texts = layout.top_cell().begin_shapes_rec(index) if index is not None else []
    for shape in texts:
        if not shape.shape().is_text():
            continue
        text = shape.shape().text.transformed(shape.trans())
        point = db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
        hits = list(gate.interacting(db.Region(point)).each())
        if len(hits) != 1:
            raise ValueError(f"{text.string} at ({text.x}, {text.y}) lies on {len(hits)} gates")
        found.setdefault(text.string, []).append(hits[0])
    if not found:
        raise ValueError(f"{path}: no labelled gates")
    return found


def offsets(path):
    """Centroid of channel a less that of channel b, in nm, for every matched device."""
    found = gates(path)
    result = {}
    for device in MATCHED:
        centres = []
        for channel in "ab":
            halves = found.get(f"{device}_{channel}", [])
            if len(halves) < 2:
                raise ValueError(f"{device}_{channel}: {len(halves)} gate halves drawn")
            area = mx = my = 0
            for polygon in halves:
                a, x, y = moments(polygon)
                area, mx, my = area + a, mx + x, my + y
            centres.append((mx / area, my / area, area, len(halves)))
        (xa, ya, area_a, count_a), (xb, yb, area_b, count_b) = centres
        if area_a != area_b or count_a != count_b:
            raise ValueError(f"{device}: channels differ in gate area or count")
        result[device] = (float(xa - xb), float(ya - yb))
    return result


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("core") / "core.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "core.py"), str(path)], check=True, cwd=ROOT)
    return path


def test_pairs_share_centroid(drawn):
    result = offsets(drawn)
    print(f"\n{'device':12s} {'dx (nm)':>8s} {'dy (nm)':>8s}")
    for device, (dx, dy) in result.items():
        print(f"{device:12s} {dx:8.1f} {dy:8.1f}")
    assert set(result) == set(MATCHED)
    assert all(abs(dx) < 1 and abs(dy) < 1 for dx, dy in result.values())


def test_missing_layout(tmp_path):
    with pytest.raises(FileNotFoundError):
        offsets(tmp_path / "core.gds")


def test_garbled_layout(drawn, tmp_path):
    garbled = tmp_path / "core.gds"
    data = drawn.read_bytes()
    garbled.write_bytes(data[:len(data) // 3] + b"\x55" * 4096)
    with pytest.raises(Exception):
        offsets(garbled)


def test_half_moved_out_of_place(drawn, tmp_path):
    layout = db.Layout()
    layout.read(str(drawn))
    top = layout.top_cell()
    half = gates(drawn)["nop.XMNR_a"][0].bbox()

    # shift one half of XMNR in channel a, diffusion, gate and label, by 0.2 um
    move = db.Trans(200, 0)
    for number in (DIFF, POLY, DEVICE):
        shapes = top.shapes(layout.find_layer(*number))
        for shape in list(shapes.each()):
            if shape.bbox().overlaps(half) or (shape.is_text() and half.contains(shape.bbox().center())):
                shape.transform(move)
    moved = tmp_path / "core.gds"
    layout.write(str(moved))

    result = offsets(moved)
    assert abs(result["nop.XMNR"][0]) >= 1
    assert all(abs(dx) < 1 and abs(dy) < 1 for device, (dx, dy) in result.items() if device != "nop.XMNR")
