import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


# SYNTHETIC WAVEFORMS

def write(folder, columns, events):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(folder / "wave.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    with open(folder / "events.txt", "w") as handle:
        for name, value in events:
            handle.write(f"{name} = {value}\n")


def comparator_reset(vdd, falling, rising, start_high=True):
    """rst_n of an ideal detector with the given thresholds, sample by sample."""
    state = start_high
    out = np.zeros_like(vdd)
    for index, level in enumerate(vdd):
        if state and level < falling:
            state = False
        elif not state and level > rising:
            state = True
        out[index] = level if state else 0.0
    return out


def triangle(top=1.2, bottom=0.9, rate=100.0, points=6001):
    half = (top - bottom) / rate
    time = np.linspace(0, 2 * half, points)
    vdd = np.where(time < half, top - rate * time, bottom + rate * (time - half))
    return time, vdd, half


# TRIP

def test_trip_known_thresholds(tmp_path):
    time, vdd, half = triangle()
    rst_n = comparator_reset(vdd, 1.000, 1.035)
    write(tmp_path, {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n},
          [("t_fall", 0), ("t_turn", half), ("t_end", 2 * half)])
    figures = measure.measure("trip", tmp_path)
    assert figures["falling_v"] == pytest.approx(1.000, abs=1e-3)
    assert figures["hysteresis_mv"] == pytest.approx(35, abs=1.0)


def test_trip_hysteresis_sign_follows_order(tmp_path):
    time, vdd, half = triangle()
    # a detector that releases below where it asserted gives a negative figure
    rst_n = np.where((time < half) & (vdd < 1.02) | (time >= half) & (vdd < 0.99), 0.0, vdd)
    write(tmp_path, {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n},
          [("t_fall", 0), ("t_turn", half), ("t_end", 2 * half)])
    figures = measure.measure("trip", tmp_path)
    assert figures["falling_v"] == pytest.approx(1.02, abs=1e-3)
    assert figures["hysteresis_mv"] == pytest.approx(-30, abs=1.0)


def test_trip_takes_first_assert(tmp_path):
    time, vdd, half = triangle()
    rst_n = comparator_reset(vdd, 0.95, 1.0)
    glitch = (vdd > 1.10) & (vdd < 1.11) & (time < half)
    rst_n[glitch] = 0.0
    write(tmp_path, {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n},
          [("t_fall", 0), ("t_turn", half), ("t_end", 2 * half)])
    assert measure.measure("trip", tmp_path)["falling_v"] == pytest.approx(1.11, abs=1e-3)


def test_trip_never_asserts_fails(tmp_path):
    time, vdd, half = triangle()
    write(tmp_path, {"time": time, "v(vdd)": vdd, "v(rst_n)": vdd},
          [("t_fall", 0), ("t_turn", half), ("t_end", 2 * half)])
    with pytest.raises(MeasureError):
        measure.measure("trip", tmp_path)


# POWER-UP

def powerup_wave(release_at, high_at_start=False):
    time = np.linspace(0, 3e-3, 30001)
    ramp = np.clip(time / 100e-6, 0, 1) * 1.2
    slow = np.interp(time, [0, 1.0e-3, 1.1e-3, 1.5e-3, 3e-3], [0, 1.2, 0.95, 0.95, 1.10])
    vdd = np.where(time < 1.0e-3, ramp, slow)
    rst_n = np.zeros_like(time)
    first = (time < 1.0e-3) & ((vdd >= release_at) | (time > 100e-6))
    rst_n[first] = vdd[first]
    if high_at_start:
        rst_n[(time < 1.0e-3) & (vdd < 0.62)] = vdd[(time < 1.0e-3) & (vdd < 0.62)]
        rst_n[(time < 1.0e-3) & (vdd >= 0.62) & (vdd < release_at) & (time < 100e-6)] = 0.0
    second = (time > 1.5e-3) & (vdd > 1.040)
    rst_n[second] = vdd[second]
    return time, vdd, rst_n


def test_powerup_margin_known_answer(tmp_path):
    time, vdd, rst_n = powerup_wave(1.100)
    write(tmp_path, {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n},
          [("t_ramp_end", 1.0e-3), ("t_window", 1.4e-3), ("t_window_end", 3e-3)])
    figures = measure.measure("powerup", tmp_path)
    assert figures["rising_v"] == pytest.approx(1.040, abs=1e-3)
    assert figures["margin_mv"] == pytest.approx(60, abs=1.0)


def test_powerup_early_release_is_negative(tmp_path):
    time, vdd, rst_n = powerup_wave(0.980)
    write(tmp_path, {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n},
          [("t_ramp_end", 1.0e-3), ("t_window", 1.4e-3), ("t_window_end", 3e-3)])
    assert measure.measure("powerup", tmp_path)["margin_mv"] == pytest.approx(-60, abs=1.0)


def test_powerup_high_at_start_counts_as_release_at_start(tmp_path):
    time, vdd, rst_n = powerup_wave(1.100, high_at_start=True)
    write(tmp_path, {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n},
          [("t_ramp_end", 1.0e-3), ("t_window", 1.4e-3), ("t_window_end", 3e-3)])
    figures = measure.measure("powerup", tmp_path)
    assert figures["release_v"] == pytest.approx(0.6, abs=1e-3)
    assert figures["margin_mv"] == pytest.approx(-440, abs=1.0)


def test_powerup_mid_counts_release_between_thresholds(tmp_path):
    time = np.linspace(0, 2e-3, 20001)
    vdd = np.clip(time / 100e-6, 0, 1) * 1.02
    rst_n = np.where(time > 1e-3, vdd, 0.0)
    events = [("falling_v", 1.0), ("rising_v", 1.04), ("v_mid", 1.02), ("t_end", 2e-3)]
    write(tmp_path, {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n}, events)
    assert measure.measure("powerup_mid", tmp_path)["releases"] == 1
    write(tmp_path, {"time": time, "v(vdd)": vdd, "v(rst_n)": 0 * vdd}, events)
    assert measure.measure("powerup_mid", tmp_path)["releases"] == 0


def test_powerup_mid_plateau_outside_window_fails(tmp_path):
    time = np.linspace(0, 2e-3, 2001)
    vdd = np.clip(time / 100e-6, 0, 1) * 1.05
    write(tmp_path, {"time": time, "v(vdd)": vdd, "v(rst_n)": 0 * vdd},
          [("falling_v", 1.0), ("rising_v", 1.04), ("v_mid", 1.05), ("t_end", 2e-3)])
    with pytest.raises(MeasureError):
        measure.measure("powerup_mid", tmp_path)


# DEEP DIP

def dip_wave(release_at, plateau=1.015, stay_high=False):
    time = np.linspace(0, 2e-3, 200001)
    vdd = np.interp(time, [0, 0.1e-3, 0.11e-3, 0.16e-3, 0.26e-3, 1.26e-3, 1.5e-3, 2e-3],
                    [1.2, 1.2, 0.3, 0.3, plateau, plateau, 1.2, 1.2])
    if stay_high:
        rst_n = vdd.copy()
    else:
        rst_n = np.where((time < 0.1e-3) | ((time > 0.16e-3) & (vdd >= release_at)), vdd, 0.0)
    return time, vdd, rst_n


DIP_WINDOW = [("t_dip", 0.1e-3), ("t_plateau", 0.26e-3), ("t_plateau_end", 1.26e-3), ("t_dip_end", 2e-3)]


def write_dip(folder, wave, rising_echo=1.035, plateau_echo=1.015):
    events = write_triangle(folder) + [("rising_v", rising_echo), ("plateau_v", plateau_echo)] + DIP_WINDOW
    time, vdd, rst_n = wave
    write(folder, {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n}, events)


def test_dip_release_on_the_climb_known_answer(tmp_path):
    write_dip(tmp_path, dip_wave(1.10))
    figures = measure.measure("dip", tmp_path)
    assert figures["releases"] == 0
    assert figures["margin_mv"] == pytest.approx(65, abs=1.0)
    assert figures["rising_v"] == pytest.approx(1.035, abs=2e-3)


def test_dip_release_on_the_plateau_counts(tmp_path):
    write_dip(tmp_path, dip_wave(0.95))
    figures = measure.measure("dip", tmp_path)
    assert figures["releases"] == 1
    assert figures["margin_mv"] == pytest.approx(-85, abs=1.0)


def test_dip_high_through_recovery_counts(tmp_path):
    write_dip(tmp_path, dip_wave(1.10, stay_high=True))
    figures = measure.measure("dip", tmp_path)
    assert figures["releases"] == 1
    assert figures["release_v"] == pytest.approx(0.6, abs=1e-3)


def test_dip_without_dip_fails(tmp_path):
    time = np.linspace(0, 2e-3, 2001)
    vdd = np.where((time > 0.26e-3) & (time < 1.26e-3), 1.015, 1.2)
    write_dip(tmp_path, (time, vdd, vdd))
    with pytest.raises(MeasureError):
        measure.measure("dip", tmp_path)


def test_dip_plateau_against_threshold(tmp_path):
    write_dip(tmp_path, dip_wave(1.10), rising_echo=0.95)
    with pytest.raises(MeasureError):
        measure.measure("dip", tmp_path)
    write_dip(tmp_path, dip_wave(1.10), plateau_echo=1.000)
    with pytest.raises(MeasureError):
        measure.measure("dip", tmp_path)
    write_dip(tmp_path, dip_wave(1.10, plateau=1.030))
    with pytest.raises(MeasureError):
        measure.measure("dip", tmp_path)
    write_dip(tmp_path, dip_wave(1.10))
    (tmp_path / "triangle.txt").unlink()
    with pytest.raises(MeasureError):
        measure.measure("dip", tmp_path)


# THRESHOLDS OF THE DECK'S OWN TRIANGLE

def write_triangle(folder, falling=1.000, rising=1.035):
    time, vdd, half = triangle()
    rst_n = comparator_reset(vdd, falling, rising)
    write(folder, {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n}, [])
    os.replace(folder / "wave.txt", folder / "triangle.txt")
    return [("t_fall", 0), ("t_turn", half), ("t_end", 2 * half)]


# DEEP DIPS

DEEP_PERIOD = 1.2e-3
DEEP_PLATEAU = 1.015


def deep_dip_wave(releases, depth=0.3, plateau=DEEP_PLATEAU):
    """One dip a period, back in 100 us to a rest from 0.26 to 0.76 ms, then 0.2 V/ms to plateau + 40 mV.

    Each dip releases where the supply first reaches its entry after the hold, or halfway through
    the rest for "rest", or never for None.
    """
    time = np.linspace(0, DEEP_PERIOD * len(releases), 24001 * len(releases))
    index = np.minimum((time // DEEP_PERIOD).astype(int), len(releases) - 1)
    phase = time - index * DEEP_PERIOD
    vdd = np.interp(phase, [0, 0.1e-3, 0.11e-3, 0.16e-3, 0.26e-3, 0.76e-3, 0.96e-3, 1.01e-3, DEEP_PERIOD],
                    [1.2, 1.2, depth, depth, plateau, plateau, plateau + 0.04, 1.2, 1.2])
    rest_release = np.array([release == "rest" for release in releases])[index]
    level = np.array([np.inf if release in (None, "rest") else release for release in releases])[index]
    released = np.where(rest_release, phase > 0.51e-3, (phase > 0.16e-3) & (vdd >= level))
    rst_n = np.where((phase < 0.1e-3) | released, vdd, 0.0)
    windows = [("dip", f"{DEEP_PERIOD * index} {DEEP_PERIOD * index + 0.26e-3} {DEEP_PERIOD * index + 0.76e-3} "
                f"{DEEP_PERIOD * (index + 1)} {depth} 50e-6 100e-6") for index in range(len(releases))]
    return time, vdd, rst_n, windows


def write_deep_dip(folder, releases, rising_echo=1.035, plateau_echo=DEEP_PLATEAU, depth=0.3,
                   plateau=DEEP_PLATEAU):
    events = write_triangle(folder) + [("rising_v", rising_echo), ("plateau_v", plateau_echo)]
    time, vdd, rst_n, windows = deep_dip_wave(releases, depth, plateau)
    write(folder, {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n}, events + windows)
    return time, vdd, rst_n


def test_deep_dip_counts_releases_in_the_rest_only(tmp_path):
    write_deep_dip(tmp_path, [1.05, 1.04, 1.06])
    figures = measure.measure("deep_dip", tmp_path)
    assert figures["releases"] == 0
    assert figures["rising_v"] == pytest.approx(1.035, abs=1e-3)
    assert figures["plateau_v"] == pytest.approx(1.015, abs=1e-6)
    assert figures["margin_mv"] == pytest.approx(5, abs=0.5)
    assert figures["release_v"] == pytest.approx(1.04, abs=1e-3)
    assert figures["dips"] == 3
    write_deep_dip(tmp_path, [1.05, "rest", 1.06])
    figures = measure.measure("deep_dip", tmp_path)
    assert figures["releases"] == 1
    assert figures["margin_mv"] == pytest.approx(-20, abs=0.5)


def test_deep_dip_release_on_the_recovery_counts(tmp_path):
    write_deep_dip(tmp_path, [1.05, 0.95])
    figures = measure.measure("deep_dip", tmp_path)
    assert figures["releases"] == 1
    assert figures["margin_mv"] == pytest.approx(-85, abs=1.0)


def test_deep_dip_worst_in_either_order(tmp_path):
    for releases in ([1.06, 1.04], [1.04, 1.06]):
        write_deep_dip(tmp_path, releases)
        figures = measure.measure("deep_dip", tmp_path)
        assert figures["margin_mv"] == pytest.approx(5, abs=0.5)
        assert figures["release_v"] == pytest.approx(1.04, abs=1e-3)
    for releases in (["rest", 1.04, 1.04], [1.04, 1.04, "rest"]):
        write_deep_dip(tmp_path, releases)
        figures = measure.measure("deep_dip", tmp_path)
        assert figures["releases"] == 1
        assert figures["margin_mv"] == pytest.approx(-20, abs=0.5)


def test_deep_dip_without_release_fails(tmp_path):
    write_deep_dip(tmp_path, [1.05, None])
    with pytest.raises(MeasureError):
        measure.measure("deep_dip", tmp_path)


def test_deep_dip_rest_against_threshold(tmp_path):
    write_deep_dip(tmp_path, [1.05], rising_echo=1.000)
    with pytest.raises(MeasureError):
        measure.measure("deep_dip", tmp_path)
    write_deep_dip(tmp_path, [1.05], plateau_echo=1.025, plateau=1.025)
    with pytest.raises(MeasureError):
        measure.measure("deep_dip", tmp_path)
    write_deep_dip(tmp_path, [1.05], plateau=1.005)
    with pytest.raises(MeasureError):
        measure.measure("deep_dip", tmp_path)


def test_deep_dip_shallow_dip_fails(tmp_path):
    write_deep_dip(tmp_path, [1.05], depth=0.7)
    with pytest.raises(MeasureError):
        measure.measure("deep_dip", tmp_path)
    time, vdd, rst_n, windows = deep_dip_wave([1.05], depth=0.45)
    events = write_triangle(tmp_path) + [("rising_v", 1.035), ("plateau_v", DEEP_PLATEAU)]
    write(tmp_path, {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n},
          events + [("dip", windows[0][1].replace(" 0.45 ", " 0.3 "))])
    with pytest.raises(MeasureError):
        measure.measure("deep_dip", tmp_path)


def test_deep_dip_missing_input_fails(tmp_path):
    time, vdd, rst_n = write_deep_dip(tmp_path, [1.05])
    (tmp_path / "triangle.txt").unlink()
    with pytest.raises(MeasureError):
        measure.measure("deep_dip", tmp_path)
    windows = deep_dip_wave([1.05])[3]
    for events in ([("rising_v", 1.035), ("plateau_v", DEEP_PLATEAU)], [("rising_v", 1.035)] + windows,
                   [("plateau_v", DEEP_PLATEAU)] + windows):
        write(tmp_path, {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n}, write_triangle(tmp_path) + events)
        with pytest.raises(MeasureError):
            measure.measure("deep_dip", tmp_path)


def test_deep_dip_garbled_window_fails(tmp_path):
    time, vdd, rst_n = write_deep_dip(tmp_path, [1.05])
    for window in ("0 0.26e-3 0.76e-3 1.2e-3 0.3 50e-6", "0 0.76e-3 0.26e-3 1.2e-3 0.3 50e-6 100e-6",
                   "0 0.26e-3 0.76e-3 2.4e-3 0.3 50e-6 100e-6"):
        events = write_triangle(tmp_path) + [("rising_v", 1.035), ("plateau_v", DEEP_PLATEAU), ("dip", window)]
        write(tmp_path, {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n}, events)
        with pytest.raises(MeasureError):
            measure.measure("deep_dip", tmp_path)


# PLATEAU

def write_plateau(folder, rst_n_at, falling_echo=1.000, plateau_echo=0.980, level=0.980):
    events = write_triangle(folder) + [("falling_v", falling_echo), ("plateau_v", plateau_echo),
                                       ("t_edge", 10e-6), ("t_plateau_end", 1.01e-3)]
    time = np.linspace(0, 1.01e-3, 10101)
    vdd = np.clip(time / 10e-6, 0, 1) * level
    write(folder, {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n_at(time, vdd)}, events)


def test_plateau_counts_releases(tmp_path):
    write_plateau(tmp_path, lambda time, vdd: 0 * vdd)
    figures = measure.measure("plateau", tmp_path)
    assert figures["releases"] == 0
    assert figures["plateau_v"] == pytest.approx(0.980, abs=1e-4)
    write_plateau(tmp_path, lambda time, vdd: np.where(time > 0.5e-3, vdd, 0.0))
    assert measure.measure("plateau", tmp_path)["releases"] == 1
    write_plateau(tmp_path, lambda time, vdd: np.where((time > 0.2e-3) & (time < 0.3e-3) | (time > 0.6e-3), vdd, 0.0))
    assert measure.measure("plateau", tmp_path)["releases"] == 2


def test_plateau_released_through_the_edge_counts(tmp_path):
    write_plateau(tmp_path, lambda time, vdd: vdd)
    assert measure.measure("plateau", tmp_path)["releases"] == 1


def test_plateau_stale_or_wrong_level_fails(tmp_path):
    for echoes in ({"falling_echo": 0.950, "plateau_echo": 0.930, "level": 0.930},
                   {"plateau_echo": 1.020, "level": 1.020},
                   {"level": 0.990}):
        write_plateau(tmp_path, lambda time, vdd: 0 * vdd, **echoes)
        with pytest.raises(MeasureError):
            measure.measure("plateau", tmp_path)


def test_plateau_missing_triangle_fails(tmp_path):
    write_plateau(tmp_path, lambda time, vdd: 0 * vdd)
    (tmp_path / "triangle.txt").write_text("time v(vdd) v(rst_n)\n0 1.2 1.2\n1e-6 1.2 garbled\n")
    with pytest.raises(MeasureError):
        measure.measure("plateau", tmp_path)
    (tmp_path / "triangle.txt").unlink()
    with pytest.raises(MeasureError):
        measure.measure("plateau", tmp_path)


# DETECTION AND WAKE-UP

def detect_wave(kicks=()):
    time = np.linspace(0, 100e-6, 10001)
    vdd = np.interp(time, [0, 20e-6, 21e-6, 100e-6], [1.2, 1.2, 0.85, 0.85])
    rst_n = np.where(time < 27e-6, vdd, 0.0)
    vref = np.full_like(time, 0.2)
    for start, size in kicks:
        vref += np.interp(time, [start, start + 1e-6, start + 6e-6], [0, size, 0], left=0, right=0)
    return {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n, "v(xramis.vref)": vref}


def test_detect_delay_known_answer(tmp_path):
    write(tmp_path, detect_wave(), [("t_step", 20e-6)])
    figures = measure.measure("detect", tmp_path)
    assert figures["delay_us"] == pytest.approx(7.0, abs=0.05)
    assert figures["vref_kick_mv"] == pytest.approx(0.0, abs=1e-9)


def test_detect_kick_known_answer(tmp_path):
    write(tmp_path, detect_wave([(22e-6, -0.008)]), [("t_step", 20e-6)])
    assert measure.measure("detect", tmp_path)["vref_kick_mv"] == pytest.approx(8.0, abs=0.01)


def test_detect_kick_takes_the_larger_of_either_sign(tmp_path):
    write(tmp_path, detect_wave([(22e-6, -0.003), (40e-6, 0.005)]), [("t_step", 20e-6)])
    assert measure.measure("detect", tmp_path)["vref_kick_mv"] == pytest.approx(5.0, abs=0.01)
    write(tmp_path, detect_wave([(22e-6, 0.003), (40e-6, -0.005)]), [("t_step", 20e-6)])
    assert measure.measure("detect", tmp_path)["vref_kick_mv"] == pytest.approx(5.0, abs=0.01)


def test_detect_kick_before_the_step_is_not_counted(tmp_path):
    write(tmp_path, detect_wave([(5e-6, -0.010), (30e-6, -0.002)]), [("t_step", 20e-6)])
    assert measure.measure("detect", tmp_path)["vref_kick_mv"] == pytest.approx(2.0, abs=0.01)


def test_detect_without_vref_fails(tmp_path):
    wave = detect_wave()
    del wave["v(xramis.vref)"]
    write(tmp_path, wave, [("t_step", 20e-6)])
    with pytest.raises(MeasureError):
        measure.measure("detect", tmp_path)


def wakeup_wave(release_delay, withdraw=False, low_release=False, near_release=False, near=0.980):
    time = np.linspace(0, 1.5e-3, 150001)
    vdd = np.select([time < 0.5e-3, time < 1.0e-3], [1.2, 0.9], near)
    rst_n = np.zeros_like(time)
    high = (time > 0.1e-3 + release_delay) & (time < 0.35e-3)
    if withdraw:
        high &= ~((time > 0.2e-3) & (time < 0.21e-3))
    if low_release:
        high |= (time > 0.7e-3) & (time < 0.95e-3)
    if near_release:
        high |= time > 1.2e-3
    rst_n[high] = vdd[high]
    return time, vdd, rst_n


WAKE_WINDOWS = [("t_wake", 0.1e-3), ("t_wake_end", 0.3e-3), ("t_wake_low", 0.6e-3), ("t_wake_low_end", 0.9e-3),
                ("t_wake_near", 1.1e-3), ("t_wake_near_end", 1.4e-3)]


def write_wakeup(folder, wave, falling_echo=1.000, near_echo=0.980):
    events = write_triangle(folder) + [("falling_v", falling_echo), ("near_v", near_echo)] + WAKE_WINDOWS
    time, vdd, rst_n = wave
    write(folder, {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n}, events)


def test_wakeup_valid_time(tmp_path):
    write_wakeup(tmp_path, wakeup_wave(12e-6))
    figures = measure.measure("wakeup", tmp_path)
    assert figures["valid_us"] == pytest.approx(12.0, abs=0.05)
    assert figures["wrong_releases"] == 0
    assert figures["near_v"] == pytest.approx(0.980)


def test_wakeup_counts_withdrawn_low_and_near_releases(tmp_path):
    write_wakeup(tmp_path, wakeup_wave(12e-6, withdraw=True))
    assert measure.measure("wakeup", tmp_path)["wrong_releases"] == 1
    write_wakeup(tmp_path, wakeup_wave(12e-6, withdraw=True, low_release=True))
    assert measure.measure("wakeup", tmp_path)["wrong_releases"] == 2
    write_wakeup(tmp_path, wakeup_wave(12e-6, near_release=True))
    assert measure.measure("wakeup", tmp_path)["wrong_releases"] == 1


def test_wakeup_near_level_against_threshold(tmp_path):
    write_wakeup(tmp_path, wakeup_wave(12e-6), near_echo=0.960)
    with pytest.raises(MeasureError):
        measure.measure("wakeup", tmp_path)
    write_wakeup(tmp_path, wakeup_wave(12e-6, near=0.950))
    with pytest.raises(MeasureError):
        measure.measure("wakeup", tmp_path)
    write_wakeup(tmp_path, wakeup_wave(12e-6), falling_echo=1.010)
    with pytest.raises(MeasureError):
        measure.measure("wakeup", tmp_path)


def test_wakeup_missing_triangle_fails(tmp_path):
    write_wakeup(tmp_path, wakeup_wave(12e-6))
    (tmp_path / "triangle.txt").unlink()
    with pytest.raises(MeasureError):
        measure.measure("wakeup", tmp_path)


# CURRENT

def test_idd_means_and_sign(tmp_path):
    time = np.linspace(0, 2e-3, 2001)
    current = np.where(time < 1e-3, 200e-9 + 20e-9 * np.sin(2 * np.pi * time / 0.1e-3), 30e-9)
    events = [("t_active", 0.2e-3), ("t_active_end", 0.8e-3), ("t_pd", 1.2e-3), ("t_pd_end", 1.8e-3)]
    write(tmp_path, {"time": time, "idd": current}, events)
    figures = measure.measure("idd", tmp_path)
    assert figures["active_na"] == pytest.approx(200, abs=0.5)
    assert figures["pd_na"] == pytest.approx(30, abs=0.5)
    write(tmp_path, {"time": time, "idd": -current}, events)
    assert measure.measure("idd", tmp_path)["active_na"] == pytest.approx(-200, abs=0.5)


# FUNCTION

def write_function(folder, columns, windows, rising_echo=1.035):
    events = write_triangle(folder) + [("rising_v", rising_echo)] + windows
    write(folder, columns, events)


def test_function_counts_wrong_windows(tmp_path):
    time = np.linspace(0, 1e-3, 1001)
    vdd = np.full_like(time, 1.2)
    rst_n = np.where(time > 0.5e-3, vdd, 0.0)
    events = [("window", "0 0.4e-3 0"), ("window", "0.6e-3 1e-3 1"), ("window", "0.45e-3 0.55e-3 1")]
    write_function(tmp_path, {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n}, events)
    assert measure.measure("function", tmp_path)["errors"] == 1
    events[2] = ("window", "0.45e-3 0.55e-3 0")
    write_function(tmp_path, {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n}, events)
    assert measure.measure("function", tmp_path)["errors"] == 1
    events[2] = ("window", "0.0 0.45e-3 0")
    write_function(tmp_path, {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n}, events)
    assert measure.measure("function", tmp_path)["errors"] == 0


def test_function_low_until_measured_rising_threshold(tmp_path):
    time = np.linspace(0, 1e-3, 10001)
    vdd = 1.2 * time / 1e-3
    windows = [("low_until_rising", "0.5e-3")]
    for release_v, errors in ((1.000, 1), (1.050, 0)):
        rst_n = np.where(vdd > release_v, vdd, 0.0)
        write_function(tmp_path, {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n}, windows)
        figures = measure.measure("function", tmp_path)
        assert figures["errors"] == errors
        assert figures["rising_v"] == pytest.approx(1.035, abs=2e-3)


def test_function_stale_rising_threshold_fails(tmp_path):
    time = np.linspace(0, 1e-3, 1001)
    vdd = np.full_like(time, 1.2)
    write_function(tmp_path, {"time": time, "v(vdd)": vdd, "v(rst_n)": vdd}, [("window", "0 1e-3 1")],
                   rising_echo=0.950)
    with pytest.raises(MeasureError):
        measure.measure("function", tmp_path)


def test_function_ignores_supply_below_start(tmp_path):
    time = np.linspace(0, 1e-3, 1001)
    vdd = np.where(time < 0.2e-3, 0.3, 1.2)
    rst_n = np.where(time < 0.2e-3, 0.3, 0.0)
    write_function(tmp_path, {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n}, [("window", "0 1e-3 0")])
    assert measure.measure("function", tmp_path)["errors"] == 0


def test_function_bad_window_fails(tmp_path):
    time = np.linspace(0, 1e-3, 11)
    for windows in ([("window", "0 1e-3 2")], [("low_until_rising", "0 1e-3")], []):
        write_function(tmp_path, {"time": time, "v(vdd)": time, "v(rst_n)": time}, windows)
        with pytest.raises(MeasureError):
            measure.measure("function", tmp_path)


# STABILITY

def stability_columns(time, vdd, cmp, okraw=None, rst_n=None):
    okraw = cmp if okraw is None else okraw
    rst_n = okraw if rst_n is None else rst_n
    return {"time": time, "v(vdd)": vdd, "v(xramis.cmp)": cmp, "v(xramis.xout.okraw)": okraw, "v(rst_n)": rst_n}


def test_cmp_stability_counts_chatter(tmp_path):
    time, vdd, half = triangle()
    output = comparator_reset(vdd, 1.0, 1.0)
    events = [("t_fall", 0), ("t_end", 2 * half), ("crossings", 2)]
    write(tmp_path, stability_columns(time, vdd, output), events)
    figures = measure.measure("cmp_stability", tmp_path)
    assert (figures["cmp_edges"], figures["okraw_edges"], figures["rst_n_edges"]) == (2, 2, 2)
    assert figures["extra_edges"] == 0
    chatter = output.copy()
    chatter[(time > 0.2 * half) & (time < 0.21 * half)] = 0.0
    chatter[(time > 1.9 * half) & (time < 1.91 * half)] = 0.0
    write(tmp_path, stability_columns(time, vdd, chatter, output, output), events)
    assert measure.measure("cmp_stability", tmp_path)["extra_edges"] == 4


def lingering_cmp(time, vdd, windows):
    """cmp of an ideal comparator, held at vdd/2 with +-0.12 vdd of 125 kHz ripple in each (start, length)."""
    cmp = comparator_reset(vdd, 1.0, 1.0)
    for start, length in windows:
        lingering = (time >= start) & (time < start + length)
        cmp[lingering] = vdd[lingering] * (0.5 + 0.12 * np.cos(2 * np.pi * 125e3 * (time[lingering] - start)))
    return cmp


def test_cmp_stability_lingering_cmp_seen_after_the_stage(tmp_path):
    """cmp lingers 40 us at vdd/2 on the falling crossing and one ripple period on the rising one.

    The 0.3/0.7 band sees one edge each time, while a stage that switches at vdd/2 makes ten extra
    edges in the 40 us and two in the period.
    """
    time, vdd, half = triangle(points=300001)
    falling, rising = half - 0.1 / 100, half + 0.1 / 100
    cmp = lingering_cmp(time, vdd, [(falling, 40e-6), (rising, 8e-6)])
    okraw = np.where(cmp > 0.5 * vdd, vdd, 0.0)
    clean = comparator_reset(vdd, 1.0, 1.0)
    events = [("t_fall", 0), ("t_end", 2 * half), ("crossings", 2)]
    write(tmp_path, stability_columns(time, vdd, cmp, okraw, clean), events)
    figures = measure.measure("cmp_stability", tmp_path)
    assert figures["cmp_edges"] == 2
    assert figures["okraw_edges"] == 14
    assert figures["rst_n_edges"] == 2
    assert figures["extra_edges"] == 12


def test_cmp_stability_worst_in_either_order(tmp_path):
    time, vdd, half = triangle()
    clean = comparator_reset(vdd, 1.0, 1.0)
    more, fewer = clean.copy(), clean.copy()
    for share in (0.2, 0.3, 0.4):
        more[(time > share * half) & (time < (share + 0.01) * half)] = 0.0
    fewer[(time > 0.5 * half) & (time < 0.51 * half)] = 0.0
    events = [("t_fall", 0), ("t_end", 2 * half), ("crossings", 2)]
    for okraw, rst_n in ((more, fewer), (fewer, more)):
        write(tmp_path, stability_columns(time, vdd, clean, okraw, rst_n), events)
        assert measure.measure("cmp_stability", tmp_path)["extra_edges"] == 6
    for cmp, okraw in ((more, fewer), (fewer, more)):
        write(tmp_path, stability_columns(time, vdd, cmp, okraw, clean), events)
        assert measure.measure("cmp_stability", tmp_path)["extra_edges"] == 6


def test_cmp_stability_missing_edge_fails(tmp_path):
    time, vdd, half = triangle()
    events = [("t_fall", 0), ("t_end", 2 * half), ("crossings", 2)]
    write(tmp_path, stability_columns(time, vdd, vdd), events)
    with pytest.raises(MeasureError):
        measure.measure("cmp_stability", tmp_path)
    output = comparator_reset(vdd, 1.0, 1.0)
    stuck = output.copy()
    stuck[time > half] = stuck[time <= half][-1]
    for columns in (stability_columns(time, vdd, stuck), stability_columns(time, vdd, output, stuck, output),
                    stability_columns(time, vdd, output, output, stuck)):
        write(tmp_path, columns, events)
        with pytest.raises(MeasureError):
            measure.measure("cmp_stability", tmp_path)


def test_cmp_stability_missing_column_fails(tmp_path):
    time, vdd, half = triangle()
    events = [("t_fall", 0), ("t_end", 2 * half), ("crossings", 2)]
    columns = stability_columns(time, vdd, comparator_reset(vdd, 1.0, 1.0))
    for name in ("v(xramis.cmp)", "v(xramis.xout.okraw)", "v(rst_n)"):
        write(tmp_path, {key: values for key, values in columns.items() if key != name}, events)
        with pytest.raises(MeasureError):
            measure.measure("cmp_stability", tmp_path)


# RIPPLE

def rippled_triangle(points=20001):
    """A 0.2 V/ms triangle from 1.07 V to 0.95 V and back, with 15 mV of 200 kHz ripple."""
    start, rate = 200e-6, 200.0
    turn = start + 0.12 / rate
    end = turn + 0.12 / rate
    time = np.linspace(0, end, points)
    vdd = np.interp(time, [0, start, turn, end], [1.07, 1.07, 0.95, 1.07]) + 0.015 * np.sin(2 * np.pi * 200e3 * time)
    events = [("t_slow", start), ("t_turn", turn), ("t_end", end)]
    return time, vdd, events


def test_ripple_clean_and_chattering_reset(tmp_path):
    time, vdd, events = rippled_triangle()
    rst_n = comparator_reset(vdd, 1.0, 1.04)
    write(tmp_path, {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n}, events)
    assert measure.measure("ripple", tmp_path) == {"edges": 2, "extra_edges": 0}
    # at one level each leg spends 150 us, 30 ripple periods, within 15 mV of it, two edges a period
    rst_n = comparator_reset(vdd, 1.0, 1.0)
    write(tmp_path, {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n}, events)
    assert measure.measure("ripple", tmp_path) == {"edges": 120, "extra_edges": 118}


def test_ripple_known_glitches(tmp_path):
    time, vdd, events = rippled_triangle()
    rst_n = comparator_reset(vdd, 1.0, 1.04)
    slow, turn = events[0][1], events[1][1]
    rst_n[(time > slow + 0.2 * (turn - slow)) & (time < slow + 0.21 * (turn - slow))] = 0.0
    rst_n[(time > turn) & (time < turn + 5e-6)] = vdd[(time > turn) & (time < turn + 5e-6)]
    write(tmp_path, {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n}, events)
    assert measure.measure("ripple", tmp_path)["extra_edges"] == 4


def test_ripple_missing_assert_release_or_column_fails(tmp_path):
    time, vdd, events = rippled_triangle()
    for rst_n in (vdd.copy(), np.zeros_like(vdd), comparator_reset(vdd, 0.9, 1.04), comparator_reset(vdd, 1.0, 1.2)):
        write(tmp_path, {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n}, events)
        with pytest.raises(MeasureError):
            measure.measure("ripple", tmp_path)
    write(tmp_path, {"time": time, "v(vdd)": vdd}, events)
    with pytest.raises(MeasureError):
        measure.measure("ripple", tmp_path)
    write(tmp_path, {"time": time, "v(vdd)": vdd, "v(rst_n)": comparator_reset(vdd, 1.0, 1.04)}, events[:2])
    with pytest.raises(MeasureError):
        measure.measure("ripple", tmp_path)


def comparator_triangle(points=4001):
    """inp rises from 20 mV below inn to 20 mV above and back; out follows with a 1 mV lag."""
    start, turn, end = 100e-6, 1.05e-3, 2.0e-3
    time = np.linspace(0, end, points)
    inn = np.full_like(time, 0.21)
    inp = np.interp(time, [0, start, turn, end], [0.19, 0.19, 0.23, 0.19])
    vdd = np.full_like(time, 1.2)
    out = np.where(inp > inn + 1e-3, 1.2, 0.0)
    out[time > turn] = np.where(inp[time > turn] > inn[time > turn] - 1e-3, 1.2, 0.0)
    columns = {"time": time, "v(vdd)": vdd, "v(inp)": inp, "v(inn)": inn, "v(out)": out}
    events = [("t_start", start), ("t_turn", turn), ("t_end", end), ("crossings", 2)]
    return columns, events


def test_cmp_alone_known_edges(tmp_path):
    columns, events = comparator_triangle()
    write(tmp_path, columns, events)
    figures = measure.measure("cmp_alone", tmp_path)
    assert figures["edges"] == 2
    assert figures["extra_edges"] == 0
    time, out = columns["time"], columns["v(out)"].copy()
    out[(time > 0.7e-3) & (time < 0.705e-3)] = 0.0
    out[(time > 0.71e-3) & (time < 0.712e-3)] = 0.0
    out[(time > 1.6e-3) & (time < 1.61e-3)] = 1.2
    write(tmp_path, dict(columns, **{"v(out)": out}), events)
    assert measure.measure("cmp_alone", tmp_path)["extra_edges"] == 6


def test_cmp_alone_glitch_inside_band_is_no_edge(tmp_path):
    columns, events = comparator_triangle()
    time, out = columns["time"], columns["v(out)"].copy()
    out[(time > 0.7e-3) & (time < 0.71e-3)] = 0.5
    write(tmp_path, dict(columns, **{"v(out)": out}), events)
    assert measure.measure("cmp_alone", tmp_path)["extra_edges"] == 0


def test_cmp_alone_too_few_edges_fails(tmp_path):
    columns, events = comparator_triangle()
    time, out = columns["time"], columns["v(out)"].copy()
    out[time > 1.05e-3] = 1.2
    write(tmp_path, dict(columns, **{"v(out)": out}), events)
    with pytest.raises(MeasureError):
        measure.measure("cmp_alone", tmp_path)


def test_cmp_alone_inverted_output_fails(tmp_path):
    columns, events = comparator_triangle()
    write(tmp_path, dict(columns, **{"v(out)": 1.2 - columns["v(out)"]}), events)
    with pytest.raises(MeasureError):
        measure.measure("cmp_alone", tmp_path)


def test_cmp_alone_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.measure("cmp_alone", tmp_path)
    columns, events = comparator_triangle()
    write(tmp_path, columns, [event for event in events if event[0] != "crossings"])
    with pytest.raises(MeasureError):
        measure.measure("cmp_alone", tmp_path)
    write(tmp_path, {name: values for name, values in columns.items() if name != "v(out)"}, events)
    with pytest.raises(MeasureError):
        measure.measure("cmp_alone", tmp_path)
    write(tmp_path, columns, events)
    (tmp_path / "wave.txt").write_text((tmp_path / "wave.txt").read_text().replace("1.2", "nan", 3))
    with pytest.raises(MeasureError):
        measure.measure("cmp_alone", tmp_path)
    (tmp_path / "events.txt").write_text("t_start = soon\n")
    with pytest.raises(MeasureError):
        measure.measure("cmp_alone", tmp_path)


# HOLD RELEASE

HOLD = "v(xramis.xout.hold)"


def hold_ramp(rise, release, stop_v=1.05, top=1.14, asserted_from=0.3):
    """A power-up ramp whose hold is high from asserted_from until the supply reaches release (None: never)."""
    stop = rise * stop_v / top
    time = np.linspace(0, stop, 4001)
    vdd = top * time / rise
    high = (vdd >= asserted_from) & (vdd < (np.inf if release is None else release))
    return {"time": time, "v(vdd)": vdd, HOLD: np.where(high, vdd, 0.0), "v(xramis.xout.hsense)": 0.3 * vdd}, stop


def write_hold_ramps(folder, releases, falling_echo=1.000, **ramp):
    events = write_triangle(folder) + [("falling_v", falling_echo)]
    for number, (rise, release) in enumerate(releases, start=1):
        columns, stop = hold_ramp(rise, release, **ramp)
        write(folder, columns, [])
        os.replace(folder / "wave.txt", folder / f"ramp{number}.txt")
        events.append(("ramp", f"{rise} {stop}"))
    write(folder, {"time": np.array([0.0, 1.0]), "v(vdd)": np.zeros(2)}, events)
    (folder / "wave.txt").unlink()


RAMPS = [10e-6, 100e-6, 1e-3, 10e-3]


def test_hold_release_margin_known_answer(tmp_path):
    write_hold_ramps(tmp_path, zip(RAMPS, [0.80, 0.86, 0.95, 0.90]))
    figures = measure.measure("hold_release", tmp_path)
    assert figures["falling_v"] == pytest.approx(1.000, abs=1e-3)
    assert figures["release_v"] == pytest.approx(0.95, abs=2e-3)
    assert figures["margin_mv"] == pytest.approx(50, abs=2.0)
    assert figures["ramps"] == 4


def test_hold_release_highest_in_either_order(tmp_path):
    write_hold_ramps(tmp_path, zip(RAMPS[:2], [0.97, 0.80]))
    assert measure.measure("hold_release", tmp_path)["margin_mv"] == pytest.approx(30, abs=2.0)
    write_hold_ramps(tmp_path, zip(RAMPS[:2], [0.80, 0.97]))
    assert measure.measure("hold_release", tmp_path)["margin_mv"] == pytest.approx(30, abs=2.0)


def test_hold_release_above_threshold_is_negative(tmp_path):
    write_hold_ramps(tmp_path, zip(RAMPS[:2], [0.85, 1.03]))
    assert measure.measure("hold_release", tmp_path)["margin_mv"] == pytest.approx(-30, abs=2.0)


def test_hold_that_never_releases_fails(tmp_path):
    write_hold_ramps(tmp_path, zip(RAMPS[:2], [0.85, None]))
    with pytest.raises(MeasureError):
        measure.measure("hold_release", tmp_path)


def test_hold_not_asserted_at_start_fails(tmp_path):
    write_hold_ramps(tmp_path, zip(RAMPS[:1], [0.85]), asserted_from=0.7)
    with pytest.raises(MeasureError):
        measure.measure("hold_release", tmp_path)


def test_hold_release_stale_threshold_fails(tmp_path):
    write_hold_ramps(tmp_path, zip(RAMPS[:1], [0.85]), falling_echo=0.95)
    with pytest.raises(MeasureError):
        measure.measure("hold_release", tmp_path)


def test_hold_release_missing_input_fails(tmp_path):
    write_hold_ramps(tmp_path, zip(RAMPS[:2], [0.85, 0.90]))
    (tmp_path / "ramp2.txt").unlink()
    with pytest.raises(MeasureError):
        measure.measure("hold_release", tmp_path)
    write_hold_ramps(tmp_path, zip(RAMPS[:2], [0.85, 0.90]))
    wave = measure.read_wave(tmp_path / "ramp1.txt")
    del wave[HOLD]
    write(tmp_path, wave, [])
    os.replace(tmp_path / "wave.txt", tmp_path / "ramp1.txt")
    with pytest.raises(MeasureError):
        measure.measure("hold_release", tmp_path)


def test_hold_release_short_run_or_garbled_ramp_fails(tmp_path):
    write_hold_ramps(tmp_path, zip(RAMPS[:1], [0.85]), stop_v=0.9)
    events = (tmp_path / "events.txt").read_text().splitlines()
    events[-1] = f"ramp = 1e-05 {1e-05 * 1.05 / 1.14}"
    (tmp_path / "events.txt").write_text("\n".join(events) + "\n")
    with pytest.raises(MeasureError, match="stops"):
        measure.measure("hold_release", tmp_path)
    write_hold_ramps(tmp_path, zip(RAMPS[:1], [0.85]))
    with open(tmp_path / "events.txt", "a") as handle:
        handle.write("ramp = 1e-05\n")
    with pytest.raises(MeasureError):
        measure.measure("hold_release", tmp_path)
    write_hold_ramps(tmp_path, [])
    with pytest.raises(MeasureError):
        measure.measure("hold_release", tmp_path)


# BAD INPUT

def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        measure.measure("trip", tmp_path)


def test_garbled_wave_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("time v(vdd) v(rst_n)\n0 1.2 1.2\n1e-6 1.2 nonsense\n")
    (tmp_path / "events.txt").write_text("t_fall = 0\n")
    with pytest.raises(MeasureError):
        measure.measure("trip", tmp_path)


def test_short_row_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("time v(vdd) v(rst_n)\n0 1.2 1.2\n1e-6 1.2\n")
    (tmp_path / "events.txt").write_text("t_fall = 0\n")
    with pytest.raises(MeasureError):
        measure.measure("trip", tmp_path)


def test_garbled_event_fails(tmp_path):
    time, vdd, half = triangle()
    write(tmp_path, {"time": time, "v(vdd)": vdd, "v(rst_n)": vdd}, [("t_fall", "soon")])
    with pytest.raises(MeasureError):
        measure.measure("trip", tmp_path)


def test_missing_column_fails(tmp_path):
    time, vdd, half = triangle()
    write(tmp_path, {"time": time, "v(vdd)": vdd},
          [("t_fall", 0), ("t_turn", half), ("t_end", 2 * half)])
    with pytest.raises(MeasureError):
        measure.measure("trip", tmp_path)


def test_command_exits_nonzero_on_missing_input(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "trip"],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


# OUTPUT STAGE HOLD AT POWER-UP

def out_ramp(rise, release_v, top=1.2, pd_release_delay=20e-6, hold_from=0.0, pd_high=False, points=8001):
    """ramis_out alone on a 0 to top ramp: rst_n low until the supply reaches release_v (None: never),
    low through the pd pulse and for pd_release_delay after it. Below hold_from rst_n follows the supply."""
    pd, pd_end = rise + 0.4e-3, rise + 0.45e-3
    stop = pd_end + 0.1e-3
    time = np.linspace(0, stop, points)
    vdd = np.minimum(top * time / rise, top)
    released = vdd >= (np.inf if release_v is None else release_v)
    released &= (time < pd) | (time >= pd_end + pd_release_delay) | pd_high
    released |= vdd < hold_from
    columns = {"time": time, "v(vdd)": vdd, "v(pd)": np.where((time >= pd) & (time < pd_end), vdd, 0.0),
               "v(rst_n)": np.where(released, vdd, 0.0)}
    return columns, (rise, pd, pd_end, stop)


def write_out_ramps(folder, ramps):
    """ramps: (rise, release_v, options) for each ramp, in the deck's order."""
    events = [("release_level", 0.5)]
    for number, (rise, release_v, options) in enumerate(ramps, start=1):
        columns, window = out_ramp(rise, release_v, **options)
        write(folder, columns, [])
        os.replace(folder / "wave.txt", folder / f"ramp{number}.txt")
        events.append(("ramp", " ".join(f"{value:.9g}" for value in window)))
    with open(folder / "events.txt", "w") as handle:
        for name, value in events:
            handle.write(f"{name} = {value}\n")


def test_out_hold_known_answer(tmp_path):
    write_out_ramps(tmp_path, [(100e-6, 0.80, {}), (10e-3, 0.90, {})])
    figures = measure.measure("out_hold", tmp_path)
    assert figures["release_v"] == pytest.approx(0.80, abs=2e-3)
    assert figures["releases"] == 0
    assert figures["ramps"] == 2


def test_out_hold_lowest_release_in_either_order(tmp_path):
    write_out_ramps(tmp_path, [(100e-6, 0.90, {}), (10e-3, 0.70, {})])
    assert measure.measure("out_hold", tmp_path)["release_v"] == pytest.approx(0.70, abs=2e-3)
    write_out_ramps(tmp_path, [(100e-6, 0.70, {}), (10e-3, 0.90, {})])
    assert measure.measure("out_hold", tmp_path)["release_v"] == pytest.approx(0.70, abs=2e-3)


def test_out_hold_release_below_limit_counts_at_its_level(tmp_path):
    write_out_ramps(tmp_path, [(100e-6, 0.80, {}), (10e-3, 0.30, {})])
    figures = measure.measure("out_hold", tmp_path)
    assert figures["release_v"] == pytest.approx(0.30, abs=2e-3)
    assert figures["releases"] == 1


def test_out_hold_that_never_asserts_is_caught(tmp_path):
    # R31: the hold never asserts, so rst_n follows the supply from the first tenths of a volt
    write_out_ramps(tmp_path, [(100e-6, 0.80, {}), (10e-3, 0.80, {"hold_from": 0.5})])
    figures = measure.measure("out_hold", tmp_path)
    assert figures["release_v"] == pytest.approx(measure.HOLD_FLOOR_V, abs=2e-3)
    assert figures["releases"] == 1


def test_out_hold_release_through_pd_counts(tmp_path):
    write_out_ramps(tmp_path, [(100e-6, 0.80, {"pd_high": True}), (10e-3, 0.80, {"pd_release_delay": -10e-6})])
    assert measure.measure("out_hold", tmp_path)["releases"] == 2


def test_out_hold_never_released_fails(tmp_path):
    write_out_ramps(tmp_path, [(100e-6, 0.80, {}), (10e-3, None, {})])
    with pytest.raises(MeasureError):
        measure.measure("out_hold", tmp_path)


def test_out_hold_missing_or_garbled_input_fails(tmp_path):
    write_out_ramps(tmp_path, [(100e-6, 0.80, {}), (10e-3, 0.90, {})])
    (tmp_path / "ramp2.txt").unlink()
    with pytest.raises(MeasureError):
        measure.measure("out_hold", tmp_path)
    write_out_ramps(tmp_path, [(100e-6, 0.80, {})])
    wave = measure.read_wave(tmp_path / "ramp1.txt")
    del wave["v(rst_n)"]
    write(tmp_path, wave, [])
    os.replace(tmp_path / "wave.txt", tmp_path / "ramp1.txt")
    with pytest.raises(MeasureError):
        measure.measure("out_hold", tmp_path)
    write_out_ramps(tmp_path, [(100e-6, 0.80, {})])
    (tmp_path / "events.txt").write_text("release_level = 0.5\nramp = 1e-4 6e-4 5e-4 7e-4\n")
    with pytest.raises(MeasureError):
        measure.measure("out_hold", tmp_path)
    (tmp_path / "events.txt").write_text("release_level = 0.5\n")
    with pytest.raises(MeasureError):
        measure.measure("out_hold", tmp_path)
    write_out_ramps(tmp_path, [(100e-6, 0.80, {})])
    (tmp_path / "events.txt").write_text("release_level = 0.5\nramp = 1e-4 5e-4 5.5e-4 9e-4\n")
    with pytest.raises(MeasureError):
        measure.measure("out_hold", tmp_path)


def test_out_hold_catches_the_unasserted_hold_of_a_transistor_run():
    # out_hold.sp at tt on the output stage whose hold pull-down leaked past its weak pull-up (the
    # cell before the low-supply hold repair in doc/failures.md), every 12th and 40th point kept with
    # those around each logic edge: on the 10 ms ramp the hold never asserts and rst_n rises at 0.19 V
    figures = measure.measure("out_hold", os.path.join(ROOT, "tests", "cases", "out_hold_unasserted"))
    assert figures["release_v"] == pytest.approx(0.1916, abs=5e-3)
    assert figures["releases"] == 1
