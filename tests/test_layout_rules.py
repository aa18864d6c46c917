import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import lub_layout  # noqa: E402
import top_cells_layout  # noqa: E402
import wide_metal_layout  # noqa: E402

TOOL = ROOT / "tools" / "layout_rules.py"


def run(*paths):
    result = subprocess.run([sys.executable, str(TOOL), *map(str, paths)],
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def lub(tmp_path, areas, decoys=False):
    path = tmp_path / "lub.gds"
    lub_layout.draw(str(path), areas, decoys)
    return run(path)


def wide(tmp_path, layer, width, spaces, run_um, neighbour):
    path = tmp_path / "wide.gds"
    wide_metal_layout.draw(str(path), layer, width, spaces, run_um, neighbour)
    return run(path)


# LU.B

def test_lub_area_at_25_um_fails(tmp_path):
    status, figures, _ = lub(tmp_path, [(20, 15, 0.5, 0.5)])
    assert status == 1
    assert figures["lub.lub_violations"] == 1
    assert figures["lub.lub_worst_um"] == pytest.approx(25.0, abs=0.1)


def test_lub_area_at_15_um_passes(tmp_path):
    status, figures, _ = lub(tmp_path, [(12, 9, 0.5, 0.5)])
    assert status == 0
    assert figures["lub.lub_violations"] == 0
    assert figures["lub.lub_worst_um"] == pytest.approx(15.0, abs=0.1)


def test_lub_distance_is_euclidean(tmp_path):
    # 20 um along each axis, 28.3 um apart; a square metric would see 20 and pass
    status, figures, _ = lub(tmp_path, [(20, 20, 0.5, 0.5)])
    assert status == 1
    assert figures["lub.lub_worst_um"] == pytest.approx(20 * math.sqrt(2), abs=0.1)


def test_lub_counts_the_far_part_of_a_long_area(tmp_path):
    # Near end 10 um from the tie, far end 25 um
    status, figures, _ = lub(tmp_path, [(25, 0, 15, 0.5)])
    assert status == 1
    assert figures["lub.lub_violations"] == 1
    assert figures["lub.lub_worst_um"] == pytest.approx(25.0, abs=0.1)


@pytest.mark.parametrize("areas", [
    [(12, 9, 0.5, 0.5), (0, 18, 0.5, 0.5)],
    [(0, 18, 0.5, 0.5), (12, 9, 0.5, 0.5)],
])
def test_lub_worst_is_the_farthest_area_in_either_order(tmp_path, areas):
    status, figures, _ = lub(tmp_path, areas)
    assert status == 0
    assert figures["lub.lub_worst_um"] == pytest.approx(18.0, abs=0.1)


def test_lub_counts_each_failing_area(tmp_path):
    status, figures, _ = lub(tmp_path, [(20, 15, 0.5, 0.5), (0, 30, 0.5, 0.5), (12, 9, 0.5, 0.5)])
    assert status == 1
    assert figures["lub.lub_violations"] == 2
    assert figures["lub.lub_worst_um"] == pytest.approx(30.0, abs=0.1)


def test_lub_ignores_pmos_and_well_taps(tmp_path):
    # p+ Activ in an N-well beside the area is no tie, and the N-well tap 50 um away is no N+ area
    status, figures, _ = lub(tmp_path, [(20, 15, 0.5, 0.5)], decoys=True)
    assert status == 1
    assert figures["lub.lub_worst_um"] == pytest.approx(25.0, abs=0.1)
    status, figures, _ = lub(tmp_path, [(12, 9, 0.5, 0.5)], decoys=True)
    assert status == 0
    assert figures["lub.lub_worst_um"] == pytest.approx(15.0, abs=0.1)


# WIDE-METAL SPACING

@pytest.mark.parametrize("layer, width, space, neighbour, margin", [
    ("Metal1", 0.5, 0.21, 0.16, -0.01),
    ("Metal1", 0.5, 0.23, 0.16, 0.01),
    ("Metal1", 0.5, 0.21, 0.5, -0.01),
    ("Metal2", 0.5, 0.23, 0.2, -0.01),
    ("Metal2", 0.5, 0.25, 0.2, 0.01),
    ("Metal3", 0.5, 0.23, 0.2, -0.01),
    ("Metal4", 0.5, 0.23, 0.2, -0.01),
    ("Metal5", 0.5, 0.23, 0.2, -0.01),
    ("Metal1", 12, 0.5, 12, -0.1),
    ("Metal1", 12, 0.7, 12, 0.1),
    ("Metal2", 12, 0.5, 12, -0.1),
    ("Metal2", 12, 0.7, 12, 0.1),
])
def test_wide_line_space_against_rule(tmp_path, layer, width, space, neighbour, margin):
    run_um = 15 if width > 10 else 5
    status, figures, _ = wide(tmp_path, layer, width, [space], run_um, neighbour)
    violations = 1 if margin < 0 else 0
    assert status == violations
    assert figures["wide.wide_metal_violations"] == violations
    assert figures["wide.wide_metal_margin_um"] == pytest.approx(margin, abs=0.002)


def test_topmetal2_wide_line_space(tmp_path):
    status, figures, _ = wide(tmp_path, "TopMetal2", 6, [4.5], 60, 2)
    assert status == 1
    assert figures["wide.wide_metal_violations"] == 1
    assert figures["wide.wide_metal_margin_um"] == pytest.approx(-0.5, abs=0.002)
    status, figures, _ = wide(tmp_path, "TopMetal2", 6, [5.5], 60, 2)
    assert status == 0
    assert figures["wide.wide_metal_margin_um"] == pytest.approx(0.5, abs=0.002)


@pytest.mark.parametrize("layer, width, space, run_um, neighbour", [
    ("Metal1", 0.29, 0.2, 5, 0.16),     # not wider than 0.3 um
    ("Metal1", 0.5, 0.2, 0.9, 0.16),    # run not above 1 um
    ("Metal2", 0.38, 0.22, 5, 0.2),     # not wider than 0.39 um
    ("Metal2", 9, 0.5, 15, 9),          # not wider than 10 um
    ("Metal2", 12, 0.5, 9, 12),         # run not above 10 um
    ("TopMetal2", 4.5, 4.5, 60, 2),     # not wider than 5 um
    ("TopMetal2", 6, 4.5, 45, 2),       # run not above 50 um
])
def test_wide_line_rule_needs_both_width_and_run(tmp_path, layer, width, space, run_um, neighbour):
    status, figures, _ = wide(tmp_path, layer, width, [space], run_um, neighbour)
    assert status == 0
    assert figures["wide.wide_metal_violations"] == 0


@pytest.mark.parametrize("layer, width, space, run_um, neighbour, margin", [
    ("Metal1", 0.32, 0.2, 5, 0.16, -0.02),
    ("Metal1", 0.5, 0.2, 1.1, 0.16, -0.02),
    ("Metal2", 0.4, 0.22, 5, 0.2, -0.02),
    ("Metal2", 11, 0.5, 15, 11, -0.1),
    ("Metal2", 12, 0.5, 11, 12, -0.1),
    ("TopMetal2", 5.5, 4.5, 60, 2, -0.5),
    ("TopMetal2", 6, 4.5, 55, 2, -0.5),
])
def test_wide_line_rule_applies_just_past_width_and_run(tmp_path, layer, width, space, run_um,
                                                        neighbour, margin):
    status, figures, _ = wide(tmp_path, layer, width, [space], run_um, neighbour)
    assert status == 1
    assert figures["wide.wide_metal_violations"] == 1
    assert figures["wide.wide_metal_margin_um"] == pytest.approx(margin, abs=0.002)


@pytest.mark.parametrize("spaces", [[0.20, 0.21], [0.21, 0.20]])
def test_wide_line_margin_is_the_closest_pair_in_either_order(tmp_path, spaces):
    status, figures, stderr = wide(tmp_path, "Metal1", 0.5, spaces, 5, 0.16)
    assert status == 1
    assert figures["wide.wide_metal_violations"] == 2
    assert figures["wide.wide_metal_margin_um"] == pytest.approx(-0.02, abs=0.002)
    assert stderr.count("Metal1 space under 0.22 um") == 2


# INPUTS THAT MUST FAIL

def test_missing_file_fails(tmp_path):
    status, figures, stderr = run(tmp_path / "absent.gds")
    assert status == 2
    assert figures == {}
    assert "no such file" in stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    good = tmp_path / "good.gds"
    lub_layout.draw(str(good), [(12, 9, 0.5, 0.5)])
    path.write_bytes(good.read_bytes()[:40] + b"\x00\xff" * 64)
    status, figures, stderr = run(path)
    assert status == 2
    assert figures == {}
    assert "unreadable" in stderr


@pytest.mark.parametrize("count", [0, 2])
def test_top_cell_count_other_than_one_fails(tmp_path, count):
    path = tmp_path / "tops.gds"
    top_cells_layout.draw(str(path), count)
    status, figures, stderr = run(path)
    assert status == 2
    assert figures == {}
    assert "exactly one top cell" in stderr


def test_layout_without_activ_fails(tmp_path):
    path = tmp_path / "metal_only.gds"
    wide_metal_layout.draw(str(path), "Metal1", 0.5, [0.3], 5, 0.16, tie=False)
    status, _, stderr = run(path)
    assert status == 2
    assert "no Activ" in stderr


def test_layout_without_metal_fails(tmp_path):
    path = tmp_path / "no_metal.gds"
    lub_layout.draw(str(path), [(12, 9, 0.5, 0.5)], metal=False)
    status, _, stderr = run(path)
    assert status == 2
    assert "no Metal1 to TopMetal2" in stderr


def test_bad_file_fails_the_run_but_others_are_measured(tmp_path):
    good = tmp_path / "good.gds"
    lub_layout.draw(str(good), [(12, 9, 0.5, 0.5)])
    status, figures, _ = run(good, tmp_path / "absent.gds")
    assert status == 2
    assert figures["good.lub_violations"] == 0
