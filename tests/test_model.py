import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))

import ramis_model  # noqa: E402
from ramis_model import ModelError  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


# RICE'S FORMULA

def white(bandwidth, density=1e-12, points=20001):
    frequency = np.linspace(0, bandwidth, points)
    return frequency, np.full_like(frequency, density)


def test_moments_of_white_noise():
    frequency, density = white(1e5)
    m0, m2 = ramis_model.spectral_moments(frequency, density)
    assert m0 == pytest.approx(1e-12 * 1e5, rel=1e-6)
    assert m2 == pytest.approx(1e-12 * 1e15 / 3, rel=1e-6)


def test_zero_level_rate_of_white_noise_is_bandwidth_over_root_three():
    frequency, density = white(1e5)
    m0, m2 = ramis_model.spectral_moments(frequency, density)
    assert ramis_model.upcrossing_rate(m0, m2, 0.0) == pytest.approx(1e5 / math.sqrt(3), rel=1e-4)


def test_rate_falls_with_the_square_of_the_level():
    frequency, density = white(1e5)
    m0, m2 = ramis_model.spectral_moments(frequency, density)
    sigma = math.sqrt(m0)
    rate = ramis_model.upcrossing_rate(m0, m2, 2 * sigma)
    assert rate == pytest.approx(1e5 / math.sqrt(3) * math.exp(-2), rel=1e-4)
    # the sign of the level does not matter, only its size against sigma
    assert ramis_model.upcrossing_rate(m0, m2, -2 * sigma) == pytest.approx(rate)


def test_false_trip_probability_is_rate_times_time_when_small():
    m0, m2 = 1.0, 3.0e10  # sqrt(m2/m0) = 1.732e5 Hz
    level = 6.0
    rate = math.sqrt(3e10) * math.exp(-18)
    assert ramis_model.false_trip_probability(m0, m2, level, 10e-3) == pytest.approx(rate * 10e-3, rel=1e-4)
    assert ramis_model.log10_false_trip(m0, m2, level, 10e-3) == pytest.approx(math.log10(rate * 10e-3), abs=1e-4)


def test_false_trip_probability_saturates_at_one():
    assert ramis_model.false_trip_probability(1.0, 1e10, 0.0, 10e-3) == pytest.approx(1.0)


def test_log_of_false_trip_stays_finite_where_probability_underflows():
    m0, m2 = 1e-8, 1e-4  # 100 uV rms, 100 Hz
    level = 11e-3  # 110 sigma
    assert ramis_model.false_trip_probability(m0, m2, level, 10e-3) == 0.0
    expected = math.log10(10e-3 * 100) - level ** 2 / (2 * m0) / math.log(10)
    assert ramis_model.log10_false_trip(m0, m2, level, 10e-3) == pytest.approx(expected, rel=1e-9)


def test_silent_spectrum_fails():
    frequency, density = white(1e5, density=0.0)
    with pytest.raises(ModelError):
        ramis_model.spectral_moments(frequency, density)


# THRESHOLD FORMULA

SUPPLY = np.linspace(0.85, 1.15, 301)


def test_threshold_with_round_numbers():
    tap = 0.4 * (SUPPLY - 0.5)
    vref = np.full_like(SUPPLY, 0.2)
    point = ramis_model.threshold(SUPPLY, tap, vref, 0.0)
    assert point["v"] == pytest.approx(1.000, abs=1e-9)
    assert point["k"] == pytest.approx(0.4, rel=1e-9)
    assert point["c_vbe"] == pytest.approx(0.5, abs=1e-9)


def test_positive_offset_raises_the_threshold_by_offset_over_k():
    tap = 0.4 * (SUPPLY - 0.5)
    vref = np.full_like(SUPPLY, 0.2)
    point = ramis_model.threshold(SUPPLY, tap, vref, 4e-3)
    assert point["v"] == pytest.approx(1.010, abs=1e-9)
    point = ramis_model.threshold(SUPPLY, tap, vref, -4e-3)
    assert point["v"] == pytest.approx(0.990, abs=1e-9)


def test_line_sensitivity_enters_the_gain():
    # vref rises 20 mV/V: 0.4 (V - 0.5) = 0.2 + 0.02 (V - 1) gives V = 0.18/0.38 + ... solved exactly
    tap = 0.4 * (SUPPLY - 0.5)
    vref = 0.2 + 0.02 * (SUPPLY - 1.0)
    point = ramis_model.threshold(SUPPLY, tap, vref, 0.0)
    assert point["v"] == pytest.approx((0.4 * 0.5 + 0.2 - 0.02) / (0.4 - 0.02), abs=1e-9)
    assert point["line_slope"] == pytest.approx(0.02, rel=1e-6)
    assert ramis_model.gain_to_supply(point) == pytest.approx(1 / 0.38, rel=1e-6)


def test_curved_tap_is_read_by_its_tangent_at_the_threshold():
    # a junction's log term makes c Vbe depend on the supply; the tangent must give back the exact root
    tap = 0.35 * (SUPPLY - 0.45 - 0.02 * np.log(SUPPLY))
    vref = np.full_like(SUPPLY, 0.2)
    point = ramis_model.threshold(SUPPLY, tap, vref, 0.0)
    assert float(np.interp(point["v"], SUPPLY, tap)) == pytest.approx(0.2, abs=1e-6)


def test_threshold_outside_the_sweep_fails():
    tap = 0.4 * (SUPPLY - 0.5)
    vref = np.full_like(SUPPLY, 0.4)  # threshold at 1.5 V
    with pytest.raises(ModelError):
        ramis_model.threshold(SUPPLY, tap, vref, 0.0)


# SPREAD

def test_worst_pair_in_either_order():
    assert ramis_model.worst_pair([0.99, 1.01, 1.00]) == (0.99, 1.01)
    assert ramis_model.worst_pair([1.01, 1.00, 0.99]) == (0.99, 1.01)


def test_mismatch_sigma_adds_in_quadrature_and_scales_by_gain():
    sigma = ramis_model.mismatch_sigma(3e-3, 4e-3, 0.0, 2.0)
    assert sigma["total"] == pytest.approx(10e-3)
    assert sigma["reference"] == pytest.approx(6e-3)
    assert sigma["divider"] == pytest.approx(8e-3)


# SIMULATOR OUTPUT

def test_table_reads_scale_and_columns():
    table = ramis_model.read_table(case("model_table.txt"), ["v(out)", "v(xcmp.o1)"])
    assert table["scale"][1] == pytest.approx(0.11)
    assert table["v(xcmp.o1)"][2] == pytest.approx(0.4)


@pytest.mark.parametrize("name", ["model_table_garbled.txt", "model_table_short_row.txt", "missing.txt"])
def test_garbled_or_missing_table_fails(name):
    with pytest.raises(ModelError):
        ramis_model.read_table(case(name), ["v(out)", "v(xcmp.o1)"])


def test_table_with_nan_fails():
    with pytest.raises(ModelError):
        ramis_model.read_table(case("model_table_nan.txt"), ["onoise_spectrum"])


def test_table_with_other_columns_fails():
    with pytest.raises(ModelError):
        ramis_model.read_table(case("model_table.txt"), ["v(out)", "v(inp)"])


@pytest.mark.parametrize("name", ["model_ngspice_error.log", "model_ngspice_timestep.log"])
def test_ngspice_errors_fail(name):
    with pytest.raises(ModelError):
        ramis_model.check_log(case(name), 0)


def test_noise_log_without_the_sparse_solver_fails():
    with pytest.raises(ModelError, match="SPARSE"):
        ramis_model.check_log(case("model_ngspice_clean.log"), 0, ramis_model.SPARSE_SOLVER)


def test_clean_log_passes_unless_ngspice_failed():
    ramis_model.check_log(case("model_ngspice_clean.log"), 0)
    with pytest.raises(ModelError):
        ramis_model.check_log(case("model_ngspice_clean.log"), 1)


def test_crossings_in_both_directions():
    table = ramis_model.read_table(case("model_table.txt"), ["v(out)", "v(xcmp.o1)"])
    assert ramis_model.crossing(table["scale"], table["v(out)"], 0.5, falling=True) == pytest.approx(0.115)
    with pytest.raises(ModelError):
        ramis_model.crossing(table["scale"], table["v(out)"], 0.5, falling=False)


def test_silent_divider_fails_the_thermal_check():
    frequency = np.logspace(0, 6, 121)
    resistance = np.full_like(frequency, 1.6e6)
    thermal = 4 * ramis_model.BOLTZMANN * 300.15 * 1.6e6
    ramis_model.check_thermal_noise(frequency, np.full_like(frequency, thermal), resistance, 27)
    with pytest.raises(ModelError):
        ramis_model.check_thermal_noise(frequency, np.full_like(frequency, 0.1 * thermal), resistance, 27)


def test_mismatch_header_switches_every_section(tmp_path):
    simulator = ramis_model.Simulator(str(tmp_path), case("model_header.spice"), case("model_header.spice"))
    with open(simulator.with_mismatch(5)) as handle:
        text = handle.read()
    assert "cornerMOSlv.lib mos_tt_mismatch" in text
    assert "cornerHBT.lib hbt_typ_mismatch" in text
    assert "cornerDIO.lib dio_tt\n" in text
    assert text.rstrip().endswith(".option seed=5")


def test_mismatch_header_missing_a_section_fails(tmp_path):
    simulator = ramis_model.Simulator(str(tmp_path), case("model_header_no_hbt.spice"), case("model_header.spice"))
    with pytest.raises(ModelError):
        simulator.with_mismatch(5)


def fake_ngspice(folder, script):
    """A stand-in ngspice on PATH, so the run and its checks are tested without a simulator."""
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def test_run_with_missing_output_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo 'No. of Data Rows : 3'\n"))
    simulator = ramis_model.Simulator(str(tmp_path), case("model_header.spice"), case("model_header.spice"))
    with pytest.raises(ModelError, match="wrote no"):
        simulator.run("probe", "probe deck", "r1 a 0 1", ["probe.txt"])


def test_run_keeps_no_stale_output(tmp_path, monkeypatch):
    (tmp_path / "probe.txt").write_text("frequency onoise_spectrum\n1 1\n2 1\n")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "exit 0\n"))
    simulator = ramis_model.Simulator(str(tmp_path), case("model_header.spice"), case("model_header.spice"))
    with pytest.raises(ModelError, match="wrote no"):
        simulator.run("probe", "probe deck", "r1 a 0 1", ["probe.txt"])


def test_run_with_garbled_output_fails_when_read(tmp_path, monkeypatch):
    garbled = open(case("model_table_garbled.txt")).read()
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, f"cat > probe.txt <<'END'\n{garbled}END\n"))
    simulator = ramis_model.Simulator(str(tmp_path), case("model_header.spice"), case("model_header.spice"))
    (path,) = simulator.run("probe", "probe deck", "r1 a 0 1", ["probe.txt"])
    with pytest.raises(ModelError):
        ramis_model.read_table(path, ["v(out)", "v(xcmp.o1)"])


def test_run_with_ngspice_error_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo 'Error: no such vector v(out)'\ntouch probe.txt\n"))
    simulator = ramis_model.Simulator(str(tmp_path), case("model_header.spice"), case("model_header.spice"))
    with pytest.raises(ModelError):
        simulator.run("probe", "probe deck", "r1 a 0 1", ["probe.txt"])


def test_report_refuses_a_value_that_is_not_finite():
    result = {"corner": "tt", "corner_supply_v": 1.2, "temperature_c": 27,
              "parameters": {name: 0.1 for name in (
                  "vref_v", "line_sensitivity_ppm_per_v", "vref_slope_uv_per_c", "c_vbe_v", "k_high",
                  "k_low", "offset_v", "offset_rise_v")},
              "predictions": {"falling_dc_v": 1.001, "rising_dc_v": 1.029, "delay_fall_us": 10.0,
                              "delay_rise_us": 10.0, "noise_bandwidth_hz": 1e5,
                              "falling_v": 1.0, "rising_v": 1.03, "hysteresis_mv": 30.0,
                              "temperature_spread_mv": 5.0, "input_noise_uv": 100.0,
                              "hysteresis_step_mv": 11.0, "false_trip_10ms": 0.0,
                              "input_noise_by_source_uv": {"reference": 30.0, "tap": 30.0, "comparator": 50.0},
                              "false_trip_10ms_log10": float("nan"),
                              "mismatch_sigma_mv": {"total": 8, "reference": 7, "divider": 2, "comparator": 3}},
              "transistors": {"falling_v": 1.0, "rising_v": 1.03},
              "falling_error_mv": 0.5, "rising_error_mv": 0.5}
    with pytest.raises(ModelError):
        ramis_model.report(result)
    result["predictions"]["false_trip_10ms_log10"] = -300.0
    text = ramis_model.report(result)
    assert "falling_error_mv = 0.5" in text
    assert "false_trip_10ms = 1e-300" in text
    assert all("=" not in line for line in text.splitlines() if line.startswith("#"))


def test_model_without_signoff_environment_exits_non_zero():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, os.path.join(ROOT, "model", "ramis_model.py")], env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "not set" in run.stderr


# PROCESS SPREAD

def corner_result(corner, values):
    return {"corner": corner,
            "predictions": {"falling_dc_v_by_temperature": {str(t): v for t, v in zip((0, 27, 70), values)}}}


def test_process_spread_in_either_order():
    results = [corner_result("tt", (0.995, 0.998, 0.997)), corner_result("ss_cold", (0.990, 1.004, 0.999)),
               corner_result("ff_hot", (0.987, 0.992, 0.995))]
    for ordered in (results, results[::-1]):
        text = ramis_model.process_spread(ordered)
        assert "process_spread_0c_mv = 8" in text
        assert "process_spread_27c_mv = 12" in text
        assert "process_spread_70c_mv = 4" in text


def test_process_spread_needs_every_temperature():
    results = [corner_result("tt", (0.995, 0.998, 0.997)), corner_result("ss_cold", (0.990, 1.004, 0.999))]
    del results[1]["predictions"]["falling_dc_v_by_temperature"]["70"]
    with pytest.raises(ModelError):
        ramis_model.process_spread(results)
    with pytest.raises(ModelError):
        ramis_model.process_spread(results[:1])


def test_garbled_corner_result_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model.json").write_text('{"corner": "tt", "predictions": ')
    with pytest.raises(ModelError):
        ramis_model.read_results(str(tmp_path))
    (folder / "model.json").unlink()
    with pytest.raises(ModelError):
        ramis_model.read_results(str(tmp_path))
