#!/usr/bin/env python3
import argparse
import itertools
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT_DIR = ROOT / "build" / "vth_sweep"
PLOT_PATH = ROOT / "doc" / "vth_sweep.png"

PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (0, 27, 70)
LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 5.0, 7.0, 10.0)
WIDTHS_UM = (0.15, 0.3, 1.0, 5.0)
PAIR_FIRST_LENGTHS_UM = (0.13, 0.18, 0.25, 0.35)
PAIR_SECOND_LENGTHS_UM = (0.25, 0.35, 0.5, 0.7, 1.0, 2.0, 5.0)
PAIR_WIDTHS_UM = (0.15, 0.3, 1.0, 5.0)
PAIR_RATIOS = (1 / 4, 1.0, 4.0, 16.0, 64.0)
PAIR_VX_START, PAIR_VX_STOP, PAIR_VX_STEP = 0.0, 0.8, 0.01
WRDATA_CHUNK = 100

VDS = 0.6  # volts, drain bias of the single-device sweep
VGS_START, VGS_STOP, VGS_STEP = -0.1, 0.8, 0.005
ICC_PER_SQUARE = 100e-9  # constant-current threshold criterion, A per W/L
PAIR_SQUARES_M1 = 20.0
PAIR_BIAS_TT = 10e-9  # pair current at tt 27 C, scaled with the leakage of the source device
VREF_TARGET = 0.200
VREF_WINDOW = (0.150, 0.250)
SPREAD_LIMIT = 0.025

MODEL_LIB = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
KIT_SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"


# EXTRACTION

def _clean_curve(vgs, ids):
    vgs = np.asarray(vgs, dtype=float)
    ids = np.asarray(ids, dtype=float)
    if vgs.ndim != 1 or vgs.shape != ids.shape or vgs.size < 3:
        raise ValueError("gate sweep and drain current must be 1-D arrays of equal length (at least 3 points)")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(ids))):
        raise ValueError("curve contains non-finite values")
    if np.any(np.diff(vgs) <= 0):
        raise ValueError("gate voltage must rise strictly along the sweep")
    return vgs, np.abs(ids)


def constant_current_vth(vgs, ids, width, length, per_square=ICC_PER_SQUARE):
    """Gate voltage at which |Id| = per_square * W/L, interpolated in log(Id)."""
    if width <= 0 or length <= 0 or per_square <= 0:
        raise ValueError("width, length and criterion current must be positive")
    vgs, ids = _clean_curve(vgs, ids)
    target = per_square * width / length
    above = np.nonzero(ids >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise ValueError("drain current does not cross the criterion inside the sweep")
    high = above[0]
    low = high - 1
    if ids[low] <= 0:
        return float(vgs[high])
    log_low, log_high = math.log(ids[low]), math.log(ids[high])
    fraction = (math.log(target) - log_low) / (log_high - log_low)
    return float(vgs[low] + fraction * (vgs[high] - vgs[low]))


def zero_vgs_leakage(vgs, ids, width):
    """Drain current at Vgs = 0 per unit width (A per width unit)."""
    if width <= 0:
        raise ValueError("width must be positive")
    vgs, ids = _clean_curve(vgs, ids)
    if vgs[0] > 0 or vgs[-1] < 0:
        raise ValueError("sweep does not contain Vgs = 0")
    return float(np.exp(np.interp(0.0, vgs, np.log(np.maximum(ids, 1e-30))))) / width


def worst_spread(vref_tt, vref_ss, vref_ff):
    """Relative shift from tt of larger magnitude, with its sign; arguments may be sequences over temperature."""
    tt, ss, ff = (np.atleast_1d(np.asarray(values, dtype=float)) for values in (vref_tt, vref_ss, vref_ff))
    if not tt.shape == ss.shape == ff.shape:
        raise ValueError("corner sequences must have equal length")
    if not (np.all(np.isfinite(tt)) and np.all(np.isfinite(ss)) and np.all(np.isfinite(ff))) or np.any(tt == 0):
        raise ValueError("reference values must be finite and tt nonzero")
    shifts = np.concatenate(((ss - tt) / tt, (ff - tt) / tt))
    return float(shifts[np.argmax(np.abs(shifts))])


def crossing(xs, ys, level=0.0):
    """First x where the piecewise-linear y(x) reaches level, or None."""
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float) - level
    for index in range(len(xs) - 1):
        if ys[index] == 0:
            return float(xs[index])
        if ys[index] * ys[index + 1] < 0:
            return float(xs[index] - ys[index] * (xs[index + 1] - xs[index]) / (ys[index + 1] - ys[index]))
    if ys[-1] == 0:
        return float(xs[-1])
    return None


def pick_best_pair(rows, limit=SPREAD_LIMIT, window=VREF_WINDOW):
    """Smallest worst-corner spread inside the vref window, then smallest |TC|.

    Returns (row, meets_limit). Rows without a usable operating point are skipped.
    """
    usable = [row for row in rows
              if row.get("vref") is not None and window[0] <= row["vref"] <= window[1]]
    if not usable:
        raise ValueError("no pair reaches a reference inside the window")
    passing = [row for row in usable if abs(row["spread"]) <= limit]
    if passing:
        return min(passing, key=lambda row: (abs(row["tc_ppm"]), abs(row["spread"]))), True
    return min(usable, key=lambda row: abs(row["spread"])), False


# NGSPICE

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root)


def write_spiceinit(directory):
    lines = []
    for line in (pdk_root() / KIT_SPICEINIT).read_text().splitlines():
        if line.strip().startswith("osdi"):
            line = line.replace("$PDK_ROOT", str(pdk_root())).replace("$PDK", "ihp-sg13g2")
            lines.append(line)
    if not lines:
        raise RuntimeError("no osdi lines found in the kit spiceinit")
    (directory / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(name, text):
    directory = OUT_DIR / "runs" / name
    directory.mkdir(parents=True, exist_ok=True)
    write_spiceinit(directory)
    (directory / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp", "-o", "deck.log"], cwd=directory,
                            stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=600)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed for {name}, see {directory / 'deck.log'}")
    return directory


def mos(name, drain, gate, source, width_um, length_um, multiplier=1.0):
    area = width_um * 0.34
    perimeter = 2 * (width_um + 0.34)
    return (f"x{name} {drain} {gate} {source} 0 sg13_lv_nmos w={width_um}u l={length_um}u "
            f"as={area}p ad={area}p ps={perimeter}u pd={perimeter}u m={multiplier:.6g}")


def header(process, temperature):
    return [f"sweep {process} {temperature}C",
            f".lib {pdk_root() / MODEL_LIB} mos_{process}",
            f".temp {temperature}",
            ".option gmin=1e-15 reltol=1e-5"]


def device_deck(process, temperature):
    lines = header(process, temperature)
    lines.append("vg g 0 0")
    names = []
    for index, (length, width) in enumerate(itertools.product(LENGTHS_UM, WIDTHS_UM)):
        lines.append(f"vd{index} d{index} 0 {VDS}")
        lines.append(mos(f"n{index}", f"d{index}", "g", "0", width, length))
        names.append(f"vd{index}#branch")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vg {VGS_START} {VGS_STOP} {VGS_STEP}",
              "wrdata curves.txt " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pair_deck(process, temperature):
    # Each pair is driven from a shared gate node x through its own ammeter, because a
    # current-driven op of the whole array does not converge; vref at the bias current
    # is interpolated afterwards.
    lines = header(process, temperature)
    lines.append("vx x 0 0.3")
    combos = pair_combinations()
    for index, (first, second, ratio) in enumerate(combos):
        length_first, width_first = first
        length_second, width_second = second
        lines.append(f"vm{index} x x{index} 0")
        lines.append(mos(f"a{index}", f"r{index}", f"x{index}", "0", width_first, length_first,
                         PAIR_SQUARES_M1 * length_first / width_first))
        lines.append(mos(f"b{index}", f"x{index}", f"x{index}", f"r{index}", width_second, length_second,
                         PAIR_SQUARES_M1 * ratio * length_second / width_second))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vx {PAIR_VX_START} {PAIR_VX_STOP} {PAIR_VX_STEP}"]
    for start in range(0, len(combos), WRDATA_CHUNK):
        stop = min(start + WRDATA_CHUNK, len(combos))
        vectors = " ".join(f"v(r{index}) vm{index}#branch" for index in range(start, stop))
        lines.append(f"wrdata pairs_{start // WRDATA_CHUNK}.txt {vectors}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pair_list():
    first_devices = itertools.product(PAIR_FIRST_LENGTHS_UM, PAIR_WIDTHS_UM)
    return [(first, second) for first in first_devices
            for second in itertools.product(PAIR_SECOND_LENGTHS_UM, PAIR_WIDTHS_UM) if first[0] < second[0]]


def pair_combinations():
    return [(first, second, ratio) for (first, second) in pair_list() for ratio in PAIR_RATIOS]


def vref_at_current(currents, vrefs, target):
    """Reference voltage where the pair current equals target, interpolated in log(I)."""
    currents = np.asarray(currents, dtype=float)
    vrefs = np.asarray(vrefs, dtype=float)
    if currents.shape != vrefs.shape or currents.size < 2:
        raise ValueError("current and reference arrays must match")
    if target <= 0 or not np.all(np.isfinite(currents)) or not np.all(np.isfinite(vrefs)):
        raise ValueError("target must be positive and the data finite")
    valid = currents > 0
    log_current = np.log(currents[valid])
    if log_current.size < 2 or np.any(np.diff(log_current) <= 0):
        raise ValueError("pair current must rise strictly with the gate voltage")
    log_target = math.log(target)
    if not log_current[0] <= log_target <= log_current[-1]:
        raise ValueError("bias current outside the swept range")
    return float(np.interp(log_target, log_current, vrefs[valid]))


def read_wrdata(path, columns):
    if not path.exists():
        raise RuntimeError(f"missing simulator output {path}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != columns + 1:
        raise RuntimeError(f"{path} has {data.shape[1]} columns, expected {columns + 1}")
    return data


# SWEEP STEPS

def run_parallel(jobs, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run_deck(*job), jobs))


def device_sweep(workers):
    keys = list(itertools.product(PROCESSES, TEMPERATURES))
    jobs = [(f"device_{process}_{temperature}", device_deck(process, temperature)) for process, temperature in keys]
    results = {}
    geometry = list(itertools.product(LENGTHS_UM, WIDTHS_UM))
    for key, directory in zip(keys, run_parallel(jobs, workers)):
        data = read_wrdata(directory / "curves.txt", len(geometry))
        vgs = data[:, 0]
        for column, (length, width) in enumerate(geometry):
            ids = -data[:, column + 1]
            results[key + (length, width)] = {
                "vth": constant_current_vth(vgs, ids, width, length),
                "leak_per_um": zero_vgs_leakage(vgs, ids, width),
            }
    return results


def pair_sweep(bias, workers):
    keys = list(itertools.product(PROCESSES, TEMPERATURES))
    jobs = [(f"pair_{process}_{temperature}", pair_deck(process, temperature)) for process, temperature in keys]
    combos = pair_combinations()
    vref = {}
    for key, directory in zip(keys, run_parallel(jobs, workers)):
        for start in range(0, len(combos), WRDATA_CHUNK):
            chunk = combos[start:start + WRDATA_CHUNK]
            data = read_wrdata(directory / f"pairs_{start // WRDATA_CHUNK}.txt", 2 * len(chunk))
            for column, (first, second, ratio) in enumerate(chunk):
                # a pair that already leaks the bias current at Vx = 0 has no usable point
                try:
                    value = vref_at_current(data[:, 2 * column + 2], data[:, 2 * column + 1], bias[key])
                except ValueError:
                    value = None
                vref[key + ((first, second), ratio)] = value
    return vref


def evaluate_pairs(vref):
    log_ratios = np.log(PAIR_RATIOS)
    rows = []
    for pair in pair_list():
        samples = [[vref[key + (pair, ratio)] for ratio in PAIR_RATIOS]
                   for key in itertools.product(PROCESSES, TEMPERATURES)]
        if any(value is None for column in samples for value in column):
            continue
        curve = dict(zip(itertools.product(PROCESSES, TEMPERATURES), map(np.array, samples)))
        slope = (curve[("tt", 70)] - curve[("tt", 0)]) / 70.0
        zero_tc = crossing(log_ratios, slope)
        at_target = crossing(log_ratios, curve[("tt", 27)], VREF_TARGET)
        for mode, log_ratio in (("zero_tc", zero_tc), ("vref_200", at_target)):
            row = {"l1": pair[0][0], "w1": pair[0][1], "l2": pair[1][0], "w2": pair[1][1],
                   "mode": mode, "ratio": None, "vref": None}
            if log_ratio is not None:
                value = {key: float(np.interp(log_ratio, log_ratios, curve[key])) for key in curve}
                row.update(ratio=math.exp(log_ratio), vref=value[("tt", 27)], values=value,
                           spread=worst_spread(*([value[(process, t)] for t in TEMPERATURES]
                                                 for process in PROCESSES)),
                           spread_ss=value[("ss", 27)] / value[("tt", 27)] - 1,
                           spread_ff=value[("ff", 27)] / value[("tt", 27)] - 1,
                           tc_ppm=(value[("tt", 70)] - value[("tt", 0)]) / 70.0 / value[("tt", 27)] * 1e6)
            rows.append(row)
    return rows


# REPORT

def format_tables(devices, source_length, bias, rows, best, meets):
    out = []
    out.append(f"sg13_lv_nmos, Vds = {VDS} V, Vth at {ICC_PER_SQUARE * 1e9:.0f} nA x W/L, W = 1 um")
    out.append("L/um    " + " ".join(f"Vth {p} {t:>2}C" for p in PROCESSES for t in (27,)) +
               "  dVth/dT tt uV/C   leak tt27 pA/um  ss0  ff70  tt27/ss0  ff70/tt27")
    for length in LENGTHS_UM:
        vth = [devices[(p, 27, length, 1.0)]["vth"] * 1e3 for p in PROCESSES]
        leak = [devices[key + (length, 1.0)]["leak_per_um"] * 1e12 for key in (("tt", 27), ("ss", 0), ("ff", 70))]
        slope = (devices[("tt", 70, length, 1.0)]["vth"] - devices[("tt", 0, length, 1.0)]["vth"]) / 70 * 1e6
        out.append(f"{length:6.2f}  " + " ".join(f"{v:10.1f}" for v in vth) + f"  {slope:15.0f}" +
                   f"   {leak[0]:10.2f} {leak[1]:8.3f} {leak[2]:8.1f} {leak[0] / leak[1]:8.1f} {leak[2] / leak[0]:9.1f}")
    out.append("")
    out.append("Vth shift from tt at 27 C, mV, W = " + " / ".join(f"{width:g}" for width in WIDTHS_UM) + " um")
    for length in LENGTHS_UM:
        cells = []
        for process in ("ss", "ff"):
            shifts = [(devices[(process, 27, length, width)]["vth"] - devices[("tt", 27, length, width)]["vth"]) * 1e3
                      for width in WIDTHS_UM]
            cells.append(f"{process} " + " ".join(f"{s:+6.1f}" for s in shifts))
        out.append(f"{length:6.2f}  " + "   ".join(cells))
    out.append("")
    out.append(f"pair bias follows a zero-Vgs device of L = {source_length} um: " +
               ", ".join(f"{p}{t} {bias[(p, t)] * 1e9:.2f} nA" for p in PROCESSES for t in TEMPERATURES))
    out.append("")
    for mode, title in (("zero_tc", "W ratio for zero TC at tt (0 to 70 C)"),
                        ("vref_200", f"W ratio for vref = {VREF_TARGET * 1e3:.0f} mV at tt 27 C")):
        out.append(title)
        out.append("L1/um  W1/um  L2/um  W2/um  (W2/L2)/(W1/L1)  vref tt27/mV  ss27/%  ff27/%  worst/%  TC/ppm/C")
        chosen = sorted((row for row in rows if row["mode"] == mode and row["vref"] is not None),
                        key=lambda row: abs(row["spread"]))
        for row in chosen[:15]:
            out.append(f"{row['l1']:5.2f}  {row['w1']:5.2f}  {row['l2']:5.2f}  {row['w2']:5.2f}  {row['ratio']:15.3f}  {row['vref'] * 1e3:12.1f}"
                       f"  {row['spread_ss'] * 100:+6.2f}  {row['spread_ff'] * 100:+6.2f}  {row['spread'] * 100:+7.2f}  {row['tc_ppm']:+8.1f}")
        out.append("")
    verdict = "meets" if meets else "misses"
    out.append(f"chosen: M1 L = {best['l1']} um in {best['w1']} um strips, M2 L = {best['l2']} um in "
               f"{best['w2']} um strips, (W2/L2)/(W1/L1) = {best['ratio']:.2f} "
               f"({best['mode']}), vref = {best['vref'] * 1e3:.1f} mV, worst corner shift {best['spread'] * 100:+.2f} %, "
               f"TC {best['tc_ppm']:+.1f} ppm/C, "
               f"{verdict} +-{SPREAD_LIMIT * 100:.1f} %")
    for process in PROCESSES:
        out.append(f"  {process}: " + ", ".join(f"{t} C {best['values'][(process, t)] * 1e3:.1f} mV"
                                                for t in TEMPERATURES))
    return "\n".join(out) + "\n"


def plot(devices, best, source_length):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(10, 3.2), dpi=80)
    colors = {"tt": "k", "ss": "b", "ff": "r"}
    for process in PROCESSES:
        axes[0].semilogx(LENGTHS_UM, [devices[(process, 27, length, 1.0)]["vth"] * 1e3 for length in LENGTHS_UM],
                         "o-", color=colors[process], label=process, markersize=3)
    axes[0].set(xlabel="L (um)", ylabel="Vth (mV)", title="Vth, W = 1 um, 27 C")
    axes[0].legend()
    for (process, temperature), style in ((("tt", 27), "k-"), (("ss", 0), "b--"), (("ff", 70), "r-.")):
        axes[1].loglog(LENGTHS_UM, [devices[(process, temperature, length, 1.0)]["leak_per_um"] for length in LENGTHS_UM],
                       style, label=f"{process} {temperature} C")
    axes[1].axvline(source_length, color="grey", linewidth=0.5)
    axes[1].set(xlabel="L (um)", ylabel="I(Vgs=0) (A/um)", title=f"zero-Vgs leakage, Vds = {VDS} V")
    axes[1].legend(fontsize=7)
    for process in PROCESSES:
        axes[2].plot(TEMPERATURES, [best["values"][(process, t)] * 1e3 for t in TEMPERATURES], "o-",
                     color=colors[process], label=process)
    axes[2].set(xlabel="T (C)", ylabel="vref (mV)",
                title=f"M1 {best['w1']}/{best['l1']}, M2 {best['w2']}/{best['l2']}, x{best['ratio']:.1f}")
    axes[2].legend()
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    PLOT_PATH.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT_PATH)


def main(argv=None):
    parser = argparse.ArgumentParser(description="sg13_lv_nmos threshold, leakage and stacked-pair sweep")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="parallel ngspice runs (at most 2)")
    args = parser.parse_args(argv)
    workers = max(1, min(2, args.jobs))
    OUT_DIR.mkdir(parents=True, exist_ok=True)

    devices = device_sweep(workers)

    source_length = max(LENGTHS_UM, key=lambda length: devices[("tt", 27, length, 1.0)]["leak_per_um"])
    reference_leak = devices[("tt", 27, source_length, 1.0)]["leak_per_um"]
    bias = {key: PAIR_BIAS_TT * devices[key + (source_length, 1.0)]["leak_per_um"] / reference_leak
            for key in itertools.product(PROCESSES, TEMPERATURES)}

    rows = evaluate_pairs(pair_sweep(bias, workers))
    tc_rows = [row for row in rows if row["mode"] == "zero_tc"]
    try:
        best, meets = pick_best_pair(tc_rows)
    except ValueError:
        best, meets = pick_best_pair([row for row in rows if row["mode"] == "vref_200"])

    text = format_tables(devices, source_length, bias, rows, best, meets)
    sys.stdout.write(text)
    (OUT_DIR / "vth_sweep.txt").write_text(text)
    plot(devices, best, source_length)
    return 0


if __name__ == "__main__":
    sys.exit(main())
