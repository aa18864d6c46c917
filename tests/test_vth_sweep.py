import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import vth_sweep  # noqa: E402

SLOPE = 1.4 * 0.02585  # n UT, volts


def exponential_device(vth, width, length, per_square=vth_sweep.ICC_PER_SQUARE):
    vgs = np.arange(-0.1, 0.8, 0.005)
    ids = per_square * width / length * np.exp((vgs - vth) / SLOPE)
    return vgs, ids


# THRESHOLD EXTRACTION

@pytest.mark.parametrize("vth", [0.15, 0.32, 0.47])
def test_constant_current_vth_recovers_known_threshold(vth):
    vgs, ids = exponential_device(vth, 2.0, 0.5)
    assert vth_sweep.constant_current_vth(vgs, ids, 2.0, 0.5) == pytest.approx(vth, abs=1e-4)


def test_constant_current_vth_uses_width_over_length():
    # Same curve read with twice the W/L must report a threshold one decade-fraction higher, not lower.
    vgs, ids = exponential_device(0.3, 1.0, 1.0)
    wide = vth_sweep.constant_current_vth(vgs, ids, 2.0, 1.0)
    assert wide == pytest.approx(0.3 + SLOPE * math.log(2.0), abs=1e-4)


def test_constant_current_vth_ignores_drain_current_sign():
    vgs, ids = exponential_device(0.25, 1.0, 0.13)
    assert vth_sweep.constant_current_vth(vgs, -ids, 1.0, 0.13) == pytest.approx(0.25, abs=1e-4)


def test_leakage_per_width():
    vgs, ids = exponential_device(0.3, 4.0, 1.0)
    expected = vth_sweep.ICC_PER_SQUARE * 4.0 * math.exp(-0.3 / SLOPE) / 4.0
    assert vth_sweep.zero_vgs_leakage(vgs, ids, 4.0) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("vgs, ids", [
    ([], []),
    ([0.0, 0.1, 0.2], [1e-9, 2e-9]),
    ([0.0, 0.1, 0.2], [1e-9, float("nan"), 1e-7]),
    ([0.2, 0.1, 0.0], [1e-7, 1e-8, 1e-9]),
    ("garbled", "input"),
])
def test_bad_curves_raise(vgs, ids):
    with pytest.raises((ValueError, TypeError)):
        vth_sweep.constant_current_vth(vgs, ids, 1.0, 1.0)
    with pytest.raises((ValueError, TypeError)):
        vth_sweep.zero_vgs_leakage(vgs, ids, 1.0)


def test_threshold_outside_sweep_raises():
    vgs, ids = exponential_device(1.5, 1.0, 1.0)
    with pytest.raises(ValueError):
        vth_sweep.constant_current_vth(vgs, ids, 1.0, 1.0)


def test_sweep_without_zero_vgs_raises():
    vgs = np.linspace(0.1, 0.8, 50)
    with pytest.raises(ValueError):
        vth_sweep.zero_vgs_leakage(vgs, np.exp(vgs), 1.0)


# PAIR EVALUATION

def test_vref_at_current_interpolates_in_log():
    currents = np.array([1e-9, 1e-8, 1e-7])
    vrefs = np.array([0.19, 0.20, 0.21])
    assert vth_sweep.vref_at_current(currents, vrefs, math.sqrt(1e-9 * 1e-8)) == pytest.approx(0.195)


def test_vref_at_current_outside_range_raises():
    with pytest.raises(ValueError):
        vth_sweep.vref_at_current([1e-9, 1e-8], [0.1, 0.2], 1e-6)
    with pytest.raises(ValueError):
        vth_sweep.vref_at_current([1e-8, 1e-9], [0.1, 0.2], 5e-9)


@pytest.mark.parametrize("ss, ff, expected", [
    (0.206, 0.199, 0.03),
    (0.199, 0.206, 0.03),
    (0.194, 0.201, -0.03),
    (0.201, 0.194, -0.03),
])
def test_worst_spread_takes_larger_shift_with_sign(ss, ff, expected):
    assert vth_sweep.worst_spread(0.2, ss, ff) == pytest.approx(expected)


def test_worst_spread_over_temperature():
    assert vth_sweep.worst_spread([0.19, 0.2, 0.21], [0.19, 0.19, 0.21], [0.19, 0.2, 0.21]) == pytest.approx(-0.05)


def test_worst_spread_rejects_bad_input():
    with pytest.raises(ValueError):
        vth_sweep.worst_spread(0.0, 0.2, 0.2)
    with pytest.raises(ValueError):
        vth_sweep.worst_spread([0.2, 0.2], [0.2], [0.2, 0.2])


def test_crossing():
    assert vth_sweep.crossing([0, 1, 2], [-1, 1, 3]) == pytest.approx(0.5)
    assert vth_sweep.crossing([0, 1, 2], [1, 2, 3], level=2.5) == pytest.approx(1.5)
    assert vth_sweep.crossing([0, 1], [1, 2]) is None


def row(name, vref, spread, tc):
    return {"name": name, "vref": vref, "spread": spread, "tc_ppm": tc}


@pytest.mark.parametrize("order", [1, -1])
def test_pick_best_pair_prefers_low_tc_among_passing(order):
    rows = [row("a", 0.2, 0.02, 2500), row("b", 0.2, -0.01, 2300), row("c", 0.2, 0.001, 3000)][::order]
    best, meets = vth_sweep.pick_best_pair(rows)
    assert best["name"] == "b" and meets


@pytest.mark.parametrize("order", [1, -1])
def test_pick_best_pair_falls_back_to_smallest_spread(order):
    rows = [row("a", 0.2, 0.05, 100), row("b", 0.2, -0.03, 2000), row("c", 0.4, 0.0, 0)][::order]
    best, meets = vth_sweep.pick_best_pair(rows)
    assert best["name"] == "b" and not meets


def test_pick_best_pair_without_candidates_raises():
    with pytest.raises(ValueError):
        vth_sweep.pick_best_pair([row("a", 0.05, 0.0, 0), {"vref": None}])
