import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"

# SG13G2 Layout Rules Rev. 0.4, section 2 (Layer Table)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

# a tie and a scrap of Metal1 far from every case, so each layout is on the layer map
BASE = [(ACTIV, (-200, -200, -199, -199)), (PSD, (-200.2, -200.2, -198.8, -198.8)),
        (METAL1, (-200, -195, -199.8, -190))]


def draw(folder, shapes, top="top", base=BASE):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for (layer, datatype), box in base + shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    path = folder / f"{top}.gds"
    layout.write(str(path))
    return path


def measure(path, top="top"):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), top], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def tie_distance(folder, shapes):
    result, figures = measure(draw(folder, shapes))
    assert result.returncode == 0, result.stderr
    return figures["latchup_tie_distance_um"]


def violations(folder, shapes):
    result, figures = measure(draw(folder, shapes))
    assert result.returncode == 0, result.stderr
    return figures["wide_metal_violations"]


# latch-up: the farthest N+ point is the N+ edge at x = 0
@pytest.mark.parametrize("gap, within", [(19.9, True), (20.1, False)])
def test_tie_beside_nplus(tmp_path, gap, within):
    distance = tie_distance(tmp_path, nplus(0, 0, 1, 1) + tie(gap, 0, gap + 1, 1))
    assert distance == pytest.approx(gap, abs=0.005)
    assert (distance <= 20) == within


@pytest.mark.parametrize("corner, expected", [((11, 11), 10 * math.sqrt(2)), ((25, 8), 25.0)])
def test_tie_distance_is_euclidean(tmp_path, corner, expected):
    x, y = corner
    distance = tie_distance(tmp_path, nplus(x - 1, y - 1, x, y) + tie(0, 0, 1, 1))
    assert distance == pytest.approx(expected, abs=0.005)


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_farthest_nplus_area_counts(tmp_path, order):
    areas = [nplus(6, 0, 7, 1), nplus(16, 0, 17, 1)]
    if order == "far first":
        areas.reverse()
    assert tie_distance(tmp_path, tie(0, 0, 1, 1) + areas[0] + areas[1]) == pytest.approx(16, abs=0.005)


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_nearest_tie_counts(tmp_path, order):
    ties = [tie(5, 0, 6, 1), tie(15, 0, 16, 1)]
    if order == "far first":
        ties.reverse()
    assert tie_distance(tmp_path, nplus(0, 0, 1, 1) + ties[0] + ties[1]) == pytest.approx(5, abs=0.005)


def test_nplus_in_nwell_is_left_out(tmp_path):
    shapes = nplus(0, 0, 1, 1) + tie(5, 0, 6, 1) + nplus(40, 0, 41, 1) + [(NWELL, (39, -1, 42, 2))]
    assert tie_distance(tmp_path, shapes) == pytest.approx(5, abs=0.005)


def test_ring_center_is_farthest(tmp_path):
    ring = tie(-30, -30, 30, -29) + tie(-30, 29, 30, 30) + tie(-30, -30, -29, 30) + tie(29, -30, 30, 30)
    assert tie_distance(tmp_path, ring + nplus(-1, -1, 1, 1)) == pytest.approx(29, abs=0.005)


def test_activ_without_psd_is_no_tie(tmp_path):
    # the only tie left is the far one in BASE
    assert tie_distance(tmp_path, nplus(0, 0, 1, 1) + nplus(5, 0, 6, 1)) > 250


def test_nplus_without_any_tie(tmp_path):
    result, figures = measure(draw(tmp_path, nplus(0, 0, 1, 1) + [(METAL1, (0, 5, 0.2, 6))], base=[]))
    assert result.returncode == 0, result.stderr
    assert figures["latchup_tie_distance_um"] == math.inf


# wide metal: a wide line at x 0 to w, a 0.2 um line beside it
def beside(layer, width, run, space, narrow=0.2, long=None):
    long = long if long is not None else run + 4
    return [(layer, (0, 0, width, run)), (layer, (width + space, -2, width + space + narrow, long - 2))]


@pytest.mark.parametrize("space, count", [(0.21, 1), (0.23, 0)])
def test_metal1_space(tmp_path, space, count):
    assert violations(tmp_path, beside(METAL1, 0.5, 5, space)) == count


@pytest.mark.parametrize("width, count", [(0.29, 0), (0.31, 1)])
def test_metal1_width(tmp_path, width, count):
    assert violations(tmp_path, beside(METAL1, width, 5, 0.2)) == count


@pytest.mark.parametrize("run, count", [(0.99, 0), (1.01, 1)])
def test_metal1_run(tmp_path, run, count):
    assert violations(tmp_path, beside(METAL1, 0.5, run, 0.2)) == count


@pytest.mark.parametrize("layer, space, count", [(METAL3, 0.23, 1), (METAL3, 0.25, 0), (METAL1, 0.23, 0)])
def test_metal3_space(tmp_path, layer, space, count):
    assert violations(tmp_path, beside(layer, 0.5, 5, space)) == count


@pytest.mark.parametrize("width, count", [(0.38, 0), (0.40, 1)])
def test_metal3_width(tmp_path, width, count):
    assert violations(tmp_path, beside(METAL3, width, 5, 0.23)) == count


@pytest.mark.parametrize("width, run, space, count", [
    (12, 20, 0.55, 1), (12, 20, 0.65, 0), (9.9, 20, 0.55, 0), (12, 9.9, 0.55, 0)])
def test_metal1_ten_micron_lines(tmp_path, width, run, space, count):
    shapes = [(METAL1, (0, 0, width, run)), (METAL1, (width + space, 0, 2 * width + space, run))]
    assert violations(tmp_path, shapes) == count


@pytest.mark.parametrize("width, run, space, count", [
    (6, 60, 4.9, 1), (6, 60, 5.1, 0), (4.9, 60, 4.9, 0), (6, 49, 4.9, 0)])
def test_topmetal2(tmp_path, width, run, space, count):
    assert violations(tmp_path, beside(TOPMETAL2, width, run, space, narrow=2)) == count


@pytest.mark.parametrize("order", ["wide first", "narrow first"])
def test_either_order_counts_once(tmp_path, order):
    shapes = beside(METAL1, 0.5, 5, 0.2)
    if order == "narrow first":
        shapes.reverse()
    assert violations(tmp_path, shapes) == 1


@pytest.mark.parametrize("side", ["left", "right"])
def test_wide_line_on_either_side(tmp_path, side):
    wide, narrow = (0, 0, 0.5, 5), (0.7, 0, 0.9, 5)
    if side == "right":
        wide, narrow = (0.4, 0, 0.9, 5), (0, 0, 0.2, 5)
    assert violations(tmp_path, [(METAL1, wide), (METAL1, narrow)]) == 1


def test_two_wide_lines_make_one_violation(tmp_path):
    assert violations(tmp_path, [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.7, 0, 1.2, 5))]) == 1


def test_short_wide_head_on_narrow_line(tmp_path):
    # a 0.5 um head on a 0.2 um line; the neighbour runs beside both
    shapes = [(METAL1, (0, 0, 0.5, 0.5)), (METAL1, (0, 0, 0.2, 6)), (METAL1, (0.7, 0, 0.9, 6))]
    assert violations(tmp_path, shapes) == 0


# inputs the script cannot measure
def test_missing_gds_fails(tmp_path):
    result, figures = measure(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no GDS" in result.stderr
    assert not figures


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"not a stream file\n" * 20)
    result, figures = measure(path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not figures


def test_truncated_gds_fails(tmp_path):
    path = draw(tmp_path, tie(0, 0, 1, 1))
    path.write_bytes(path.read_bytes()[:100])
    result, figures = measure(path)
    assert result.returncode != 0
    assert not figures


def test_missing_top_cell_fails(tmp_path):
    result, figures = measure(draw(tmp_path, tie(0, 0, 1, 1)), top="weldo_divider")
    assert result.returncode != 0
    assert "no cell weldo_divider" in result.stderr
    assert not figures


def test_other_layer_map_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("top")
    cell.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "other.gds"
    layout.write(str(path))
    result, figures = measure(path)
    assert result.returncode != 0
    assert "Activ (1/0)" in result.stderr
    assert not figures
