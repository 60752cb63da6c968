# ==============================================================================
# test_layout_rules.py  Tests of the LU.b and wide-metal spacing measurement
# ==============================================================================

import os
import random
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import klayout.db as db  # noqa: E402

import layout_rules  # noqa: E402

SCRIPT = os.path.join(ROOT, "tools", "layout_rules.py")
CELL = "sram_array"
TOLERANCE = 0.005

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)

# tie at the origin and a stray Metal1 square, so every required layer is drawn
TIE = [(ACTIV, (0, 0, 2, 2)), (PSD, (-0.2, -0.2, 2.2, 2.2)), (CONT, (0.92, 0.92, 1.08, 1.08))]
STRAY_METAL1 = [(METAL1, (500, 500, 500.2, 500.2))]


def write_gds(directory, shapes, cell=CELL, name="case.gds"):
    """Write (layer, (left, bottom, right, top) in um) boxes into one cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(*box))
    path = os.path.join(str(directory), name)
    layout.write(path)
    return path


def figures(directory, shapes):
    path = write_gds(directory, TIE + STRAY_METAL1 + shapes)
    values, _ = layout_rules.measure(path, CELL)
    return dict(values)


def nplus(left, right, bottom=0, top=2):
    return (ACTIV, (left, bottom, right, top))


def metal(layer, left, right, bottom, top):
    return (layer, (left, bottom, right, top))


def approx(text, value):
    return float(text) == pytest.approx(value, abs=TOLERANCE)


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def test_nplus_at_19_um_passes(tmp_path):
    result = figures(tmp_path, [nplus(20, 21)])
    assert approx(result["lu_b_max_distance_um"], 19.0)
    assert result["lu_b_violations"] == 0


@pytest.mark.parametrize("far_side", ["left", "right"])
def test_nplus_at_21_um_fails_on_either_side(tmp_path, far_side):
    near_right, far_right = nplus(20, 21), nplus(22, 23)
    near_left, far_left = nplus(-19, -18), nplus(-21, -20)
    shapes = [near_left, far_right] if far_side == "right" else [far_left, near_right]
    result = figures(tmp_path, shapes)
    assert approx(result["lu_b_max_distance_um"], 21.0)
    assert result["lu_b_violations"] == 1


def test_worst_area_first_or_last(tmp_path):
    first = figures(tmp_path, [nplus(22, 23), nplus(10, 11), nplus(-19, -18)])
    last = figures(tmp_path, [nplus(-19, -18), nplus(10, 11), nplus(22, 23)])
    assert first == last
    assert approx(first["lu_b_max_distance_um"], 21.0)


def test_distance_is_euclidean(tmp_path):
    # corner at 12 um in x and y, 17.0 um away in a straight line, 24 um along the axes
    result = figures(tmp_path, [nplus(13, 14, 13, 14)])
    assert approx(result["lu_b_max_distance_um"], 12 * 2 ** 0.5)
    assert result["lu_b_violations"] == 0


def test_nplus_inside_nwell_is_not_counted(tmp_path):
    shapes = [nplus(20, 21), nplus(40, 41), (NWELL, (39, -1, 42, 3))]
    result = figures(tmp_path, shapes)
    assert approx(result["lu_b_max_distance_um"], 19.0)
    assert result["lu_b_violations"] == 0


def test_psd_without_contact_is_not_a_tie(tmp_path):
    shapes = [nplus(20, 21), (ACTIV, (21.5, 0, 22.5, 2)), (PSD, (21.4, -0.2, 22.6, 2.2))]
    result = figures(tmp_path, shapes)
    assert approx(result["lu_b_max_distance_um"], 19.0)


def test_psd_inside_nwell_is_not_a_tie(tmp_path):
    shapes = [nplus(22, 23), (ACTIV, (24, 0, 25, 2)), (PSD, (23.9, -0.2, 25.1, 2.2)),
              (CONT, (24.42, 0.92, 24.58, 1.08)), (NWELL, (23.5, -1, 26, 3))]
    result = figures(tmp_path, shapes)
    assert approx(result["lu_b_max_distance_um"], 21.0)
    assert result["lu_b_violations"] == 1


def test_second_tie_serves_far_area(tmp_path):
    shapes = [nplus(22, 23), (ACTIV, (24, 0, 25, 2)), (PSD, (23.9, -0.2, 25.1, 2.2)),
              (CONT, (24.42, 0.92, 24.58, 1.08))]
    result = figures(tmp_path, shapes)
    assert approx(result["lu_b_max_distance_um"], 2.0)
    assert result["lu_b_violations"] == 0


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def beside(layer, wide_width, left_space, right_space, left_run=2.0, right_run=2.0,
           line_width=0.16, length=None):
    """A wide line at x = 0 with one thin line at each side, runs centred."""
    length = length or max(left_run, right_run) + 2
    bottom = 100
    shapes = [metal(layer, 0, wide_width, bottom, bottom + length)]
    for space, run, side in ((left_space, left_run, -1), (right_space, right_run, 1)):
        if space is None:
            continue
        start = bottom + (length - run) / 2
        edge = -space if side < 0 else wide_width + space
        far = edge + side * line_width
        shapes.append(metal(layer, min(edge, far), max(edge, far), start, start + run))
    return shapes


def transpose(shapes):
    return [(layer, (bottom, left, top, right)) for layer, (left, bottom, right, top) in shapes]


@pytest.mark.parametrize("turn", [False, True])
@pytest.mark.parametrize("left, right", [(0.21, 0.23), (0.23, 0.21)])
def test_metal1_beside_wide_line(tmp_path, left, right, turn):
    shapes = beside(METAL1, 0.35, left, right)
    result = figures(tmp_path, transpose(shapes) if turn else shapes)
    assert approx(result["wide_space_metal1_min_um"], 0.21)
    assert result["wide_space_metal1_violations"] == 1
    assert result["wide_space_violations"] == 1


def test_metal1_beside_narrow_line(tmp_path):
    result = figures(tmp_path, beside(METAL1, 0.25, 0.21, 0.23))
    assert result["wide_space_metal1_min_um"] == "none"
    assert result["wide_space_violations"] == 0


def test_metal1_clean_reports_smallest_space(tmp_path):
    result = figures(tmp_path, beside(METAL1, 0.35, 0.26, 0.23))
    assert approx(result["wide_space_metal1_min_um"], 0.23)
    assert result["wide_space_violations"] == 0


@pytest.mark.parametrize("short_side", ["left", "right"])
def test_metal1_parallel_run(tmp_path, short_side):
    # the closer line runs only 0.9 um, so the 1.1 um run sets the figure
    if short_side == "left":
        shapes = beside(METAL1, 0.35, 0.20, 0.21, left_run=0.9, right_run=1.1)
    else:
        shapes = beside(METAL1, 0.35, 0.21, 0.20, left_run=1.1, right_run=0.9)
    result = figures(tmp_path, shapes)
    assert approx(result["wide_space_metal1_min_um"], 0.21)
    assert result["wide_space_metal1_violations"] == 1


@pytest.mark.parametrize("mirror", [1, -1])
def test_metal1_run_counts_only_the_wide_part(tmp_path, mirror):
    # lines with one straight face, wide over its first 1.5 um, and a 3 um
    # neighbour that overlaps 0.8 um or 1.5 um of the wide part
    def line(left, right, bottom, top):
        left, right = sorted((left * mirror, right * mirror))
        return metal(METAL1, left, right, bottom, top)
    shapes = []
    for bottom, offset, space in ((100, 0.7, 0.20), (110, 0, 0.21)):
        shapes += [line(0, 0.35, bottom, bottom + 1.5),
                   line(0, 0.16, bottom + 1.5, bottom + 4),
                   line(-space - 0.16, -space, bottom + offset, bottom + offset + 3)]
    result = figures(tmp_path, shapes)
    assert approx(result["wide_space_metal1_min_um"], 0.21)
    assert result["wide_space_metal1_violations"] == 1


def test_metal1_short_pads_do_not_add_up(tmp_path):
    # three 0.8 um wide pads on one straight face of a thin line
    shapes = [metal(METAL1, 0, 0.16, 100, 106), metal(METAL1, -0.37, -0.21, 100, 106)]
    shapes += [metal(METAL1, 0, 0.35, bottom, bottom + 0.8) for bottom in (100.5, 102.5, 104.5)]
    result = figures(tmp_path, shapes)
    assert result["wide_space_metal1_min_um"] == "none"
    assert result["wide_space_violations"] == 0


def test_two_wide_lines_count_once(tmp_path):
    shapes = [metal(METAL1, 0, 0.4, 100, 103), metal(METAL1, 0.61, 1.01, 100, 103)]
    result = figures(tmp_path, shapes)
    assert approx(result["wide_space_metal1_min_um"], 0.21)
    assert result["wide_space_metal1_violations"] == 1


@pytest.mark.parametrize("left, right", [(0.55, 0.65), (0.65, 0.55)])
def test_metal2_ten_micron_rule(tmp_path, left, right):
    shapes = beside(METAL2, 10.5, left, right, left_run=11, right_run=11, line_width=0.4)
    result = figures(tmp_path, shapes)
    assert approx(result["wide10_space_metal2_min_um"], 0.55)
    assert result["wide10_space_metal2_violations"] == 1
    assert approx(result["wide_space_metal2_min_um"], 0.55)
    assert result["wide_space_metal2_violations"] == 0
    assert result["wide_space_violations"] == 1


def test_metal2_ten_micron_rule_needs_width_and_run(tmp_path):
    narrow = beside(METAL2, 9.5, 0.5, None, left_run=11, line_width=0.4)
    short = [(layer, (left + 100, bottom, right + 100, top))
             for layer, (left, bottom, right, top)
             in beside(METAL2, 10.5, 0.5, None, left_run=9.5, line_width=0.4)]
    result = figures(tmp_path, narrow + short)
    assert result["wide10_space_metal2_min_um"] == "none"
    assert result["wide_space_violations"] == 0


@pytest.mark.parametrize("left, right", [(4.5, 5.5), (5.5, 4.5)])
def test_topmetal2_rule(tmp_path, left, right):
    shapes = beside(TOPMETAL2, 5.5, left, right, left_run=55, right_run=55, line_width=2)
    result = figures(tmp_path, shapes)
    assert approx(result["wide_space_topmetal2_min_um"], 4.5)
    assert result["wide_space_topmetal2_violations"] == 1


def test_topmetal2_narrow_line(tmp_path):
    shapes = beside(TOPMETAL2, 4.5, 4.5, None, left_run=55, line_width=2)
    result = figures(tmp_path, shapes)
    assert result["wide_space_topmetal2_min_um"] == "none"
    assert result["wide_space_violations"] == 0


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def test_clean_layout_exits_zero(tmp_path):
    path = write_gds(tmp_path, TIE + STRAY_METAL1 + [nplus(20, 21)])
    result = run(path, "--cell", CELL)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert approx(lines["lu_b_max_distance_um"], 19.0)
    assert lines["wide_space_violations"] == "0"


def test_violation_exits_nonzero(tmp_path):
    path = write_gds(tmp_path, TIE + STRAY_METAL1 + [nplus(22, 23)])
    result = run(path, "--cell", CELL)
    assert result.returncode == 1
    assert "lu_b_violations = 1" in result.stdout


def test_missing_file(tmp_path):
    result = run(str(tmp_path / "absent.gds"), "--cell", CELL)
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    result = run(str(path), "--cell", CELL)
    assert result.returncode == 2
    assert "not a readable layout" in result.stderr


def test_missing_top_cell(tmp_path):
    path = write_gds(tmp_path, TIE + STRAY_METAL1, cell="other")
    result = run(path, "--cell", CELL)
    assert result.returncode == 2
    assert f"no cell named {CELL}" in result.stderr


def test_missing_layer_is_named(tmp_path):
    path = write_gds(tmp_path, [shape for shape in TIE if shape[0] != PSD] + STRAY_METAL1)
    result = run(path, "--cell", CELL)
    assert result.returncode == 2
    assert "pSD (14/0)" in result.stderr
