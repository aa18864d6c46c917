import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import plot_datasheet  # noqa: E402
from plot_datasheet import PlotError  # noqa: E402


# SMALL SPEC FOLDERS

def threshold_rows(falling=0.99, hysteresis=42.5):
    rows = []
    for corner in plot_datasheet.CORNERS:
        for temperature in plot_datasheet.TEMPERATURES:
            rows.append(("falling_threshold", f"{corner} temp={temperature}", falling, "V"))
            rows.append(("hysteresis", f"{corner} temp={temperature}", hysteresis, "mV"))
    return rows


def write_values(folder, rows):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "values.csv", "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        for row, where, value, unit in rows:
            handle.write(f"{row},{where},{value},{unit},schematic\n")
    return folder / "values.csv"


def read(folder, rows):
    return plot_datasheet.read_values(str(write_values(folder, rows)))


# THRESHOLDS

def test_rising_threshold_is_falling_plus_hysteresis_in_volts(tmp_path):
    rows = threshold_rows()
    rows[rows.index(("falling_threshold", "ss_cold temp=70", 0.99, "V"))] = \
        ("falling_threshold", "ss_cold temp=70", 1.0001, "V")
    table = plot_datasheet.thresholds(read(tmp_path, rows))
    assert table["tt"][1] == pytest.approx((27, 0.99, 1.0325))
    assert table["ss_cold"][2] == pytest.approx((70, 1.0001, 1.0426))


def test_missing_hysteresis_row_fails(tmp_path):
    rows = [row for row in threshold_rows() if row[0] != "hysteresis"]
    with pytest.raises(PlotError, match="no row hysteresis"):
        plot_datasheet.thresholds(read(tmp_path, rows))


def test_missing_temperature_fails(tmp_path):
    rows = [row for row in threshold_rows() if row[1] != "ff_hot temp=70"]
    with pytest.raises(PlotError, match="ff_hot temp=70"):
        plot_datasheet.thresholds(read(tmp_path, rows))


def test_garbled_value_fails(tmp_path):
    rows = threshold_rows()
    rows[0] = ("falling_threshold", "tt temp=0", "0.99x", "V")
    with pytest.raises(PlotError, match="not a number"):
        plot_datasheet.thresholds(read(tmp_path, rows))


def test_empty_value_fails(tmp_path):
    rows = threshold_rows()
    rows[1] = ("hysteresis", "tt temp=0", "", "mV")
    with pytest.raises(PlotError, match="not a number"):
        plot_datasheet.thresholds(read(tmp_path, rows))


def test_hysteresis_in_volts_fails(tmp_path):
    rows = [(row, where, 0.0425, "V") if row == "hysteresis" else (row, where, value, unit)
            for row, where, value, unit in threshold_rows()]
    with pytest.raises(PlotError, match="not mV"):
        plot_datasheet.thresholds(read(tmp_path, rows))


def test_zero_threshold_fails(tmp_path):
    rows = threshold_rows()
    rows[0] = ("falling_threshold", "tt temp=0", 0, "V")
    with pytest.raises(PlotError, match="not a measured value"):
        plot_datasheet.thresholds(read(tmp_path, rows))


def test_missing_column_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value\nhysteresis,tt temp=0,42\n")
    with pytest.raises(PlotError, match="no column unit"):
        plot_datasheet.read_values(str(tmp_path / "values.csv"))


# MISMATCH AND MODEL

def test_mismatch_needs_every_sample(tmp_path):
    rows = [("falling_threshold_mismatch", f"tt sample {number}", 0.99, "V") for number in (1, 2, 4)]
    with pytest.raises(PlotError, match="not 1 to 3"):
        plot_datasheet.mismatch_samples(read(tmp_path, rows), 3)


def test_mismatch_sample_count_comes_from_the_limits():
    assert plot_datasheet.limit_samples("falling_threshold_mismatch") == 30


def test_model_keys_are_options(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"threshold": {"mean": 0.995}, "sigma_mv": 8.1}))
    assert plot_datasheet.read_model(str(path), "threshold.mean", "sigma_mv") == pytest.approx((0.995, 8.1))
    with pytest.raises(PlotError, match="no key v_fall_v"):
        plot_datasheet.read_model(str(path), "v_fall_v", "sigma_mv")


def test_model_sigma_in_volts_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"v_fall_v": 0.995, "sigma_mismatch_mv": 0.0081}))
    with pytest.raises(PlotError, match="millivolts"):
        plot_datasheet.read_model(str(path), "v_fall_v", "sigma_mismatch_mv")


# SUPPLY CURRENT

def test_supply_currents_by_corner_and_supply(tmp_path):
    rows = []
    for corner in plot_datasheet.CORNERS:
        for supply in (1.14, 1.26):
            rows.append(("supply_current_active", f"{corner} vdd={supply}", 200 + 100 * supply, "nA"))
            rows.append(("supply_current_pd", f"{corner} vdd={supply}", 30 + 10 * supply, "nA"))
    currents = plot_datasheet.supply_currents(read(tmp_path, rows))
    supplies, active, down = currents["ff_hot"]
    assert list(supplies) == [1.14, 1.26]
    assert list(active) == pytest.approx([314, 326])
    assert list(down) == pytest.approx([41.4, 42.6])


def test_missing_power_down_current_fails(tmp_path):
    rows = [("supply_current_active", f"{corner} vdd={supply}", 220, "nA")
            for corner in plot_datasheet.CORNERS for supply in (1.14, 1.26)]
    rows += [("supply_current_pd", f"{corner} vdd=1.14", 34, "nA") for corner in plot_datasheet.CORNERS]
    rows += [("supply_current_pd", "tt vdd=1.26", 34, "nA"), ("supply_current_pd", "ss_cold vdd=1.26", 34, "nA")]
    with pytest.raises(PlotError, match="ff_hot vdd=1.26"):
        plot_datasheet.supply_currents(read(tmp_path, rows))


# WHOLE SCRIPT

def spec_folder(folder):
    samples = [("falling_threshold_mismatch", f"tt sample {number}", 0.99 + 1e-3 * (number % 7), "V")
               for number in range(1, 31)]
    write_values(folder, threshold_rows() + samples)
    trip = folder / "trip" / "tt_temp_27"
    trip.mkdir(parents=True)
    (trip / "cells.spice").write_text("* The cells of bench trip\n* ramis_ref, extracted by the project\n"
                                      "* ramis_cmp, extracted by Magic\n* ramis_bias\n")
    powerup = folder / "powerup_100us" / "tt"
    powerup.mkdir(parents=True)
    (powerup / "events.txt").write_text("t_ramp_end = 0.0005\nt_window = 0.0006\nt_window_end = 0.000663333\n")
    (powerup / "cells.spice").write_text((trip / "cells.spice").read_text())
    return folder


def test_missing_wave_file_fails_before_any_plot(tmp_path, capsys):
    spec = spec_folder(tmp_path / "spec")
    out = tmp_path / "doc"
    out.mkdir()
    assert plot_datasheet.main([str(spec), "--to", str(out)]) == 1
    assert "missing waveform" in capsys.readouterr().err
    assert list(out.iterdir()) == []


def test_schematic_run_is_named_so(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "cells.spice").write_text("* The cells of bench idd\n* ramis_ref\n* ramis_cmp\n")
    assert plot_datasheet.netlist_source(str(run)) == "schematic"


def test_runs_on_every_drawn_block_are_named_so(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    cells = ["ramis_ref", "ramis_bias", "ramis_div", "ramis_cmp", "ramis_out"]
    (run / "cells.spice").write_text("".join(f"* {cell}, extracted by Magic\n" for cell in cells))
    assert plot_datasheet.netlist_source(str(run)) == "all five blocks extracted"
    (run / "cells.spice").write_text("".join(f"* {cell}, extracted by Magic\n" for cell in cells[:4]))
    assert plot_datasheet.netlist_source(str(run)) == "extracted " + " and ".join(sorted(cells[:4]))
