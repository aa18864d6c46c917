#!/usr/bin/env python3

import json
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

TEMPERATURES = (0, 27, 70)
SUPPLY_SWEEP = (0.85, 1.15, 0.001)  # V, covers both thresholds at every corner
OFFSET_SPAN = 15e-3  # V either side of inn, over 10 sigma of the pair's offset
OFFSET_STEP = 0.05e-3
SAMPLES = 30
MISMATCH_SEED = 11
NOISE_SWEEP = "dec 20 1 100meg"
RAMP_TIME = 10e-3  # s, the false-trip window
TRIP_SLOPE = 100.0  # V/s, the trip deck's triangle across both thresholds
DELAY_MARGIN = 2e-3  # V beyond the hysteresis band at each end of the delay ramps
DELAY_SETTLE = 20e-6  # s at each end of the delay ramps
HOLD_CURRENT = 1e-9  # A in the DC hold on out at the noise point, a tenth of a second-stage unit
LEAST_GAIN = 100  # comparator gain at 1 Hz on the high branch
FALSE_TRIP_FLOOR = 1e-300  # printed in place of a probability that underflows
BOLTZMANN = 1.380649e-23
SPARSE_SOLVER = "Using SPARSE 1.3"  # ngspice's log line when KLU is off
MISMATCH_SECTIONS = ("cornerMOSlv", "cornerMOShv", "cornerRES", "cornerCAP", "cornerHBT")
LOG_ERRORS = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|"
                        r"singular matrix|no convergence|cannot (find|open)|unknown (subckt|model)", re.I)


class ModelError(Exception):
    pass


# SIMULATOR

class Simulator:
    """Writes each deck into the run folder with the corner's header and cells, and runs ngspice on it."""

    def __init__(self, folder, header, netlist):
        for path in (header, netlist):
            if not os.path.isfile(path):
                raise ModelError(f"missing {path}")
        self.folder = folder
        self.header = header
        self.netlist = netlist

    def with_mismatch(self, seed):
        """A copy of the header with the kit's mismatch sections and a fixed seed, as signoff writes for samples."""
        with open(self.header) as handle:
            text = handle.read()
        switched = 0
        lines = []
        for line in text.splitlines():
            fields = line.split()
            if len(fields) == 3 and fields[0].lower() == ".lib" and \
                    os.path.basename(fields[1]).split(".")[0] in MISMATCH_SECTIONS:
                line = f"{fields[0]} {fields[1]} {fields[2]}_mismatch"
                switched += 1
            lines.append(line)
        if switched != len(MISMATCH_SECTIONS):
            raise ModelError(f"{self.header}: {switched} of {len(MISMATCH_SECTIONS)} model sections switched to mismatch")
        path = os.path.join(self.folder, "header_mismatch.spice")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + f"\n.option seed={seed}\n")
        return path

    def run(self, name, title, body, outputs, mismatch=False, log_needs=None):
        header = self.with_mismatch(MISMATCH_SEED) if mismatch else self.header
        deck = os.path.join(self.folder, name + ".sp")
        log = os.path.join(self.folder, name + ".log")
        for output in outputs:
            path = os.path.join(self.folder, output)
            if os.path.exists(path):
                os.remove(path)
        with open(deck, "w") as handle:
            handle.write(f"{title}\n.include {header}\n.include {self.netlist}\n{body}\n.end\n")
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT)
        check_log(log, result.returncode, log_needs)
        missing = [output for output in outputs if not os.path.isfile(os.path.join(self.folder, output))]
        if missing:
            raise ModelError(f"{name}: ngspice wrote no {', '.join(missing)}")
        return [os.path.join(self.folder, output) for output in outputs]


def check_log(path, returncode, needs=None):
    with open(path, errors="replace") as handle:
        text = handle.read()
    for line in text.splitlines():
        if LOG_ERRORS.search(line):
            raise ModelError(f"{os.path.basename(path)}: {line.strip()}")
    if returncode:
        raise ModelError(f"{os.path.basename(path)}: ngspice exit status {returncode}")
    if needs and needs not in text:
        raise ModelError(f"{os.path.basename(path)}: no '{needs}' in the log")


def read_table(path, columns, rows_needed=2):
    """An ngspice wrdata file written with wr_singlescale and wr_vecnames: the scale, then the columns asked for.

    An operating point has no scale, and ngspice writes one of its vectors in that place. Without
    columns, every column of the file is returned by its name.
    """
    try:
        header, rows = measure.read_rows(path)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    names = [name.lower() for name in header[1:]]
    if columns is None:
        columns = names
    if len(header) < 2 or names != [column.lower() for column in columns]:
        raise ModelError(f"{path}: columns {header[1:]}, expected {list(columns)}")
    if len(rows) < rows_needed:
        raise ModelError(f"{path}: {len(rows)} rows, at least {rows_needed} expected")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is not finite")
    table = {"scale": data[:, 0]}
    table.update({name: data[:, index + 1] for index, name in enumerate(columns)})
    return table


def crossing(scale, values, level, falling):
    """First crossing of level in sweep order, interpolated."""
    for index in range(1, len(scale)):
        before, after = values[index - 1] - level, values[index] - level
        if falling and before > 0 >= after or not falling and before < 0 <= after:
            share = before / (before - after)
            return float(scale[index - 1] + share * (scale[index] - scale[index - 1]))
    raise ModelError(f"no {'falling' if falling else 'rising'} crossing of {level:g}")


CONTROL_START = ".control\nset wr_singlescale\nset wr_vecnames\n"


# BLOCK DECKS

def supply_sweeps(name, vectors, temperatures):
    """Control lines of one DC supply sweep at each temperature, and the tables they write."""
    low, high, step = SUPPLY_SWEEP
    control = CONTROL_START
    for temperature in temperatures:
        control += (f"option temp={temperature}\ndc vsup {low} {high} {step}\n"
                    f"wrdata {name}_{temperature:g}.txt {vectors}\n")
    return control, [f"{name}_{temperature:g}.txt" for temperature in temperatures]


def reference_curves(simulator, temperatures):
    """vref against the supply at each temperature, loaded by the comparator as in the macro."""
    control, outputs = supply_sweeps("reference", "v(vref)", temperatures)
    body = ("vsup sup 0 {vdd}\nrsup sup vdd 10\nxref vdd 0 vref ramis_ref\n"
            f".include {ROOT}/benches/cmp_load.inc\n{control}.endc")
    paths = simulator.run("reference", "RAMIS model, reference against supply and temperature", body, outputs)
    curves = {}
    for temperature, path in zip(temperatures, paths):
        table = read_table(path, ["v(vref)"])
        curves[temperature] = (table["scale"], table["v(vref)"])
    return curves


def divider_curves(simulator, temperatures):
    """Taps against the supply with ok high and low, at each temperature."""
    control, outputs = supply_sweeps("divider", "v(tap_high) v(tap_low)", temperatures)
    # ok at the supply, as the output stage drives it in the macro
    body = ("vsup sup 0 {vdd}\nrsup sup vdd 10\n"
            "xhigh vdd 0 0 vdd tap_high ramis_div\nxlow vdd 0 0 0 tap_low ramis_div\n"
            f"{control}.endc")
    paths = simulator.run("divider", "RAMIS model, divider taps against supply and temperature", body, outputs)
    curves = {}
    for temperature, path in zip(temperatures, paths):
        table = read_table(path, ["v(tap_high)", "v(tap_low)"])
        curves[temperature] = (table["scale"], table["v(tap_high)"], table["v(tap_low)"])
    return curves


SCHMITT_LOAD = f".include {ROOT}/benches/schmitt_load.inc\n"


def comparator_offsets(simulator, supply, level):
    """Input offset of the falling and of the rising decision, from DC sweeps of inp past inn at level."""
    low, high = level - OFFSET_SPAN, level + OFFSET_SPAN
    body = (f"vsup vdd 0 {supply:.6f}\nxbias vdd 0 0 pbias ramis_bias\n"
            f"vinn inn 0 {level:.6f}\nvinp inp 0 {level:.6f}\n"
            f"xcmp vdd 0 0 pbias inp inn out ramis_cmp\n{SCHMITT_LOAD}{CONTROL_START}"
            f"dc vinp {high:.6f} {low:.6f} {-OFFSET_STEP:.6g}\nwrdata comparator_fall.txt all\n"
            f"dc vinp {low:.6f} {high:.6f} {OFFSET_STEP:.6g}\nwrdata comparator_rise.txt v(out)\n.endc")
    fall_path, rise_path = simulator.run("comparator", "RAMIS model, comparator offset", body,
                                         ["comparator_fall.txt", "comparator_rise.txt"])
    fall = read_table(fall_path, None)
    rise = read_table(rise_path, ["v(out)"])
    if "out" not in fall:
        raise ModelError(f"{fall_path}: no column out")
    if not (fall["out"][0] > 0.9 * supply and fall["out"][-1] < 0.1 * supply):
        raise ModelError("the comparator does not swing from high to low over the falling sweep")
    offset_fall = crossing(fall["scale"], fall["out"], supply / 2, falling=True) - level
    offset_rise = crossing(rise["scale"], rise["v(out)"], supply / 2, falling=False) - level
    return offset_fall, offset_rise, fall


def comparator_noise(simulator, supply, level, fall):
    """Input-referred noise of the comparator and its transfer shape, on the high branch before the falling decision.

    Inside the hysteresis band both branches exist, and nodesets alone let the operating point fall
    to the low one at ff_hot. out is therefore held at the sweep's level through 1e12 H, which fixes
    the operating point and is an open circuit from 1 Hz up.
    """
    out = fall["out"]
    high_branch = np.nonzero(out >= 0.8 * supply)[0]
    if not len(high_branch):
        raise ModelError("the falling sweep has no point with out high")
    index = high_branch[-1]
    point, out_level = fall["scale"][index], out[index]
    body = (f"vsup vdd 0 {supply:.6f}\nxbias vdd 0 0 pbias ramis_bias\n"
            f"vinn inn 0 {level:.6f}\nvinp inp 0 dc {point:.7f} ac 1\n"
            f"xcmp vdd 0 0 pbias inp inn out ramis_cmp\n{SCHMITT_LOAD}"
            f"vhold hold 0 {out_level:.6f}\nlhold out hold 1e12\n"
            "* KLU breaks .noise, so the sparse solver is selected\n"
            f".option sparse\n{CONTROL_START}op\nwrdata comparator_op.txt v(out) i(vhold)\n"
            f"noise v(out) vinp {NOISE_SWEEP}\nsetplot noise1\n"
            "wrdata comparator_noise.txt onoise_spectrum inoise_spectrum\n.endc")
    op_path, noise_path = simulator.run("comparator_noise", "RAMIS model, comparator input noise", body,
                                        ["comparator_op.txt", "comparator_noise.txt"], log_needs=SPARSE_SOLVER)
    held = read_table(op_path, ["v(out)", "i(vhold)"], rows_needed=1)["i(vhold)"][0]
    if abs(held) > HOLD_CURRENT:
        raise ModelError(f"comparator noise point: the hold on out carries {1e12 * held:.1f} pA, "
                         "so the operating point is not the sweep's")
    table = read_table(noise_path, ["onoise_spectrum", "inoise_spectrum"])
    if np.any(table["inoise_spectrum"] <= 0):
        raise ModelError(f"{noise_path}: input noise is not positive")
    gain = table["onoise_spectrum"] / table["inoise_spectrum"]
    if gain[0] < LEAST_GAIN:
        raise ModelError(f"comparator noise point: gain {gain[0]:.1f} at {table['scale'][0]:g} Hz")
    return table["scale"], table["inoise_spectrum"] ** 2, (gain / gain[0]) ** 2


def decision_delays(simulator, supply, level, offset, offset_rise, slope_fall, slope_rise):
    """Delays from the DC decision points to okraw on input ramps at the tap's slopes in the trip deck.

    inp starts above the hysteresis band, so the first operating point has out high.
    """
    top, bottom = level + offset_rise + DELAY_MARGIN, level + offset - DELAY_MARGIN
    fall_end = DELAY_SETTLE + (top - bottom) / slope_fall
    rise_start = fall_end + DELAY_SETTLE
    end = rise_start + (top - bottom) / slope_rise + DELAY_SETTLE
    body = (f"vsup vdd 0 {supply:.6f}\nxbias vdd 0 0 pbias ramis_bias\nvinn inn 0 {level:.6f}\n"
            f"vinp inp 0 pwl(0 {top:.7f} {DELAY_SETTLE:.4g} {top:.7f} {fall_end:.6g} {bottom:.7f} "
            f"{rise_start:.6g} {bottom:.7f} {end - DELAY_SETTLE:.6g} {top:.7f} {end:.6g} {top:.7f})\n"
            f"xcmp vdd 0 0 pbias inp inn out ramis_cmp\n{SCHMITT_LOAD}{CONTROL_START}"
            f"tran 1u {end:.6g} 0 0.5u\nwrdata comparator_delay.txt v(vdd) v(inp) v(okraw)\n.endc")
    (path,) = simulator.run("comparator_delay", "RAMIS model, comparator decision on slow ramps", body,
                            ["comparator_delay.txt"])
    try:
        wave = measure.read_wave(path)
        time, inp, okraw = wave["time"], measure.column(wave, "v(inp)"), measure.column(wave, "v(okraw)")
        cross_fall = measure.first_crossing(time, inp, level + offset, rising=False)
        decide_fall = measure.first_crossing(time, okraw, supply / 2, rising=False, after=cross_fall)
        cross_rise = measure.first_crossing(time, inp, level + offset_rise, rising=True, after=decide_fall)
        decide_rise = measure.first_crossing(time, okraw, supply / 2, rising=True, after=cross_rise)
    except measure.MeasureError as error:
        raise ModelError(f"comparator delay: {error}") from None
    if measure.interpolate(time, okraw, DELAY_SETTLE) < 0.9 * supply:
        raise ModelError("comparator delay: okraw is not high before the falling ramp")
    return decide_fall - cross_fall, decide_rise - cross_rise


def input_noise(simulator, supply, temperature):
    """Noise of vref and of the tap in the macro's input network, and the tap's impedance for the rhigh check."""
    body = (f"vsup sup 0 dc {supply:.6f} ac 0\nrsup sup vdd 10\nxref vdd 0 vref ramis_ref\n"
            f".include {ROOT}/benches/cmp_load.inc\nitap 0 vdiv dc 0 ac 1\n"
            "* KLU breaks .noise, so the sparse solver is selected\n"
            f".option sparse\n{CONTROL_START}"
            f"noise v(vref) vsup {NOISE_SWEEP}\nsetplot noise1\nwrdata noise_reference.txt onoise_spectrum\n"
            f"noise v(vdiv) vsup {NOISE_SWEEP}\nsetplot noise3\nwrdata noise_tap.txt onoise_spectrum\n"
            f"ac {NOISE_SWEEP}\nlet impedance = real(v(vdiv))\nwrdata tap_impedance.txt impedance\n.endc")
    reference_path, tap_path, impedance_path = simulator.run(
        "input_noise", "RAMIS model, noise of the reference and the tap", body,
        ["noise_reference.txt", "noise_tap.txt", "tap_impedance.txt"], log_needs=SPARSE_SOLVER)
    reference = read_table(reference_path, ["onoise_spectrum"])
    tap = read_table(tap_path, ["onoise_spectrum"])
    impedance = read_table(impedance_path, ["impedance"])
    frequency = reference["scale"]
    if not (np.allclose(tap["scale"], frequency) and np.allclose(impedance["scale"], frequency)):
        raise ModelError("the noise and impedance sweeps have different frequencies")
    tap_density = tap["onoise_spectrum"] ** 2
    check_thermal_noise(frequency, tap_density, impedance["impedance"], temperature)
    return frequency, reference["onoise_spectrum"] ** 2, tap_density


def check_thermal_noise(frequency, density, resistance, temperature):
    """The tap must carry at least half the thermal noise of its own resistance, or the rhigh units are silent."""
    band = (frequency >= 100) & (frequency <= 1e3)
    if not np.any(band):
        raise ModelError("the noise sweep has no point from 100 Hz to 1 kHz")
    thermal = 4 * BOLTZMANN * (temperature + 273.15) * resistance[band]
    if np.any(resistance[band] <= 0) or np.any(density[band] < 0.5 * thermal):
        raise ModelError("the tap carries less than half the thermal noise of its resistance: rhigh makes no noise")


# MISMATCH DECKS

def operating_samples(simulator, name, instance, node, supply):
    """One operating point of SAMPLES copies of a block, each drawing its own mismatch; node{index} of each."""
    lines = [f"vsup vdd 0 {supply:.6f}"] + [instance.format(index=index) for index in range(SAMPLES)]
    columns = [f"v({node}{index})" for index in range(SAMPLES)]
    body = "\n".join(lines) + f"\n{CONTROL_START}op\nwrdata {name}_samples.txt {' '.join(columns)}\n.endc"
    (path,) = simulator.run(f"{name}_mismatch", f"RAMIS model, {name} mismatch samples", body,
                            [f"{name}_samples.txt"], mismatch=True)
    return sample_values(path, columns)


def reference_mismatch(simulator, supply):
    return operating_samples(simulator, "reference", "xref{index} vdd 0 vref{index} ramis_ref", "vref", supply)


def divider_mismatch(simulator, supply):
    return operating_samples(simulator, "divider", "xdiv{index} vdd 0 0 vdd tap{index} ramis_div", "tap", supply)


def comparator_mismatch(simulator, supply, level):
    """Falling offsets of separate copies of the comparator and its bias, on one swept inp."""
    low, high = level - OFFSET_SPAN, level + OFFSET_SPAN
    lines = [f"vsup vdd 0 {supply:.6f}", f"vinn inn 0 {level:.6f}", f"vinp inp 0 {level:.6f}"]
    for index in range(SAMPLES):
        lines.append(f"xbias{index} vdd 0 0 pbias{index} ramis_bias")
        lines.append(f"xcmp{index} vdd 0 0 pbias{index} inp inn out{index} ramis_cmp")
    columns = [f"v(out{index})" for index in range(SAMPLES)]
    body = ("\n".join(lines) + f"\n{CONTROL_START}dc vinp {high:.6f} {low:.6f} {-2 * OFFSET_STEP:.6g}\n"
            f"wrdata comparator_samples.txt {' '.join(columns)}\n.endc")
    (path,) = simulator.run("comparator_mismatch", "RAMIS model, comparator mismatch samples", body,
                            ["comparator_samples.txt"], mismatch=True)
    table = read_table(path, columns)
    return np.array([crossing(table["scale"], table[name], supply / 2, falling=True) - level for name in columns])


def sample_values(path, columns):
    table = read_table(path, columns, rows_needed=1)
    values = np.array([table[name][0] for name in columns])
    if np.ptp(values) == 0:
        raise ModelError(f"{path}: every sample is equal, so mismatch is not on")
    return values


# WHOLE-CIRCUIT TRIP

def transistor_trip(simulator):
    """The trip deck's circuit at the corner, measured as the trip bench measures it."""
    folder = os.path.join(simulator.folder, "trip")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(ROOT, "benches", "trip.sp")) as handle:
        title, *lines = handle.read().splitlines()
    body = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            line = f".include {os.path.join(ROOT, fields[1])}"
        if fields and fields[0].lower() == ".end":
            continue
        body.append(line)
    trip_simulator = Simulator(folder, simulator.header, simulator.netlist)
    wave_path, events_path = trip_simulator.run("trip", title, "\n".join(body), ["wave.txt", "events.txt"])
    try:
        figures = measure.trip(measure.read_wave(wave_path), measure.read_events(events_path))
    except measure.MeasureError as error:
        raise ModelError(f"trip: {error}") from None
    return figures["falling_v"], figures["rising_v"]


# THRESHOLD FORMULA

def divider_line(supply, tap, at):
    """k and c Vbe of the tap's tangent at the supply at, so that tap = k (vdd - c Vbe) there."""
    slope = np.gradient(tap, supply)
    k = float(np.interp(at, supply, slope))
    c_vbe = at - float(np.interp(at, supply, tap)) / k
    return k, c_vbe


def threshold(supply, tap, vref, offset, start=1.0):
    """V = c Vbe + (vref + Vos)/k, each term taken at V itself, solved by fixed-point iteration."""
    level = start
    for _ in range(50):
        k, c_vbe = divider_line(supply, tap, level)
        reference = float(np.interp(level, supply, vref))
        new = c_vbe + (reference + offset) / k
        if not supply[0] < new < supply[-1]:
            raise ModelError(f"threshold {new:.4f} V is outside the sweep {supply[0]:g} to {supply[-1]:g} V")
        if abs(new - level) < 1e-8:
            return {"v": new, "k": k, "c_vbe": c_vbe, "vref": reference,
                    "line_slope": float(np.interp(new, supply, np.gradient(vref, supply)))}
        level = new
    raise ModelError("the threshold iteration does not settle")


def gain_to_supply(point):
    """Supply shift for a unit error at the comparator input: 1/(k - dvref/dvdd)."""
    return 1.0 / (point["k"] - point["line_slope"])


# NOISE AND FALSE TRIPS

def integrate(values, scale):
    return float(np.sum(np.diff(scale) * (values[1:] + values[:-1]) / 2))


def spectral_moments(frequency, density):
    m0 = integrate(density, frequency)
    m2 = integrate(frequency ** 2 * density, frequency)
    if not (m0 > 0 and m2 > 0):
        raise ModelError("the noise spectrum has no power")
    return m0, m2


def upcrossing_rate(m0, m2, level):
    """Rice's rate of upcrossings of level by a Gaussian process with one-sided moments m0 and m2 (in Hz)."""
    return math.sqrt(m2 / m0) * math.exp(-level ** 2 / (2 * m0))


def false_trip_probability(m0, m2, level, duration):
    """Probability of at least one upcrossing in duration, with upcrossings taken as a Poisson stream."""
    return -math.expm1(-duration * upcrossing_rate(m0, m2, level))


def log10_false_trip(m0, m2, level, duration):
    """log10 of the same probability, which stays finite where the probability itself underflows."""
    rate_log = math.log10(duration) + 0.5 * math.log10(m2 / m0) - level ** 2 / (2 * m0) / math.log(10)
    if rate_log > -3:
        return math.log10(false_trip_probability(m0, m2, level, duration))
    return rate_log


# SPREAD

def worst_pair(values):
    """Lowest and highest of the values, whatever their order."""
    return min(values), max(values)


def mismatch_sigma(vref_sigma, tap_sigma, offset_sigma, gain):
    return {"reference": gain * vref_sigma, "divider": gain * tap_sigma, "comparator": gain * offset_sigma,
            "total": gain * math.sqrt(vref_sigma ** 2 + tap_sigma ** 2 + offset_sigma ** 2)}


# MODEL

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not set: {', '.join(missing)}")
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
        supply = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise ModelError("SIGNOFF_TEMP or SIGNOFF_VDD is not a number") from None
    return os.environ["SIGNOFF_CORNER"], temperature, supply


def temperature_slope(references, level):
    """vref's slope from the coldest to the hottest run, at the supply level."""
    cold, hot = min(references), max(references)
    values = [float(np.interp(level, *references[temperature])) for temperature in (cold, hot)]
    return (values[1] - values[0]) / (hot - cold)


def run_model():
    corner, temperature, corner_supply = environment()
    temperatures = sorted(set(TEMPERATURES) | {temperature})
    simulator = Simulator(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    # reference and divider against supply and temperature
    references = reference_curves(simulator, temperatures)
    dividers = divider_curves(simulator, temperatures)
    supply, vref = references[temperature]
    tap_supply, tap_high, tap_low = dividers[temperature]
    if not np.allclose(supply, tap_supply):
        raise ModelError("the reference and divider sweeps have different supplies")

    # comparator at the threshold without offset
    first = threshold(supply, tap_high, vref, 0.0)
    offset, offset_rise, fall_sweep = comparator_offsets(simulator, first["v"], first["vref"])

    # thresholds at DC, then on the trip deck's ramp
    falling = threshold(supply, tap_high, vref, offset)
    rising = threshold(supply, tap_low, vref, offset_rise)
    gain = gain_to_supply(falling)
    delay_fall, delay_rise = decision_delays(
        simulator, falling["v"], falling["vref"], offset, offset_rise,
        TRIP_SLOPE / gain, TRIP_SLOPE / gain_to_supply(rising))
    falling_ramp = falling["v"] - TRIP_SLOPE * delay_fall
    rising_ramp = rising["v"] + TRIP_SLOPE * delay_rise
    drift = {}
    for corner_temperature in temperatures:
        sweep, reference = references[corner_temperature]
        drift[corner_temperature] = threshold(sweep, dividers[corner_temperature][1], reference, offset)["v"]
    drift_low, drift_high = worst_pair(drift.values())

    # mismatch
    vref_sigma = float(np.std(reference_mismatch(simulator, falling["v"]), ddof=1))
    tap_sigma = float(np.std(divider_mismatch(simulator, falling["v"]), ddof=1))
    offset_sigma = float(np.std(comparator_mismatch(simulator, falling["v"], falling["vref"]), ddof=1))
    sigma = mismatch_sigma(vref_sigma, tap_sigma, offset_sigma, gain)

    # noise at the comparator input, shaped by the comparator's own response
    frequency, reference_density, tap_density = input_noise(simulator, falling["v"], temperature)
    cmp_frequency, comparator_density, shape = comparator_noise(simulator, falling["v"], falling["vref"],
                                                                fall_sweep)
    if not np.allclose(cmp_frequency, frequency):
        raise ModelError("the comparator and input noise sweeps have different frequencies")
    density = (reference_density + tap_density + comparator_density) * shape
    m0, m2 = spectral_moments(frequency, density)
    step = falling["vref"] + offset_rise - float(np.interp(falling["v"], supply, tap_low))
    if step <= 0:
        raise ModelError(f"the hysteresis step at the comparator input is {1e3 * step:.3f} mV")
    false_trip = false_trip_probability(m0, m2, step, RAMP_TIME)
    false_trip_log = log10_false_trip(m0, m2, step, RAMP_TIME)

    # whole circuit
    transistor_fall, transistor_rise = transistor_trip(simulator)

    result = {
        "corner": corner, "temperature_c": temperature, "corner_supply_v": corner_supply,
        "temperatures_c": temperatures,
        "parameters": {
            "vref_v": falling["vref"], "line_sensitivity_ppm_per_v": 1e6 * falling["line_slope"] / falling["vref"],
            "vref_slope_uv_per_c": 1e6 * temperature_slope(references, falling["v"]),
            "c_vbe_v": falling["c_vbe"], "k_high": falling["k"], "k_low": rising["k"],
            "c_vbe_low_v": rising["c_vbe"], "offset_v": offset, "offset_rise_v": offset_rise,
            "gain_to_supply": gain,
            "vref_sigma_v": vref_sigma, "tap_sigma_v": tap_sigma, "offset_sigma_v": offset_sigma, "samples": SAMPLES,
            "mismatch_seed": MISMATCH_SEED,
        },
        "predictions": {
            "falling_dc_v": falling["v"], "rising_dc_v": rising["v"],
            "delay_fall_us": 1e6 * delay_fall, "delay_rise_us": 1e6 * delay_rise,
            "falling_v": falling_ramp, "rising_v": rising_ramp,
            "hysteresis_mv": 1e3 * (rising_ramp - falling_ramp),
            "falling_dc_v_by_temperature": {f"{key:g}": value for key, value in drift.items()},
            "temperature_spread_mv": 1e3 * (drift_high - drift_low),
            "mismatch_sigma_mv": {key: 1e3 * value for key, value in sigma.items()},
            "input_noise_uv": 1e6 * math.sqrt(m0), "noise_bandwidth_hz": math.sqrt(m2 / m0),
            "input_noise_by_source_uv": {
                name: 1e6 * math.sqrt(integrate(part * shape, frequency)) for name, part in (
                    ("reference", reference_density), ("tap", tap_density), ("comparator", comparator_density))},
            "hysteresis_step_mv": 1e3 * step, "false_trip_10ms": false_trip,
            "false_trip_10ms_log10": false_trip_log,
        },
        "transistors": {"falling_v": transistor_fall, "rising_v": transistor_rise},
        "falling_error_mv": 1e3 * abs(falling_ramp - transistor_fall),
        "rising_error_mv": 1e3 * abs(rising_ramp - transistor_rise),
    }
    return result


def report(result):
    """The figures as 'name = number' lines, and comment lines that name their source and corner."""
    parameters, predictions = result["parameters"], result["predictions"]
    corner = f"{result['corner']}, {result['corner_supply_v']:g} V, {result['temperature_c']:g} C"
    sigma = predictions["mismatch_sigma_mv"]
    lines = [
        f"# block parameters at {corner}",
        ("vref_mv", 1e3 * parameters["vref_v"]),
        ("line_sensitivity_ppm_per_v", parameters["line_sensitivity_ppm_per_v"]),
        ("vref_slope_uv_per_c", parameters["vref_slope_uv_per_c"]),
        ("c_vbe_v", parameters["c_vbe_v"]),
        ("k_high", parameters["k_high"]),
        ("k_low", parameters["k_low"]),
        ("offset_mv", 1e3 * parameters["offset_v"]),
        ("offset_rise_mv", 1e3 * parameters["offset_rise_v"]),
        f"# model thresholds at {corner}, at DC and on the trip deck's 0.1 V/ms ramp",
        ("model_falling_dc_v", predictions["falling_dc_v"]),
        ("model_rising_dc_v", predictions["rising_dc_v"]),
        ("decision_delay_fall_us", predictions["delay_fall_us"]),
        ("decision_delay_rise_us", predictions["delay_rise_us"]),
        ("model_falling_v", predictions["falling_v"]),
        ("model_rising_v", predictions["rising_v"]),
        ("model_hysteresis_mv", predictions["hysteresis_mv"]),
        f"# temperature spread of the falling threshold at DC, 0 to 70 C at the {result['corner']} process",
        ("temperature_spread_mv", predictions["temperature_spread_mv"]),
        f"# mismatch sigma of the falling threshold at {corner}, {SAMPLES} samples of each block",
        ("mismatch_sigma_mv", sigma["total"]),
        ("mismatch_sigma_reference_mv", sigma["reference"]),
        ("mismatch_sigma_divider_mv", sigma["divider"]),
        ("mismatch_sigma_comparator_mv", sigma["comparator"]),
        f"# whole circuit on the trip deck at {corner}",
        ("transistor_falling_v", result["transistors"]["falling_v"]),
        ("transistor_rising_v", result["transistors"]["rising_v"]),
        ("falling_error_mv", result["falling_error_mv"]),
        ("rising_error_mv", result["rising_error_mv"]),
        f"# false trip on a 10 ms ramp, an estimate from .noise by Rice's formula at {corner}",
        f"# a probability below {FALSE_TRIP_FLOOR:g} is printed as that bound, and its log10 is given",
        ("input_noise_uv", predictions["input_noise_uv"]),
        ("input_noise_reference_uv", predictions["input_noise_by_source_uv"]["reference"]),
        ("input_noise_tap_uv", predictions["input_noise_by_source_uv"]["tap"]),
        ("input_noise_comparator_uv", predictions["input_noise_by_source_uv"]["comparator"]),
        ("noise_bandwidth_khz", 1e-3 * predictions["noise_bandwidth_hz"]),
        ("hysteresis_step_mv", predictions["hysteresis_step_mv"]),
        ("false_trip_10ms", max(predictions["false_trip_10ms"], FALSE_TRIP_FLOOR)),
        ("false_trip_10ms_log10", predictions["false_trip_10ms_log10"]),
    ]
    text = []
    for line in lines:
        if isinstance(line, str):
            text.append(line)
            continue
        name, value = line
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
        text.append(f"{name} = {value:.6g}")
    return "\n".join(text)


# PROCESS SPREAD

def process_spread(results):
    """Falling threshold at DC of each corner's process at each temperature, and its spread over the corners."""
    if len(results) < 2:
        raise ModelError(f"{len(results)} corner results, at least two are needed for a process spread")
    lines = []
    for temperature in TEMPERATURES:
        values = {}
        for result in results:
            try:
                values[result["corner"]] = result["predictions"]["falling_dc_v_by_temperature"][f"{temperature:g}"]
            except (KeyError, TypeError):
                raise ModelError(f"a corner result has no falling threshold at {temperature} C") from None
        low, high = worst_pair(values.values())
        corners = ", ".join(f"{name} {1e3 * value:.1f} mV" for name, value in sorted(values.items()))
        lines.append(f"# falling threshold at DC and {temperature} C by process: {corners}")
        lines.append(f"process_spread_{temperature}c_mv = {1e3 * (high - low):.6g}")
    return "\n".join(lines)


def read_results(folder):
    base = os.path.join(folder, "spec", "model")
    if not os.path.isdir(base):
        raise ModelError(f"no model runs under {folder}")
    results = []
    for corner in sorted(os.listdir(base)):
        path = os.path.join(base, corner, "model.json")
        if not os.path.isfile(path):
            raise ModelError(f"missing {path}")
        with open(path) as handle:
            try:
                results.append(json.load(handle))
            except json.JSONDecodeError:
                raise ModelError(f"{path} is not JSON") from None
    return results


def main(argv):
    try:
        if len(argv) == 3 and argv[1] == "--spread":
            print(process_spread(read_results(argv[2])))
            return 0
        if len(argv) != 1:
            raise ModelError("usage: ramis_model.py [--spread FOLDER]")
        result = run_model()
        text = report(result)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "model.json"), "w") as handle:
        json.dump(result, handle, indent=2)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
