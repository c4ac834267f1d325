import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
M1 = (8, 0)
M2 = (10, 0)
M3 = (30, 0)
TM2 = (134, 0)


def draw(path, shapes):
    """A one-cell GDS from (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.03, y - 0.03, x + 1.03, y + 1.03)]


# a Metal1 line far from everything, so that the required layers are there
FILLER = [(M1, -200, -200, -199.84, -199)]


def figures(tmp_path, shapes):
    return rules.measure(str(draw(tmp_path / "case.gds", shapes)))


# LU.b

@pytest.mark.parametrize("far_edge, violations", [(20.9, 0), (21.1, 1)])
def test_nplus_in_line_with_a_tie(tmp_path, far_edge, violations):
    result = figures(tmp_path, tie(0, 0) + [(ACTIV, 5, 0, far_edge, 1)] + FILLER)
    assert result["lu_b_violations"] == violations
    assert result["lu_b_worst_um"] == pytest.approx(far_edge - 1, abs=0.003)


@pytest.mark.parametrize("distance, violations", [(19.5, 0), (21.0, 1)])
def test_distance_is_euclidean_off_the_axes(tmp_path, distance, violations):
    # corner of a small N+ square at 22.5 degrees from the tie's corner, where an
    # octagon of 20 um still reaches 21.6 um
    x = 1 + distance * math.cos(math.radians(22.5))
    y = 1 + distance * math.sin(math.radians(22.5))
    result = figures(tmp_path, tie(0, 0) + [(ACTIV, x - 0.5, y - 0.5, x, y)] + FILLER)
    assert result["lu_b_violations"] == violations
    assert result["lu_b_worst_um"] == pytest.approx(distance, abs=0.003)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_two_areas_in_either_order(tmp_path, order):
    near = (ACTIV, 5, 0, 15, 1)       # far end 14 um from the tie
    far = (ACTIV, -22, 0, -5, 1)      # far end 22 um from the tie
    areas = [near, far] if order == 0 else [far, near]
    result = figures(tmp_path, tie(0, 0) + areas + FILLER)
    assert result["lu_b_violations"] == 1
    assert result["lu_b_worst_um"] == pytest.approx(22.0, abs=0.003)


def test_nearest_tie_counts(tmp_path):
    result = figures(tmp_path, tie(0, 0) + tie(40, 0) + [(ACTIV, 5, 0, 35, 1)] + FILLER)
    assert result["lu_b_violations"] == 0
    assert result["lu_b_worst_um"] == pytest.approx(19.5, abs=0.003)


def test_active_in_nwell_is_no_nplus(tmp_path):
    shapes = tie(0, 0) + [(ACTIV, 40, 0, 50, 1), (NWELL, 39, -1, 51, 2)] + FILLER
    result = figures(tmp_path, shapes)
    assert result["lu_b_violations"] == 0
    assert result["lu_b_worst_um"] == 0.0


def test_tie_inside_nwell_is_no_tie(tmp_path):
    shapes = tie(0, 0) + tie(30, 0) + [(NWELL, 29, -1, 32, 2), (ACTIV, 5, 0, 31, 0.2)] + FILLER
    result = figures(tmp_path, shapes)
    assert result["lu_b_violations"] == 1
    assert result["lu_b_worst_um"] == pytest.approx(28.0, abs=0.003)


def test_nplus_without_any_tie_fails(tmp_path):
    shapes = [(ACTIV, 0, 0, 1, 1), (PSD, 50, 50, 51, 51)] + FILLER
    with pytest.raises(rules.RuleError, match="no substrate tie"):
        figures(tmp_path, shapes)


# wide-metal spacing

def wide_and_neighbour(layer, width, length, space, neighbour_width, run=None, shift=0.0):
    """A wide line along x at the origin and a neighbour above it, overlapping by run."""
    run = length if run is None else run
    top = width + space
    return [(layer, 0, 0, length, width),
            (layer, shift + length - run, top, shift + 2 * length - run, top + neighbour_width)]


@pytest.mark.parametrize("space, violations", [(0.21, 1), (0.23, 0)])
def test_metal1_beside_a_wide_line(tmp_path, space, violations):
    shapes = tie(-50, -50) + wide_and_neighbour(M1, 0.5, 5, space, 0.16)
    result = figures(tmp_path, shapes)
    assert result["m1_e_violations"] == violations
    assert result["m1_e_space_um"] == pytest.approx(space, abs=0.0005)


@pytest.mark.parametrize("run, violations", [(0.9, 0), (1.1, 1)])
def test_metal1_parallel_run(tmp_path, run, violations):
    shapes = tie(-50, -50) + wide_and_neighbour(M1, 0.5, 5, 0.2, 0.16, run=run)
    assert figures(tmp_path, shapes)["m1_e_violations"] == violations


@pytest.mark.parametrize("width, violations", [(0.29, 0), (0.31, 1)])
def test_metal1_line_width(tmp_path, width, violations):
    shapes = tie(-50, -50) + wide_and_neighbour(M1, width, 5, 0.2, 0.16)
    assert figures(tmp_path, shapes)["m1_e_violations"] == violations


@pytest.mark.parametrize("order", [0, 1])
def test_metal1_worst_of_two_neighbours_in_either_order(tmp_path, order):
    below, above = (0.215, 0.2) if order == 0 else (0.2, 0.215)
    shapes = tie(-50, -50) + [(M1, 0, 0, 5, 0.5), (M1, 0, 0.5 + above, 5, 0.66 + above),
                              (M1, 0, -below - 0.16, 5, -below)]
    result = figures(tmp_path, shapes)
    assert result["m1_e_violations"] == 2
    assert result["m1_e_space_um"] == pytest.approx(0.2, abs=0.0005)


@pytest.mark.parametrize("width, space, violations", [(0.5, 0.23, 1), (0.5, 0.25, 0), (0.39, 0.23, 0)])
def test_metal3_beside_a_wide_line(tmp_path, width, space, violations):
    shapes = tie(-50, -50) + FILLER + wide_and_neighbour(M3, width, 5, space, 0.2)
    result = figures(tmp_path, shapes)
    assert result["m3_e_violations"] == violations
    if violations:
        assert result["m3_e_space_um"] == pytest.approx(space, abs=0.0005)


@pytest.mark.parametrize("space, violations", [(0.55, 1), (0.65, 0)])
def test_metal2_beside_a_plate(tmp_path, space, violations):
    shapes = tie(-50, -50) + FILLER + wide_and_neighbour(M2, 12, 12, space, 0.3, run=11)
    result = figures(tmp_path, shapes)
    assert result["m2_f_violations"] == violations
    assert result["m2_e_violations"] == 0
    assert result["m2_f_space_um"] == pytest.approx(space, abs=0.0005)


@pytest.mark.parametrize("space, violations", [(4.9, 1), (5.1, 0)])
def test_topmetal2_beside_a_wide_line(tmp_path, space, violations):
    shapes = tie(-50, -50) + FILLER + wide_and_neighbour(TM2, 6, 60, space, 2, run=55)
    result = figures(tmp_path, shapes)
    assert result["tm2_br_violations"] == violations
    assert result["tm2_br_space_um"] == pytest.approx(space, abs=0.0005)


def test_topmetal2_short_run(tmp_path):
    shapes = tie(-50, -50) + FILLER + wide_and_neighbour(TM2, 6, 60, 4.9, 2, run=45)
    assert figures(tmp_path, shapes)["tm2_br_violations"] == 0


# input that must fail

def run_script(path):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(path)],
                          capture_output=True, text=True)


def test_missing_file(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_empty_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    result = run_script(path)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "empty" in result.stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file at all")
    result = run_script(path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_no_shapes_on_the_needed_layers(tmp_path):
    path = draw(tmp_path / "metal_only.gds", [(M2, 0, 0, 5, 5)])
    result = run_script(path)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "Activ" in result.stderr


def test_command_line_prints_every_figure(tmp_path):
    path = draw(tmp_path / "case.gds", tie(0, 0) + [(ACTIV, 5, 0, 21.1, 1)] + wide_and_neighbour(M1, 0.5, 5, 0.21, 0.16))
    result = run_script(path)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert int(lines["lu_b_violations"]) == 1
    assert float(lines["lu_b_worst_um"]) == pytest.approx(20.1, abs=0.003)
    assert int(lines["m1_e_violations"]) == 1
    assert int(lines["wide_space_violations"]) == 1
    assert len(lines) == 3 + 2 * len(rules.SPACING)
