#!/usr/bin/env python3
"""Write the rhigh strings of a Magic extraction back as pieces of series units.

Magic writes each drawn rhigh strip as a device, with a net between each two strips, and each
strip's body as a floating net. With the divider's 138 strips so written, the trip deck at tt took
7.2 minutes where the schematic's takes 51 s; with the strips grouped but the bodies left floating
it still ran past 4.5 minutes, and with both done as below it takes 51 s (signoff sim, 27 C). Here every run of strips in series, between nets that
something other than two strips touches, becomes ceil(n / PIECE_UNITS) pieces of balanced size, as
tools/write_divider.py writes the schematic. A piece keeps its strips' resistance with their
contacts (tools/write_divider.py's fit) and their area, so the mismatch that scales with area is
kept. A capacitor on a net inside a piece goes to the piece's two ends in proportion to the net's
place along the piece's resistance, so the sum of all capacitance stays; only the share between two
nets of one piece, which the piece shorts for capacitance, drops out.

A dummy strip whose ends are on one net is dropped, and one with an end that nothing else touches is
dropped with that end's capacitors moved to its other end, where the strip holds it at DC. Magic
writes each strip's body as a net of its own, joined to the rest by capacitors alone; the body is
the strip, so its capacitors go half to each end of its own strip (body_strips finds which). Its
share to the substrate, about 5 fF a 62 um strip, is then counted twice, as the kit's rhigh model
carries the body's area and edge capacitance too: the string is a little slower than drawn. An
npn13G2 takes the schematic's instance parameters that Magic does not write (selft, the
self-heating switch). Every other line is kept as Magic wrote it.
"""
import math
import sys
from collections import defaultdict

import numpy
from scipy.optimize import linear_sum_assignment

from group_fingers import NetlistError, number, read_subckt
from write_divider import OFFSET_KOHM, PIECE_UNITS, SLOPE_KOHM_PER_UM


def strip_kohm(length_um):
    return OFFSET_KOHM + SLOPE_KOHM_PER_UM * length_um


def body_strips(strips, caps, fixed, free_ends):
    """Each floating net (a strip's body) with the two ends of its own strip.

    A body couples to both ends of its own strip by about equal small capacitors, and also to
    long wires and the ends of the strips beside it, as strongly as to its own. Strips and bodies
    are paired one to one (scipy's linear_sum_assignment) so that the most strips get a body that
    couples to both their ends, and among such pairings, the one whose two couplings are the most
    nearly equal.
    Every strip with two different ends, neither of them open, must get a body. The bodies left over
    belong to the dummies, which are shorted or have an open end (free_ends) and so sit on one net
    at DC; they go to that net, and more than one such net fails.
    """
    touched = set(fixed)
    for ends, bulk, _ in strips:
        touched.update(ends)
        touched.add(bulk)
    coupling = defaultdict(float)
    for first, second, value in caps:
        coupling[(first, second)] += value
        coupling[(second, first)] += value
    floating = sorted({net for pair in coupling for net in pair} - touched)
    real = [index for index, (ends, _, _) in enumerate(strips)
            if ends[0] != ends[1] and not set(ends) & free_ends]

    def pairing(index, body):
        first, second = (coupling[(body, end)] for end in strips[index][0])
        return 1 + 1e-3 * min(first, second) / max(first, second) if first > 0 and second > 0 else 0

    score = numpy.array([[pairing(index, body) for body in floating] for index in real])
    rows, columns = linear_sum_assignment(score, maximize=True) if real and floating else ([], [])
    bodies, placed = {}, set()
    for row, column in zip(rows, columns):
        if score[row, column] > 0:
            bodies[floating[column]] = strips[real[row]][0]
            placed.add(real[row])
    missing = [" ".join(strips[index][0]) for index in real if index not in placed]
    if missing:
        raise NetlistError(f"no floating net couples to both ends of the strip between {missing[0]}")
    held = {end for index, (ends, _, _) in enumerate(strips) if index not in real
            for end in ends if end not in free_ends}
    left = [body for body in floating if body not in bodies]
    if len(left) > len(strips) - len(real) or (left and len(held) != 1):
        raise NetlistError(f"{len(left)} floating nets are left for {len(strips) - len(real)} dummy "
                           f"strips on {len(held)} nets")
    for body in left:
        bodies[body] = (min(held), min(held))
    return bodies


def chains(strips, fixed):
    """Runs of strips in series between fixed nets, each as (start net, [(strip, far net)])."""
    touching = defaultdict(list)
    for index, (ends, _, _) in enumerate(strips):
        for net in ends:
            touching[net].append(index)
    used, runs = set(), []
    starts = sorted(net for net in touching if net in fixed or len(touching[net]) != 2)
    for start in starts:
        for first in touching[start]:
            if first in used:
                continue
            run, net, index = [], start, first
            while True:
                used.add(index)
                ends = strips[index][0]
                far = ends[1] if ends[0] == net else ends[0]
                run.append((index, far))
                if far in fixed or len(touching[far]) != 2:
                    break
                index = next(other for other in touching[far] if other != index)
                net = far
            runs.append((start, run))
    if len(used) != len(strips):
        raise NetlistError("a ring of rhigh strips with no fixed net")
    return runs


def group(extracted, schematic, cell):
    devices = read_subckt(extracted, cell, kinds="xcr")
    header = next(line.rstrip() for line in open(extracted) if line.split()[:2] == [".subckt", cell])
    ports = set(header.split()[2:])
    strips, caps, others, resistors = [], [], [], []
    for _, nodes, model, params, line in devices:
        if model == "c":
            caps.append((nodes[0], nodes[1], number(params["value"])))
        elif model == "r":
            resistors.append(line)
        elif model == "rhigh":
            if len(nodes) != 3 or "l" not in params or "w" not in params:
                raise NetlistError(f"{extracted}: rhigh without two ends, bulk, l and w: {line}")
            strips.append(((nodes[0], nodes[1]), nodes[2], params))
        else:
            others.append((nodes, model, params, line))

    # nets that a port or any other device touches stay
    fixed = set(ports)
    for nodes, *_ in others:
        fixed.update(nodes)
    ends_seen = defaultdict(int)
    for ends, _, _ in strips:
        for end in set(ends):
            ends_seen[end] += 1
    free_ends = {end for end, count in ends_seen.items() if count == 1 and end not in fixed}
    bodies = body_strips(strips, caps, fixed, free_ends)

    moved = {}  # net -> {net it goes to: weight}
    pieces = []
    kept_strips = [strip for strip in strips if strip[0][0] != strip[0][1]]
    for start, run in chains(kept_strips, fixed):
        end = run[-1][1]
        if len(run) == 1 and {start, end} & free_ends:
            held = end if start in free_ends else start
            moved[start if start in free_ends else end] = {held: 1.0}  # dummy with an open end
            continue
        if start not in fixed and end not in fixed:
            raise NetlistError(f"a string with no fixed end, from {start} to {end}")
        widths = {kept_strips[index][2]["w"] for index, _ in run}
        bulks = {kept_strips[index][1] for index, _ in run}
        if len(widths) != 1 or len(bulks) != 1:
            raise NetlistError(f"a string from {start} to {end} mixes widths or bulks")
        (width,), (bulk,) = widths, bulks
        count = math.ceil(len(run) / PIECE_UNITS)
        sizes = [len(run) // count + (index < len(run) % count) for index in range(count)]
        position = 0
        net = start
        for size in sizes:
            part = run[position:position + size]
            position += size
            lengths = [number(kept_strips[index][2]["l"]) * 1e6 for index, _ in part]
            resistances = [strip_kohm(length) for length in lengths]
            total = sum(resistances)
            below = part[-1][1]
            walked = 0.0
            for (index, far), resistance in zip(part[:-1], resistances):
                walked += resistance
                moved[far] = {net: 1 - walked / total, below: walked / total}
            length = sum(lengths) + (len(part) - 1) * OFFSET_KOHM / SLOPE_KOHM_PER_UM
            pieces.append((net, below, bulk, length, width))
            net = below

    def place(net):
        """Where a net's capacitance goes, as {net: share}."""
        if net in bodies:
            shares = defaultdict(float)
            for end in bodies[net]:
                for target, share in moved.get(end, {end: 1.0}).items():
                    shares[target] += share / 2
            return shares
        return moved.get(net, {net: 1.0})

    summed = defaultdict(float)
    for first, second, value in caps:
        for one, share_one in place(first).items():
            for two, share_two in place(second).items():
                if one != two:
                    summed[tuple(sorted((one, two)))] += value * share_one * share_two

    wanted = {}
    for _, nodes, model, params, line in read_subckt(schematic, cell):
        if model.lower() == "npn13g2":
            wanted[tuple(nodes)] = {key.lower(): value for key, value in params.items()}

    lines = [f"* {cell}, extracted by Magic, rhigh strips written as pieces of up to {PIECE_UNITS} "
             f"by tools/group_strings.py", header]
    for index, (top, bottom, bulk, length, width) in enumerate(pieces):
        lines.append(f"Xs{index} {top} {bottom} {bulk} rhigh l={length:.4f}u w={width} b=0")
    for nodes, model, params, line in others:
        if model.lower() == "npn13g2":
            given = {key.lower() for key in params}
            schematic_params = wanted.get(tuple(nodes))
            if schematic_params is None:
                raise NetlistError(f"{extracted}: npn13G2 on {' '.join(nodes)} is not in the schematic")
            line += "".join(f" {key}={value}" for key, value in sorted(schematic_params.items())
                            if key not in given)
        lines.append(line)
    for index, ((one, two), value) in enumerate(sorted(summed.items())):
        lines.append(f"Cg{index} {one} {two} {value:.6g}")
    lines += [line for line in resistors if line.split()[1] not in bodies]
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: group_strings.py EXTRACTED SCHEMATIC CELL", file=sys.stderr)
        return 2
    try:
        sys.stdout.write(group(*argv[1:]))
    except (NetlistError, KeyError, ValueError) as error:
        print(f"group_strings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
