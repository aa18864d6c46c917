#!/usr/bin/env python3
"""Figures of the whole-circuit benches, read from the waveforms that each deck writes."""

import math
import os
import sys

import numpy as np

RELEASE_LEVEL = 0.5  # rst_n above vdd/2 counts as released
POWERUP_START_V = 0.6  # the specification's power-up row starts here
AGREEMENT_V = 2e-3  # a threshold the deck echoes against the same one read from its triangle run
PLATEAU_BELOW_V = 0.020  # plateau and wake-up level under the falling threshold
LEVEL_TOLERANCE_V = 1e-3  # a supply level the deck set against the waveform
HOLD_RELEASE_MIN_V = 0.65  # rst_n of ramis_out alone must not rise below this supply
HOLD_FLOOR_V = 0.1  # below this supply rst_n is not read; high there counts as a release here


class MeasureError(Exception):
    pass


# INPUT FILES

def read_rows(path):
    """Header and numeric rows of an ngspice wrdata file written with wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing waveform {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    return header, rows


def read_wave(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    header, rows = read_rows(path)
    if len(header) < 2 or header[0] != "time":
        raise MeasureError(f"{path}: no time column in the header")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a sample is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def read_events(path):
    """Lines 'name = value [value ...]' that a deck echoes; repeated names collect."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing event file {path}")
    events = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            name, equals, rest = line.partition("=")
            try:
                values = [float(field) for field in rest.split()]
            except ValueError:
                values = []
            if not equals or not name.strip() or not values:
                raise MeasureError(f"{path}:{number}: not 'name = number'")
            events.setdefault(name.strip(), []).append(values)
    return events


def event(events, name):
    if name not in events:
        raise MeasureError(f"event {name} is missing")
    return events[name][0][0]


def column(wave, name):
    if name not in wave:
        raise MeasureError(f"waveform has no column {name}")
    return wave[name]


# SIGNAL PRIMITIVES

def interpolate(time, values, at):
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"time {at:g} s is outside the waveform")
    return float(np.interp(at, time, values))


def logic_edges(time, signal, supply, low=RELEASE_LEVEL, high=RELEASE_LEVEL, min_supply=0.0):
    """Edges of signal/supply with a hysteresis band; each is (time, rising).

    Samples where the supply is below min_supply neither make nor break an edge.
    """
    ratio = np.divide(signal, supply, out=np.zeros_like(signal), where=supply > 1e-3)
    valid = supply >= max(min_supply, 1e-3)
    edges = []
    state = None
    for index in range(len(time)):
        if not valid[index]:
            continue
        value = ratio[index]
        if state is None:
            state = value > high
            previous = index
            continue
        if not state and value > high:
            edges.append((_crossing_time(time, ratio, previous, index, high), True))
            state = True
        elif state and value < low:
            edges.append((_crossing_time(time, ratio, previous, index, low), False))
            state = False
        previous = index
    return edges


def _crossing_time(time, ratio, before, after, level):
    span = ratio[after] - ratio[before]
    if span == 0:
        return float(time[after])
    share = min(max((level - ratio[before]) / span, 0.0), 1.0)
    return float(time[before] + share * (time[after] - time[before]))


def first_crossing(time, values, level, rising, after=None):
    start = 0 if after is None else int(np.searchsorted(time, after))
    for index in range(max(start, 1), len(time)):
        below, above = values[index - 1], values[index]
        if rising and below < level <= above or not rising and below > level >= above:
            share = (level - below) / (above - below)
            return float(time[index - 1] + share * (time[index] - time[index - 1]))
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")


def is_released(time, rst_n, vdd, at):
    return interpolate(time, rst_n, at) > RELEASE_LEVEL * interpolate(time, vdd, at)


def edges_between(edges, start, end, rising):
    return [when for when, up in edges if up == rising and start <= when <= end]


def releases_between(time, rst_n, vdd, start, end):
    """Releases of rst_n from start to end; one already released at start counts too."""
    edges = logic_edges(time, rst_n, vdd, min_supply=POWERUP_START_V)
    return len(edges_between(edges, start, end, rising=True)) + int(is_released(time, rst_n, vdd, start))


def check_resting(time, vdd, start, end, level):
    resting = (time >= start) & (time <= end)
    if np.max(np.abs(vdd[resting] - level)) > LEVEL_TOLERANCE_V:
        raise MeasureError(f"the supply does not rest at {level:g} V from {start:g} to {end:g} s")


def mean_between(time, values, start, end):
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:g} to {end:g} s is outside the waveform")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(grid, time, values)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (end - start))


# FIGURES

def trip_thresholds(wave, start, turn, end):
    """Supply at the first assert on the falling leg and the first release on the rising leg."""
    time, vdd, rst_n = wave["time"], column(wave, "v(vdd)"), column(wave, "v(rst_n)")
    if not is_released(time, rst_n, vdd, start):
        raise MeasureError("rst_n is not released when the falling leg starts")
    edges = logic_edges(time, rst_n, vdd, min_supply=POWERUP_START_V)
    asserts = edges_between(edges, start, turn, rising=False)
    if not asserts:
        raise MeasureError("rst_n never asserts on the falling leg")
    releases = edges_between(edges, turn, end, rising=True)
    if not releases:
        raise MeasureError("rst_n never releases on the rising leg")
    falling = interpolate(time, vdd, asserts[0])
    rising = interpolate(time, vdd, releases[0])
    return falling, rising


def trip(wave, events):
    falling, rising = trip_thresholds(
        wave, event(events, "t_fall"), event(events, "t_turn"), event(events, "t_end"))
    return {"falling_v": falling, "rising_v": rising, "hysteresis_mv": 1e3 * (rising - falling)}


def first_release_after_start(wave, end, after=None):
    """Supply at the first release once vdd has passed 0.6 V; already high there counts as 0.6 V."""
    time, vdd, rst_n = wave["time"], column(wave, "v(vdd)"), column(wave, "v(rst_n)")
    start = first_crossing(time, vdd, POWERUP_START_V, rising=True, after=after)
    if is_released(time, rst_n, vdd, start):
        return interpolate(time, vdd, start)
    edges = logic_edges(time, rst_n, vdd, min_supply=POWERUP_START_V)
    releases = edges_between(edges, start, end, rising=True)
    if not releases:
        raise MeasureError("rst_n never releases as the supply comes up")
    return interpolate(time, vdd, releases[0])


def powerup(wave, events):
    time, vdd, rst_n = wave["time"], column(wave, "v(vdd)"), column(wave, "v(rst_n)")
    release = first_release_after_start(wave, event(events, "t_ramp_end"))
    window_start, window_end = event(events, "t_window"), event(events, "t_window_end")
    if is_released(time, rst_n, vdd, window_start):
        raise MeasureError("rst_n is not asserted when the slow window starts")
    edges = logic_edges(time, rst_n, vdd, min_supply=POWERUP_START_V)
    releases = edges_between(edges, window_start, window_end, rising=True)
    if not releases:
        raise MeasureError("rst_n never releases in the slow window")
    rising = interpolate(time, vdd, releases[0])
    return {"release_v": release, "rising_v": rising, "margin_mv": 1e3 * (release - rising)}


def powerup_mid(wave, events):
    """Releases while the supply rests between the thresholds that the same deck measured."""
    falling, rising = event(events, "falling_v"), event(events, "rising_v")
    level = event(events, "v_mid")
    if not falling < level < rising:
        raise MeasureError(f"plateau {level:g} V is not between {falling:g} and {rising:g} V")
    time, vdd, rst_n = wave["time"], column(wave, "v(vdd)"), column(wave, "v(rst_n)")
    start = first_crossing(time, vdd, POWERUP_START_V, rising=True)
    end = event(events, "t_end")
    return {"releases": releases_between(time, rst_n, vdd, start, end), "v_mid": level}


def rest_releases(wave, start, rest, rest_end, end, level):
    """Releases from the supply's return above 0.6 V after a dip to the end of its rest at level.

    Also the supply at the first release after the dip, which is on the climb when the rest has none.
    """
    time, vdd, rst_n = wave["time"], column(wave, "v(vdd)"), column(wave, "v(rst_n)")
    if not time[0] <= start < rest < rest_end < end <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"dip {start:g} to {end:g} s is outside the waveform")
    check_resting(time, vdd, rest, rest_end, level)
    below = np.nonzero((time > start) & (time < rest) & (vdd < POWERUP_START_V))[0]
    if not len(below):
        raise MeasureError(f"the supply never dips below {POWERUP_START_V:g} V after {start:g} s")
    after = time[below[-1]]
    back = first_crossing(time, vdd, POWERUP_START_V, rising=True, after=after)
    releases = releases_between(time, rst_n, vdd, back, rest_end)
    release = first_release_after_start(wave, end, after=after)
    return releases, release


def dip(wave, events, triangle):
    """Releases while the supply rests just below the rising threshold after a deep dip.

    The supply at the first release on the climb that follows, less that threshold, is printed too.
    """
    rising, level = level_below(triangle, events, "rising_v", "plateau_v")
    releases, release = rest_releases(wave, event(events, "t_dip"), event(events, "t_plateau"),
                                      event(events, "t_plateau_end"), event(events, "t_dip_end"), level)
    return {"releases": releases, "release_v": release, "rising_v": rising, "margin_mv": 1e3 * (release - rising)}


def triangle_threshold(triangle, events, name):
    """falling_v or rising_v of the deck's own triangle run, which must agree with what its meas echoed.

    A failed meas keeps an old value, so the echo alone does not show that it was measured in this run.
    """
    falling, rising = trip_thresholds(
        triangle, event(events, "t_fall"), event(events, "t_turn"), event(events, "t_end"))
    value = {"falling_v": falling, "rising_v": rising}[name]
    echoed = event(events, name)
    if abs(echoed - value) > AGREEMENT_V:
        raise MeasureError(f"{name} = {echoed:g} V from the deck, but its triangle run gives {value:g} V")
    return value


def level_below(triangle, events, name, level_name):
    """A threshold of the deck's own triangle run, and the level the deck set 20 mV below it."""
    threshold = triangle_threshold(triangle, events, name)
    level = event(events, level_name)
    if abs(level - (threshold - PLATEAU_BELOW_V)) > LEVEL_TOLERANCE_V:
        raise MeasureError(f"{level_name} {level:g} V is not {1e3 * PLATEAU_BELOW_V:g} mV below {threshold:g} V")
    return threshold, level


def dip_releases(wave, events, triangle):
    """Each dip the deck lists as 'dip = start rest rest_end end depth hold recovery'.

    Every dip comes back to plateau_v, 20 mV below the rising threshold of the deck's own triangle run,
    and rests there until rest_end. Each gives its releases up to then and the supply at its first release.
    """
    rising, level = level_below(triangle, events, "rising_v", "plateau_v")
    windows = events.get("dip")
    if not windows:
        raise MeasureError("the deck lists no dips")
    time, vdd, rst_n = wave["time"], column(wave, "v(vdd)"), column(wave, "v(rst_n)")
    dips = []
    for values in windows:
        if len(values) != 7 or not values[0] < values[1] < values[2] < values[3]:
            raise MeasureError(f"dip {values} is not 'start rest rest_end end depth hold recovery'")
        start, rest, rest_end, end, depth, hold, recovery = values
        if not time[0] <= start < end <= time[-1] * (1 + 1e-9):
            raise MeasureError(f"dip window {start:g} to {end:g} s is outside the waveform")
        if not is_released(time, rst_n, vdd, start):
            raise MeasureError(f"rst_n is not released when the dip at {start:g} s starts")
        inside = (time >= start) & (time <= rest)
        if abs(np.min(vdd[inside]) - depth) > LEVEL_TOLERANCE_V:
            raise MeasureError(f"the dip at {start:g} s does not reach {depth:g} V")
        try:
            releases, release = rest_releases(wave, start, rest, rest_end, end, level)
        except MeasureError as error:
            raise MeasureError(f"dip at {start:g} s: {error}") from None
        dips.append({"start": start, "depth": depth, "hold": hold, "recovery": recovery, "rest": rest_end - rest,
                     "releases": releases, "release_v": release, "margin_mv": 1e3 * (release - rising)})
    return rising, level, dips


def deep_dip(wave, events, triangle):
    """Releases during the rests after the deep dips, and the worst first release against the rising threshold."""
    rising, level, dips = dip_releases(wave, events, triangle)
    worst = min(dips, key=lambda dip: dip["margin_mv"])
    return {"releases": sum(dip["releases"] for dip in dips), "margin_mv": worst["margin_mv"],
            "release_v": worst["release_v"], "rising_v": rising, "plateau_v": level, "dips": len(dips)}


def plateau(wave, events, triangle):
    """Releases while the supply rests just below the falling threshold of the same deck."""
    falling, level = level_below(triangle, events, "falling_v", "plateau_v")
    time, vdd, rst_n = wave["time"], column(wave, "v(vdd)"), column(wave, "v(rst_n)")
    edge, end = event(events, "t_edge"), event(events, "t_plateau_end")
    if not time[0] < edge < end <= time[-1]:
        raise MeasureError(f"plateau {edge:g} to {end:g} s is outside the waveform")
    check_resting(time, vdd, edge, end, level)
    start = first_crossing(time, vdd, POWERUP_START_V, rising=True)
    return {"releases": releases_between(time, rst_n, vdd, start, end), "plateau_v": level, "falling_v": falling}


def hold_releases(folder, events, triangle):
    """Supply at which the low-supply hold lets go on each ramp the deck lists as 'ramp = rise stop'.

    Ramp N is read from rampN.txt. The hold must be asserted when the supply passes 0.6 V and
    released when the run stops; its last fall below half the supply is the release.
    """
    falling = triangle_threshold(triangle, events, "falling_v")
    ramps = events.get("ramp")
    if not ramps:
        raise MeasureError("the deck lists no ramps")
    releases = []
    for number, values in enumerate(ramps, start=1):
        if len(values) != 2 or not 0 < values[1] <= values[0]:
            raise MeasureError(f"ramp {values} is not 'rise stop'")
        rise, stop = values
        wave = read_wave(os.path.join(folder, f"ramp{number}.txt"))
        time, vdd, hold = wave["time"], column(wave, "v(vdd)"), column(wave, "v(xramis.xout.hold)")
        if time[-1] < stop * (1 - 1e-6):
            raise MeasureError(f"the {1e6 * rise:g} us ramp stops at {time[-1]:g} s, before {stop:g} s")
        start = first_crossing(time, vdd, POWERUP_START_V, rising=True)
        if not interpolate(time, hold, start) > RELEASE_LEVEL * POWERUP_START_V:
            raise MeasureError(f"the hold is not asserted at {POWERUP_START_V:g} V on the {1e6 * rise:g} us ramp")
        edges = logic_edges(time, hold, vdd, min_supply=POWERUP_START_V)
        falls = [when for when, rising in edges if not rising]
        if not falls or edges[-1][1]:
            raise MeasureError(f"the hold never releases on the {1e6 * rise:g} us ramp")
        releases.append({"rise": rise, "release_v": interpolate(time, vdd, falls[-1])})
    return falling, releases


def hold_release(folder, events, triangle):
    """Falling threshold less the highest supply at which the hold lets go, over the deck's ramps."""
    falling, releases = hold_releases(folder, events, triangle)
    highest = max(release["release_v"] for release in releases)
    return {"margin_mv": 1e3 * (falling - highest), "release_v": highest, "falling_v": falling,
            "ramps": len(releases)}


def out_releases(folder, events):
    """First release of rst_n on each ramp the deck lists as 'ramp = rise pd pd_end stop'.

    Ramp N is read from rampN.txt. The comparator input reads supply good throughout, so only the
    hold and the timers keep rst_n low. A release below HOLD_RELEASE_MIN_V is wrong, and so is a pd
    pulse through which rst_n is released or at whose end it is high, once for the pulse; rst_n must
    be released again by the end of the run.
    """
    ramps = events.get("ramp")
    if not ramps:
        raise MeasureError("the deck lists no ramps")
    results = []
    for number, values in enumerate(ramps, start=1):
        if len(values) != 4 or not 0 < values[0] < values[1] < values[2] < values[3]:
            raise MeasureError(f"ramp {values} is not 'rise pd pd_end stop'")
        rise, pd, pd_end, stop = values
        wave = read_wave(os.path.join(folder, f"ramp{number}.txt"))
        time, vdd, rst_n = wave["time"], column(wave, "v(vdd)"), column(wave, "v(rst_n)")
        if time[-1] < stop * (1 - 1e-6):
            raise MeasureError(f"the {1e6 * rise:g} us ramp stops at {time[-1]:g} s, before {stop:g} s")
        edges = logic_edges(time, rst_n, vdd, min_supply=HOLD_FLOOR_V)
        rises = [when for when, rising in edges if rising]
        floor = first_crossing(time, vdd, HOLD_FLOOR_V, rising=True)
        if is_released(time, rst_n, vdd, floor):
            rises.insert(0, floor)
        if not rises:
            raise MeasureError(f"rst_n never releases on the {1e6 * rise:g} us ramp")
        release_v = interpolate(time, vdd, rises[0])
        wrong = sum(1 for when in rises if interpolate(time, vdd, when) < HOLD_RELEASE_MIN_V)
        through_pd = any(pd <= when <= pd_end for when in rises) or is_released(time, rst_n, vdd, pd_end)
        wrong += int(through_pd)
        if not is_released(time, rst_n, vdd, stop):
            raise MeasureError(f"rst_n is not released at the end of the {1e6 * rise:g} us ramp's run")
        results.append({"rise": rise, "release_v": release_v, "wrong": wrong})
    return results


def out_hold(folder, events):
    """Lowest first release of rst_n over the ramps, and the wrong releases of every ramp."""
    results = out_releases(folder, events)
    return {"release_v": min(result["release_v"] for result in results),
            "releases": sum(result["wrong"] for result in results), "ramps": len(results)}


def detect(wave, events):
    time, vdd, rst_n = wave["time"], column(wave, "v(vdd)"), column(wave, "v(rst_n)")
    step = event(events, "t_step")
    if not is_released(time, rst_n, vdd, step):
        raise MeasureError("rst_n is not released before the supply step")
    edges = logic_edges(time, rst_n, vdd, min_supply=0.3)
    asserts = edges_between(edges, step, time[-1], rising=False)
    if not asserts:
        raise MeasureError("rst_n never asserts after the supply step")

    # reference kick, either sign, from the step to the end of the run
    vref = column(wave, "v(xramis.vref)")
    after = time >= step
    kick = np.max(np.abs(vref[after] - interpolate(time, vref, step)))
    return {"delay_us": 1e6 * (asserts[0] - step), "vref_kick_mv": 1e3 * kick}


def wakeup(wave, events, triangle):
    """Wake-up time at vdd, and releases that a wake-up at 0.9 V or just below the falling threshold lets through."""
    falling, near = level_below(triangle, events, "falling_v", "near_v")
    time, vdd, rst_n = wave["time"], column(wave, "v(vdd)"), column(wave, "v(rst_n)")
    edges = logic_edges(time, rst_n, vdd, min_supply=POWERUP_START_V)

    # release at vdd
    start, end = event(events, "t_wake"), event(events, "t_wake_end")
    if is_released(time, rst_n, vdd, start):
        raise MeasureError("rst_n is released during power-down")
    releases = edges_between(edges, start, end, rising=True)
    if not releases:
        raise MeasureError("rst_n never releases after power-down at vdd")
    wrong = len(edges_between(edges, releases[0], end, rising=False))

    # releases at 0.9 V and just below the falling threshold
    for name, level in (("t_wake_low", None), ("t_wake_near", near)):
        low_start, low_end = event(events, name), event(events, name + "_end")
        if not time[0] < low_start < low_end <= time[-1]:
            raise MeasureError(f"wake-up {low_start:g} to {low_end:g} s is outside the waveform")
        if level is not None:
            check_resting(time, vdd, low_start, low_end, level)
        wrong += releases_between(time, rst_n, vdd, low_start, low_end)
    return {"valid_us": 1e6 * (releases[0] - start), "wrong_releases": wrong, "near_v": near}


def idd(wave, events):
    time, current = wave["time"], column(wave, "idd")
    active = mean_between(time, current, event(events, "t_active"), event(events, "t_active_end"))
    down = mean_between(time, current, event(events, "t_pd"), event(events, "t_pd_end"))
    return {"active_na": 1e9 * active, "pd_na": 1e9 * down}


def function(wave, events, triangle):
    """Wrong reset states in the windows the deck lists as 'window = start end level'.

    A 'low_until_rising = start' window ends where the supply first reaches the rising threshold of
    the deck's own triangle run.
    """
    rising = triangle_threshold(triangle, events, "rising_v")
    time, vdd, rst_n = wave["time"], column(wave, "v(vdd)"), column(wave, "v(rst_n)")
    windows = list(events.get("window", []))
    for values in events.get("low_until_rising", []):
        if len(values) != 1:
            raise MeasureError(f"low_until_rising {values} is not one start time")
        windows.append([values[0], first_crossing(time, vdd, rising, rising=True, after=values[0]), 0.0])
    if not windows:
        raise MeasureError("the deck lists no windows")
    errors = 0
    for values in windows:
        if len(values) != 3 or values[2] not in (0.0, 1.0) or not values[0] < values[1]:
            raise MeasureError(f"window {values} is not 'start end 0|1'")
        start, end, level = values
        if not time[0] <= start < end <= time[-1]:
            raise MeasureError(f"window {start:g} to {end:g} s is outside the waveform")
        inside = (time >= start) & (time <= end) & (vdd >= POWERUP_START_V)
        high = rst_n[inside] > RELEASE_LEVEL * vdd[inside]
        if np.any(high != bool(level)):
            errors += 1
    return {"errors": errors, "rising_v": rising}


def reset_events(wave):
    """Each rst_n edge once vdd is above 0.6 V, as (time, rising, vdd)."""
    time, vdd, rst_n = wave["time"], column(wave, "v(vdd)"), column(wave, "v(rst_n)")
    edges = logic_edges(time, rst_n, vdd, min_supply=POWERUP_START_V)
    return [(when, rising, interpolate(time, vdd, when)) for when, rising in edges]


def comparator_edges(time, output, vdd, start, end, crossings):
    """Comparator edges between start and end; fewer than the crossings of its inputs is an error."""
    edges = logic_edges(time, output, vdd, low=0.3, high=0.7, min_supply=POWERUP_START_V)
    inside = [when for when, _ in edges if start <= when <= end]
    if len(inside) < crossings:
        raise MeasureError(f"the comparator switches {len(inside)} times for {crossings} crossings")
    return {"edges": len(inside), "extra_edges": len(inside) - crossings}


def logic_edge_count(time, signal, vdd, start, end, crossings, name):
    """Edges of a full-swing node at vdd/2 between start and end; fewer than the crossings is an error."""
    edges = logic_edges(time, signal, vdd, min_supply=POWERUP_START_V)
    inside = [when for when, _ in edges if start <= when <= end]
    if len(inside) < crossings:
        raise MeasureError(f"{name} switches {len(inside)} times for {crossings} crossings")
    return len(inside)


def cmp_stability(wave, events):
    """Edges beyond one for each crossing of the ramp, worst of cmp, okraw and rst_n.

    cmp is counted with the 0.3/0.7 band, okraw and rst_n at vdd/2, where the next gate switches.
    """
    time, vdd = wave["time"], column(wave, "v(vdd)")
    crossings = int(event(events, "crossings"))
    start, end = event(events, "t_fall"), event(events, "t_end")
    figures = {"cmp_edges": comparator_edges(time, column(wave, "v(xramis.cmp)"), vdd, start, end, crossings)["edges"]}
    for name, signal in (("okraw", "v(xramis.xout.okraw)"), ("rst_n", "v(rst_n)")):
        figures[name + "_edges"] = logic_edge_count(time, column(wave, signal), vdd, start, end, crossings, name)
    figures["extra_edges"] = max(figures.values()) - crossings
    return figures


def ripple(wave, events):
    """rst_n edges beyond one assert on the falling leg and one release on the rising leg."""
    time, vdd, rst_n = wave["time"], column(wave, "v(vdd)"), column(wave, "v(rst_n)")
    start, turn, end = event(events, "t_slow"), event(events, "t_turn"), event(events, "t_end")
    if not time[0] <= start < turn < end <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"triangle {start:g} to {end:g} s is outside the waveform")
    if not is_released(time, rst_n, vdd, start):
        raise MeasureError("rst_n is not released when the slow falling leg starts")
    edges = logic_edges(time, rst_n, vdd, min_supply=POWERUP_START_V)
    if not edges_between(edges, start, turn, rising=False):
        raise MeasureError("rst_n never asserts on the falling leg")
    if not edges_between(edges, turn, end, rising=True):
        raise MeasureError("rst_n never releases on the rising leg")
    if not is_released(time, rst_n, vdd, end):
        raise MeasureError("rst_n is not released at the end of the rising leg")
    count = len([when for when, _ in edges if start <= when <= end])
    return {"edges": count, "extra_edges": count - 2}


def cmp_alone(wave, events):
    """Edges of the comparator alone beyond one for each crossing of its inputs."""
    time, vdd, output = wave["time"], column(wave, "v(vdd)"), column(wave, "v(out)")
    start, turn, end = event(events, "t_start"), event(events, "t_turn"), event(events, "t_end")
    crossings = int(event(events, "crossings"))
    if not time[0] <= start < turn < end <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"ramp {start:g} to {end:g} s is outside the waveform")
    if interpolate(time, output, start) > 0.3 * interpolate(time, vdd, start):
        raise MeasureError("out is not low before inp rises through inn")
    if interpolate(time, output, turn) < 0.7 * interpolate(time, vdd, turn):
        raise MeasureError("out is not high where inp turns above inn")
    return {"crossings": crossings, **comparator_edges(time, output, vdd, start, end, crossings)}


FIGURES = {
    "trip": trip,
    "powerup": powerup,
    "powerup_mid": powerup_mid,
    "dip": dip,
    "deep_dip": deep_dip,
    "plateau": plateau,
    "detect": detect,
    "wakeup": wakeup,
    "idd": idd,
    "function": function,
    "cmp_stability": cmp_stability,
    "ripple": ripple,
    "cmp_alone": cmp_alone,
    "hold_release": hold_release,
    "out_hold": out_hold,
}


TRIANGLE_RUNS = {"dip", "deep_dip", "plateau", "wakeup", "function"}  # also read the deck's first run, triangle.txt
RAMP_RUNS = {"hold_release", "out_hold"}  # one waveform for each ramp, rampN.txt, and no wave.txt


def inputs(kind, folder):
    if kind in RAMP_RUNS:
        events = read_events(os.path.join(folder, "events.txt"))
        if kind == "out_hold":
            return folder, events
        return folder, events, read_wave(os.path.join(folder, "triangle.txt"))
    wave = read_wave(os.path.join(folder, "wave.txt"))
    events = read_events(os.path.join(folder, "events.txt"))
    if kind in TRIANGLE_RUNS:
        return wave, events, read_wave(os.path.join(folder, "triangle.txt"))
    return wave, events


def measure(kind, folder):
    if kind not in FIGURES:
        raise MeasureError(f"unknown figure set {kind}")
    return FIGURES[kind](*inputs(kind, folder))


def main(argv):
    if len(argv) != 2:
        print("usage: measure.py KIND  (reads wave.txt and events.txt in $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(argv[1], folder)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            print(f"measure: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    if argv[1] == "deep_dip":
        for dip in dip_releases(*inputs("deep_dip", folder))[2]:
            print(f"# dip at {1e3 * dip['start']:.3f} ms to {dip['depth']:.2f} V for {1e6 * dip['hold']:.0f} us, "
                  f"back in {1e6 * dip['recovery']:.0f} us: {dip['releases']} releases in {1e6 * dip['rest']:.0f} us "
                  f"of rest, released at {dip['release_v']:.4f} V, margin {dip['margin_mv']:.1f} mV")
    if argv[1] == "hold_release":
        for release in hold_releases(*inputs("hold_release", folder))[1]:
            print(f"# {1e6 * release['rise']:g} us ramp: hold released at {release['release_v']:.4f} V")
    if argv[1] == "out_hold":
        for result in out_releases(*inputs("out_hold", folder)):
            print(f"# {1e6 * result['rise']:g} us ramp: rst_n first released at {result['release_v']:.4f} V, "
                  f"{result['wrong']} wrong releases")
    if argv[1] == "function":
        for when, rising, level in reset_events(read_wave(os.path.join(folder, "wave.txt"))):
            print(f"# rst_n {'released' if rising else 'asserted'} at {1e3 * when:.4f} ms, vdd {level:.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
