#!/usr/bin/env python3
"""Write the datasheet's plots, doc/datasheet_*.png, from a sign-off spec folder and an idd sweep."""

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

LIMITS_PATH = os.path.join(ROOT, "signoff", "ramis.limits.toml")
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "k", "ss_cold": "b", "ff_hot": "r"}
TEMPERATURES = (0, 27, 70)
FIELDS = ("row", "where", "value", "unit")
FIGURE_SIZE = (6, 4)  # inches at 100 dpi
DPI = 100
MEAN_KEY = "predictions.falling_v"  # volts
SIGMA_KEY = "predictions.mismatch_sigma_mv.total"  # millivolts
SAMPLE = re.compile(r"^tt sample (\d+)$")
SUPPLY = re.compile(r"^(\w+) vdd=([\d.]+)$")
EXTRACTED = re.compile(r"^\* (\w+), extracted\b")
BLOCKS = ("ramis_ref", "ramis_bias", "ramis_div", "ramis_cmp", "ramis_out")


class PlotError(Exception):
    pass


# VALUES.CSV

def read_values(path):
    """Rows of a values.csv as {row: {where: (text, unit)}}; values are read as numbers when used."""
    if not os.path.isfile(path):
        raise PlotError(f"missing {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [field for field in FIELDS if field not in (reader.fieldnames or [])]
        if missing:
            raise PlotError(f"{path}: no column {', '.join(missing)}")
        values = {}
        for line in reader:
            row, where = line["row"].strip(), line["where"].strip()
            entry = (line["value"].strip(), line["unit"].strip())
            known = values.setdefault(row, {})
            if where in known and known[where] != entry:
                raise PlotError(f"{path}: {row} at '{where}' is given twice, as {known[where]} and {entry}")
            known[where] = entry
    return values


def number_at(values, row, where, unit):
    if row not in values:
        raise PlotError(f"values.csv has no row {row}")
    if where not in values[row]:
        raise PlotError(f"row {row} has no value at '{where}'")
    text, found = values[row][where]
    if found != unit:
        raise PlotError(f"row {row} at '{where}' is in '{found}', not {unit}")
    try:
        number = float(text)
    except ValueError:
        raise PlotError(f"row {row} at '{where}': '{text}' is not a number") from None
    if not math.isfinite(number):
        raise PlotError(f"row {row} at '{where}' is not finite")
    return number


def positive(values, row, where, unit):
    number = number_at(values, row, where, unit)
    if number <= 0:
        raise PlotError(f"row {row} at '{where}' is {number:g} {unit}, not a measured value")
    return number


# FIGURES

def thresholds(values):
    """(temperature, V_fall, V_rise) in volts for each corner; V_rise is V_fall plus the hysteresis."""
    table = {}
    for corner in CORNERS:
        points = []
        for temperature in TEMPERATURES:
            where = f"{corner} temp={temperature}"
            falling = positive(values, "falling_threshold", where, "V")
            hysteresis = number_at(values, "hysteresis", where, "mV")
            points.append((temperature, falling, falling + 1e-3 * hysteresis))
        table[corner] = points
    return table


def mismatch_samples(values, count, row="falling_threshold_mismatch"):
    """The row's falling thresholds at tt, sample 1 to count, in volts."""
    if row not in values:
        raise PlotError(f"values.csv has no row {row}")
    samples = {}
    for where in values[row]:
        match = SAMPLE.match(where)
        if not match:
            raise PlotError(f"row {row}: '{where}' is not a sample at tt")
        samples[int(match.group(1))] = positive(values, row, where, "V")
    if sorted(samples) != list(range(1, count + 1)):
        raise PlotError(f"row {row} has samples {sorted(samples)}, not 1 to {count}")
    return np.array([samples[number] for number in range(1, count + 1)])


def limit_samples(row):
    with open(LIMITS_PATH, "rb") as handle:
        limits = tomllib.load(handle)
    for spec in limits.get("spec", []):
        if spec.get("name") == row and "samples" in spec:
            return int(spec["samples"])
    raise PlotError(f"{LIMITS_PATH} gives no sample count for {row}")


def supply_currents(values, expected=None):
    """{corner: (supplies, active nA, power-down nA)} from an idd sweep over vdd.

    Every corner must have the same supplies, and exactly the expected ones when they are given.
    """
    table = {}
    for row in ("supply_current_active", "supply_current_pd"):
        if row not in values:
            raise PlotError(f"values.csv has no row {row}")
        for where in values[row]:
            match = SUPPLY.match(where)
            if not match:
                raise PlotError(f"row {row}: '{where}' is not 'CORNER vdd=V'")
            table.setdefault(match.group(1), {}).setdefault(float(match.group(2)), {})[row] = \
                positive(values, row, where, "nA")
    if expected is None:
        expected = sorted({supply for corner in table.values() for supply in corner})
    if len(expected) < 2:
        raise PlotError(f"the idd sweep has {len(expected)} supplies, not a sweep")
    currents = {}
    for corner in CORNERS:
        if corner not in table:
            raise PlotError(f"the idd sweep has no runs at {corner}")
        supplies = sorted(table[corner])
        if supplies != sorted(expected):
            raise PlotError(f"the idd sweep has vdd={', '.join(f'{supply:g}' for supply in supplies)} at {corner}, "
                            f"not {', '.join(f'{supply:g}' for supply in sorted(expected))}")
        for supply in supplies:
            if len(table[corner][supply]) != 2:
                raise PlotError(f"the idd sweep lacks a current at {corner} vdd={supply:g}")
        currents[corner] = (np.array(supplies),
                            np.array([table[corner][supply]["supply_current_active"] for supply in supplies]),
                            np.array([table[corner][supply]["supply_current_pd"] for supply in supplies]))
    return currents


def read_model(path, mean_key, sigma_key):
    """Predicted mean (V) and mismatch sigma (mV) of the falling threshold; dotted keys reach nested tables."""
    if not os.path.isfile(path):
        raise PlotError(f"missing model file {path}")
    try:
        with open(path) as handle:
            model = json.load(handle)
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: {error}") from None
    found = []
    for key in (mean_key, sigma_key):
        node = model
        for part in key.split("."):
            if not isinstance(node, dict) or part not in node:
                raise PlotError(f"{path} has no key {key}")
            node = node[part]
        if isinstance(node, bool) or not isinstance(node, (int, float)) or not math.isfinite(node):
            raise PlotError(f"{path}: {key} is not a number")
        found.append(float(node))
    mean, sigma = found

    # a mean in mV or a sigma in V would still draw a curve, off the histogram
    if not 0.5 < mean < 1.5:
        raise PlotError(f"{path}: {mean_key} = {mean:g} is not a threshold in volts")
    if not 0.1 < sigma < 100:
        raise PlotError(f"{path}: {sigma_key} = {sigma:g} is not a spread in millivolts")
    return mean, sigma


def run_folder(spec, bench, corner="tt"):
    folder = os.path.join(spec, bench, corner)
    if not os.path.isdir(folder):
        raise PlotError(f"missing run folder {folder}")
    return folder


def netlist_source(folder):
    """Which cells a run simulated from their extracted netlists, from its cells.spice."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise PlotError(f"missing {path}")
    with open(path) as handle:
        extracted = sorted({match.group(1) for match in map(EXTRACTED.match, handle) if match})
    if not extracted:
        return "schematic"
    if extracted == ["ramis_cmp", "ramis_ref"]:
        return "extracted core"
    if extracted == sorted(BLOCKS):
        return "all five blocks extracted"
    return "extracted " + " and ".join(extracted)


def common_source(folders):
    """The netlist source shared by every run folder given; a mix of sources is an error."""
    if not folders:
        raise PlotError("no run folders to tell the netlists from")
    sources = {netlist_source(folder) for folder in folders}
    if len(sources) != 1:
        raise PlotError(f"the runs simulated different netlists: {', '.join(sorted(sources))}")
    return sources.pop()


def bench_folders(spec, bench):
    folder = os.path.join(spec, bench)
    if not os.path.isdir(folder):
        raise PlotError(f"missing bench folder {folder}")
    return [os.path.join(folder, name) for name in sorted(os.listdir(folder))
            if os.path.isdir(os.path.join(folder, name))]


def check_row(values, row, where, unit, measured):
    """A figure measured again from a run folder must match the folder's values.csv."""
    recorded = number_at(values, row, where, unit)
    if abs(recorded - measured) > 1e-4 * max(abs(recorded), 1.0):
        raise PlotError(f"row {row} at '{where}' is {recorded:g} {unit}, but its run folder gives {measured:g}")


# PLOTS

def new_figure(rows=1, columns=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(rows, columns, figsize=FIGURE_SIZE, dpi=DPI, **options)
    return plt, figure, axes


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def plot_thresholds(table, source, path):
    plt, figure, axis = new_figure()
    for corner in CORNERS:
        temperatures, falling, rising = zip(*table[corner])
        colour = COLOURS[corner]
        axis.plot(temperatures, falling, colour + "-o", markersize=4, label=f"{corner} V_fall")
        axis.plot(temperatures, rising, colour + "--s", markersize=4, label=f"{corner} V_rise")
    for limit in (0.93, 1.07):
        axis.axhline(limit, color="0.4", linestyle=":", linewidth=1)
    axis.text(TEMPERATURES[-1], 0.933, "limit 0.93 V", fontsize=7, color="0.3", ha="right")
    axis.text(TEMPERATURES[-1], 1.062, "limit 1.07 V", fontsize=7, color="0.3", ha="right")
    axis.set_ylim(0.92, 1.08)
    axis.set_xticks(TEMPERATURES)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("supply at the trip (V)")
    axis.set_title(f"Falling and rising thresholds ({source})", fontsize=9)
    axis.legend(fontsize=7, ncol=3, loc="lower center", bbox_to_anchor=(0.5, 0.1))
    axis.grid(alpha=0.3)
    save(plt, figure, path)


def plot_mismatch(samples, model, source, path):
    plt, figure, axis = new_figure()
    mean, sigma = float(np.mean(samples)), 1e3 * float(np.std(samples, ddof=1))
    counts, edges, _ = axis.hist(samples, bins=10, color="0.75", edgecolor="k",
                                 label=f"{len(samples)} samples at tt: mean {mean:.4f} V, sigma {sigma:.1f} mV")
    if model is not None:
        model_mean, model_sigma = model
        spread = 1e-3 * model_sigma
        low = min(edges[0], model_mean - 4 * spread)
        high = max(edges[-1], model_mean + 4 * spread)
        supply = np.linspace(low, high, 200)
        density = np.exp(-0.5 * ((supply - model_mean) / spread) ** 2) / (spread * math.sqrt(2 * math.pi))
        axis.plot(supply, len(samples) * (edges[1] - edges[0]) * density, "r-",
                  label=f"model: mean {model_mean:.4f} V, sigma {model_sigma:.1f} mV")
    axis.set_xlabel("falling threshold (V)")
    axis.set_ylabel("samples")
    axis.set_title(f"Falling threshold over mismatch at tt\n({source})", fontsize=9)
    axis.legend(fontsize=7, loc="upper left")
    axis.set_ylim(0, 1.35 * max(counts))
    axis.grid(alpha=0.3)
    save(plt, figure, path)


def plot_powerup(wave, figures, source, path):
    plt, figure, (top, bottom) = new_figure(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    time = 1e6 * wave["time"]
    top.plot(time, measure.column(wave, "v(rst_n)"), "r-", linewidth=2.5, label="rst_n")
    top.plot(time, measure.column(wave, "v(vdd)"), "k-", linewidth=1, label="vdd")
    top.axhline(figures["rising_v"], color="b", linestyle="--", linewidth=1,
                label=f"rising threshold {figures['rising_v']:.3f} V, slow ramp")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="lower right")
    top.set_title(f"Power-up in 100 us at tt ({source})", fontsize=9)
    for name, label, style in (("v(xramis.cmp)", "cmp", "b-"), ("v(xramis.xout.okraw)", "okraw", "c--"),
                               ("v(xramis.xout.hold)", "hold", "m-"), ("v(xramis.xout.rdone)", "rdone", "g-")):
        bottom.plot(time, measure.column(wave, name), style, linewidth=1, label=label)
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7, ncol=4, loc="lower right")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    save(plt, figure, path)


def plot_wakeup(wave, events, figures, source, path):
    plt, figure, (top, bottom) = new_figure(2, 1, sharex=True)
    start = measure.event(events, "t_wake")
    valid = start + 1e-6 * figures["valid_us"]
    end = min(measure.event(events, "t_wake_end"), start + 3 * (valid - start) + 10e-6)
    window = (wave["time"] >= start - 10e-6) & (wave["time"] <= end)
    time = 1e6 * (wave["time"][window] - start)
    top.plot(time, measure.column(wave, "v(rst_n)")[window], "r-", linewidth=2.5, label="rst_n")
    top.plot(time, measure.column(wave, "v(pd)")[window], "g-", label="pd")
    top.plot(time, measure.column(wave, "v(vdd)")[window], "k-", linewidth=1, label="vdd")
    bottom.plot(time, measure.column(wave, "v(xramis.cmp)")[window], "b-", label="cmp")
    bottom.plot(time, measure.column(wave, "v(xramis.xout.wcap)")[window], "m-", label="wcap")
    for axis in (top, bottom):
        axis.axvline(1e6 * (valid - start), color="0.3", linestyle="--", linewidth=1)
        axis.set_ylabel("V")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="center right")
    top.text(1e6 * (valid - start), 0.6, f"  reset valid, {figures['valid_us']:.1f} us", fontsize=7)
    bottom.set_xlabel("time from the pd edge (us)")
    top.set_title(f"Wake-up from power-down at tt ({source})", fontsize=9)
    save(plt, figure, path)


def plot_idd(currents, source, path):
    plt, figure, (left, right) = new_figure(1, 2)
    for corner in CORNERS:
        supplies, active, down = currents[corner]
        left.plot(supplies, active, COLOURS[corner] + "-o", markersize=4, label=corner)
        right.plot(supplies, down, COLOURS[corner] + "-o", markersize=4, label=corner)
    for axis, name in ((left, "active"), (right, "power-down")):
        axis.set_xlabel("vdd (V)")
        axis.set_ylabel(f"{name} supply current (nA)")
        axis.set_ylim(bottom=0)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(f"Supply current against supply ({source})", fontsize=9)
    save(plt, figure, path)


# MAIN

def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="spec folder of a signoff run of signoff/ramis.toml")
    parser.add_argument("--idd", help="spec folder of the idd sweep over vdd")
    parser.add_argument("--supplies", help="supplies that the idd sweep must cover, such as 1.14,1.2,1.26")
    parser.add_argument("--model", help="JSON output of the threshold model")
    parser.add_argument("--mean-key", default=MEAN_KEY, help="model key of the mean falling threshold in V")
    parser.add_argument("--sigma-key", default=SIGMA_KEY, help="model key of its mismatch sigma in mV")
    parser.add_argument("--run", default="signoff run", help="run named in the titles of the spec folder's plots")
    parser.add_argument("--idd-run", default="signoff sim sweep", help="run named in the title of the idd plot")
    parser.add_argument("--to", required=True, help="folder for the PNGs")
    return parser.parse_args(argv)


def main(argv):
    options = arguments(argv)
    try:
        if not os.path.isdir(options.to):
            raise PlotError(f"missing output folder {options.to}")
        values = read_values(os.path.join(options.spec, "values.csv"))
        source = f"{options.run}, {common_source(bench_folders(options.spec, 'trip'))}"

        # thresholds and mismatch
        table = thresholds(values)
        samples = mismatch_samples(values, limit_samples("falling_threshold_mismatch"))
        model = None
        if options.model:
            model = read_model(options.model, options.mean_key, options.sigma_key)

        # waveforms at tt
        folder = run_folder(options.spec, "powerup_100us")
        powerup_wave, powerup_events = measure.inputs("powerup", folder)
        powerup = measure.powerup(powerup_wave, powerup_events)
        check_row(values, "powerup_100us", "tt", "mV", powerup["margin_mv"])
        powerup_source = f"{options.run}, {netlist_source(folder)}"
        folder = run_folder(options.spec, "wakeup")
        wakeup_wave, wakeup_events, triangle = measure.inputs("wakeup", folder)
        wakeup = measure.wakeup(wakeup_wave, wakeup_events, triangle)
        check_row(values, "wakeup_time", "tt", "us", wakeup["valid_us"])
        wakeup_source = f"{options.run}, {netlist_source(folder)}"

        # supply current
        currents = None
        if options.idd:
            idd_values = read_values(os.path.join(options.idd, "values.csv"))
            expected = None
            if options.supplies:
                try:
                    expected = [float(supply) for supply in options.supplies.split(",")]
                except ValueError:
                    raise PlotError(f"--supplies {options.supplies} is not a list of volts") from None
            currents = supply_currents(idd_values, expected)
            idd_source = f"{options.idd_run}, {common_source(bench_folders(options.idd, 'idd'))}"
        else:
            print("plot_datasheet: no --idd folder, so datasheet_idd.png is not written", file=sys.stderr)

        # every input was read before the first PNG is written
        plot_thresholds(table, source, os.path.join(options.to, "datasheet_thresholds.png"))
        plot_mismatch(samples, model, source if model is None else source + ", curve from the model",
                      os.path.join(options.to, "datasheet_mismatch.png"))
        plot_powerup(powerup_wave, powerup, powerup_source, os.path.join(options.to, "datasheet_powerup.png"))
        plot_wakeup(wakeup_wave, wakeup_events, wakeup, wakeup_source,
                    os.path.join(options.to, "datasheet_wakeup.png"))
        if currents is not None:
            plot_idd(currents, idd_source, os.path.join(options.to, "datasheet_idd.png"))
    except (PlotError, measure.MeasureError, OSError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
