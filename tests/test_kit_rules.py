import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "kit_rules.py"

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (67, 0), (134, 0)


def write_gds(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, (x0, y0, x1, y1) in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


def run(path, *rules):
    arguments = [sys.executable, str(SCRIPT), str(path)]
    for rule in rules:
        arguments += ["--rule", rule]
    result = subprocess.run(arguments, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" = ")
        figures.setdefault(key, value)
    return result.returncode, figures


def tie(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0, y0, x1, y1))]


def nplus(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1))]


# LU.b

@pytest.mark.parametrize("distance, status", [(19.0, 0), (21.0, 1)])
def test_lu_b_distance(tmp_path, distance, status):
    # the far edge of the N+ area sets the figure
    gds = write_gds(tmp_path / "lu.gds", tie(-1, 0, 0, 1) + nplus(distance - 1, 0, distance, 1))
    code, figures = run(gds, "lu_b")
    assert code == status
    assert float(figures["lu_b_max_um"]) == pytest.approx(distance, abs=0.01)
    assert figures["lu_b_regions_over_20um"] == str(status)


def test_lu_b_is_euclidean(tmp_path):
    # 14 um each way from the tie's corner: 19.80 um, where a Manhattan distance would give 28
    gds = write_gds(tmp_path / "lu.gds", tie(-1, -1, 0, 0) + nplus(13, 13, 14, 14))
    code, figures = run(gds, "lu_b")
    assert code == 0
    assert float(figures["lu_b_max_um"]) == pytest.approx(19.80, abs=0.01)


def test_lu_b_flags_only_the_far_part(tmp_path):
    # one N+ strip from 5 to 25 um: only its last 5 um are over the limit
    gds = write_gds(tmp_path / "lu.gds", tie(-1, 0, 0, 1) + nplus(5, 0, 25, 1))
    code, figures = run(gds, "lu_b")
    assert code == 1
    assert float(figures["lu_b_max_um"]) == pytest.approx(25.0, abs=0.01)
    left, *_ = (float(value) for value in figures["lu_b_over"].split())
    assert left == pytest.approx(20.0, abs=0.01)


def test_lu_b_ignores_n_well(tmp_path):
    # N+ in n-well is a well tie, and P+ in n-well is no substrate tie
    boxes = tie(-1, 0, 0, 1) + nplus(1, 0, 2, 1) + nplus(39, 0, 40, 1) + [(NWELL, (30, -5, 50, 5))]
    code, figures = run(write_gds(tmp_path / "well.gds", boxes), "lu_b")
    assert code == 0
    assert float(figures["lu_b_max_um"]) == pytest.approx(2.0, abs=0.01)

    boxes = tie(-1, 0, 0, 1) + tie(9, 0, 10, 1) + nplus(20, 0, 21, 1) + [(NWELL, (5, -5, 15, 5))]
    code, figures = run(write_gds(tmp_path / "pwell.gds", boxes), "lu_b")
    assert code == 1
    assert float(figures["lu_b_max_um"]) == pytest.approx(21.0, abs=0.01)


@pytest.mark.parametrize("order", [(21, 23), (23, 21)])
def test_lu_b_reports_the_worst(tmp_path, order):
    boxes = []
    for y, far in zip((0, 30), order):
        boxes += tie(-1, y, 0, y + 1) + nplus(far - 1, y, far, y + 1)
    code, figures = run(write_gds(tmp_path / "two.gds", boxes), "lu_b")
    assert code == 1
    assert float(figures["lu_b_max_um"]) == pytest.approx(23.0, abs=0.01)
    assert figures["lu_b_regions_over_20um"] == "2"


def test_lu_b_needs_a_tie_and_n_plus(tmp_path):
    assert run(write_gds(tmp_path / "no_tie.gds", nplus(0, 0, 1, 1)), "lu_b")[0] == 2
    assert run(write_gds(tmp_path / "no_n.gds", tie(0, 0, 1, 1)), "lu_b")[0] == 2


# wide-metal spacing

def pair(layer, width, space, run, length=3.0):
    """A wide line and a 0.2 um neighbour beside it over the given run."""
    return [(layer, (0, 0, width, length)), (layer, (width + space, 0, width + space + 0.2, run))]


@pytest.mark.parametrize("layer, width, space, run, status", [
    (METAL1, 1.0, 0.20, 2.0, 1),
    (METAL1, 1.0, 0.23, 2.0, 0),
    (METAL1, 1.0, 0.20, 0.8, 0),
    (METAL1, 0.30, 0.20, 2.0, 0),
    (METAL1, 0.32, 0.20, 2.0, 1),
    (METAL2, 0.40, 0.23, 2.0, 1),
    (METAL2, 0.40, 0.25, 2.0, 0),
    (METAL2, 0.38, 0.23, 2.0, 0),
    (METAL3, 1.0, 0.23, 2.0, 1),
    (METAL5, 1.0, 0.23, 2.0, 1),
])
def test_wide_space(tmp_path, layer, width, space, run, status):
    code, figures = run_pair(tmp_path, pair(layer, width, space, run))
    assert code == status
    assert figures["wide_space_violations"] == str(status)
    name = {METAL1: "metal1", METAL2: "metal2", METAL3: "metal3", METAL5: "metal5"}[layer]
    if status:
        assert float(figures[f"{name}_wide_space_min_um"]) == pytest.approx(space, abs=0.001)


def run_pair(tmp_path, boxes):
    return run(write_gds(tmp_path / "metal.gds", boxes), "wide_space")


def test_wide_space_reports_a_legal_space(tmp_path):
    code, figures = run_pair(tmp_path, pair(METAL1, 1.0, 0.23, 2.0))
    assert figures["metal1_wide_space_min_um"] == "0.230"
    code, figures = run_pair(tmp_path, pair(METAL1, 1.0, 0.5, 2.0))
    assert figures["metal1_wide_space_min_um"] == "none below 0.44"


@pytest.mark.parametrize("width, space, run, status", [
    (12.0, 0.5, 12.0, 1),
    (12.0, 0.61, 12.0, 0),
    (12.0, 0.5, 9.0, 0),
    (9.0, 0.5, 12.0, 0),
])
def test_ten_micron_space(tmp_path, width, space, run, status):
    code, figures = run_pair(tmp_path, pair(METAL2, width, space, run, length=14.0))
    assert code == status
    assert figures["metal2_10um_space_violations"] == str(status)
    assert figures["metal2_wide_space_violations"] == "0"


@pytest.mark.parametrize("space, run, status", [(4.5, 60.0, 1), (4.5, 40.0, 0), (5.1, 60.0, 0)])
def test_topmetal2_space(tmp_path, space, run, status):
    code, figures = run_pair(tmp_path, pair(TOPMETAL2, 6.0, space, run, length=70.0))
    assert code == status
    assert figures["topmetal2_wide_space_violations"] == str(status)


@pytest.mark.parametrize("spaces", [(0.20, 0.18), (0.18, 0.20)])
def test_wide_space_reports_the_worst(tmp_path, spaces):
    boxes = []
    for y, space in zip((0, 10), spaces):
        boxes += [(METAL1, (0, y, 1, y + 3)), (METAL1, (1 + space, y, 1.2 + space, y + 2))]
    code, figures = run_pair(tmp_path, boxes)
    assert code == 1
    assert figures["metal1_wide_space_violations"] == "2"
    assert float(figures["metal1_wide_space_min_um"]) == pytest.approx(0.18, abs=0.001)


def test_two_wide_lines_are_one_violation(tmp_path):
    boxes = [(METAL1, (0, 0, 1, 3)), (METAL1, (1.2, 0, 2.2, 3))]
    code, figures = run_pair(tmp_path, boxes)
    assert code == 1
    assert figures["metal1_wide_space_violations"] == "1"


def test_no_space_through_a_line(tmp_path):
    # a 0.5 um stub in the middle hides the 0.58 um space to the line behind it
    boxes = [(METAL2, (0, 0, 12, 14)), (METAL2, (12.2, 6.75, 12.4, 7.25)), (METAL2, (12.58, 1, 12.78, 13))]
    code, figures = run_pair(tmp_path, boxes)
    assert code == 0
    assert figures["metal2_10um_space_violations"] == "0"

    boxes.pop(1)
    code, figures = run_pair(tmp_path, boxes)
    assert figures["metal2_10um_space_violations"] == "1"
    assert float(figures["metal2_10um_space_min_um"]) == pytest.approx(0.58, abs=0.001)


# inputs that can't be measured

def test_missing_file(tmp_path):
    assert run(tmp_path / "absent.gds")[0] == 2


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    assert run(path)[0] == 2


def test_no_top_cell(tmp_path):
    layout = db.Layout()
    layout.write(str(tmp_path / "empty.gds"))
    assert run(tmp_path / "empty.gds")[0] == 2


def test_no_needed_layer(tmp_path):
    gds = write_gds(tmp_path / "other.gds", [((99, 0), (0, 0, 5, 5))])
    for rule in ("lu_b", "wide_space"):
        code, figures = run(gds, rule)
        assert code == 2
        assert not figures.get("wide_space_violations")
