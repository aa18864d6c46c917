#!/usr/bin/env python3
"""Regroup the fingers of a Magic extraction into the schematic's device instances.

Magic writes every finger of a drawn MOS as a device of its own. Parallel fingers of the same
class (model, gate, bulk, the source and drain pair, length and finger width) are written back
as the schematic's instances of that class, with their widths and finger counts, and each
instance takes its share of the fingers' junction areas and perimeters. With --merge, equal
instances of a class at least MERGE_LENGTH_NM long become one instance with the kit's multiplier
m, which the whole-circuit runs simulate far faster. Shorted dummies are dropped. Every capacitor and every other device is kept
as Magic wrote it.
"""
import sys
from collections import defaultdict

JUNCTION = ("as", "ad", "ps", "pd")

# The kit scales its Vth and mobility mismatch with m W L, but draws one L and W error (2 and 4 nm)
# for each instance. One such draw for m copies is as good as one for each only on long devices, so
# shorter classes keep their instances. The multiplier keeps each copy's fingers, because PSP103
# gives a device of many fingers less gate-drain capacitance than as many separate instances.
MERGE_LENGTH_NM = 500
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class NetlistError(Exception):
    pass


def number(text):
    text = text.strip().lower()
    for suffix in sorted(SUFFIX, key=len, reverse=True):
        if text.endswith(suffix):
            try:
                return float(text[: -len(suffix)]) * SUFFIX[suffix]
            except ValueError:
                break
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"not a number: {text}") from None


def read_subckt(path, cell, kinds="xc"):
    """Device lines of one subcircuit as (name, nodes, model, params, line).

    kinds are the first letters of the lines allowed. A capacitor or resistor line has two nets and
    a value; its model is "c" or "r" and its value is params["value"].
    """
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    devices, inside, found = [], False, False
    for line in lines:
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            continue
        if head.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        if head[0] not in kinds:
            raise NetlistError(f"{path}: unexpected line in {cell}: {line}")
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        if head[0] in "cr":
            if len(plain) != 3:
                raise NetlistError(f"{path}: expected two nets and a value: {line}")
            devices.append((words[0], plain[:2], head[0], dict(params, value=plain[2]), line))
            continue
        if len(plain) < 3:
            raise NetlistError(f"{path}: device without nodes and model: {line}")
        devices.append((words[0], plain[:-1], plain[-1], params, line))
    if not found:
        raise NetlistError(f"{path} holds no subcircuit {cell}")
    return devices


def mos_class(nodes, model, params):
    drain, gate, source, bulk = nodes
    fingers = int(number(params.get("ng", "1")))
    width = number(params["w"]) / fingers
    return (model, gate, bulk, frozenset((drain, source)), round(number(params["l"]) * 1e9),
            round(width * 1e9)), fingers


def is_mos(nodes, model):
    return len(nodes) == 4 and model.startswith("sg13_") and "mos" in model


def group(extracted, schematic, cell, merge=False):
    magic = read_subckt(extracted, cell)
    drawn = defaultdict(list)
    kept = []
    for name, nodes, model, params, line in magic:
        if not is_mos(nodes, model):
            kept.append(line)
            continue
        drain, gate, source, _ = nodes
        if drain == gate == source:
            continue  # shorted dummy
        key, fingers = mos_class(nodes, model, params)
        if fingers != 1:
            raise NetlistError(f"{extracted}: {name} has {fingers} fingers, expected one a device")
        drawn[key].append((nodes, params))

    wanted = defaultdict(list)
    instances = []  # in the schematic's order, so every build writes the devices alike
    for name, nodes, model, params, line in read_subckt(schematic, cell):
        if is_mos(nodes, model):
            key, fingers = mos_class(nodes, model, params)
            wanted[key].append((nodes, params, fingers))
            instances.append((key, nodes, params, fingers))

    differences = []
    for key in sorted(set(drawn) | set(wanted), key=lambda key: repr(key[:3] + (sorted(key[3]),) + key[4:])):
        have, need = len(drawn.get(key, [])), sum(fingers for *_, fingers in wanted.get(key, []))
        if have != need:
            model, gate, bulk, pair, length, width = key
            differences.append(f"{model} gate {gate}, between {' and '.join(sorted(pair))}, l {length} nm, "
                               f"fingers of {width} nm: {have} drawn, {need} in the schematic")
    if differences:
        raise NetlistError("; ".join(differences))

    if merge:
        merged = {}
        for key, nodes, params, count in instances:
            if key[4] < MERGE_LENGTH_NM:
                merged[(key, len(merged))] = [key, nodes, params, count, 1]
            elif (key, count) in merged:
                merged[(key, count)][4] += 1
            else:
                merged[(key, count)] = [key, nodes, params, count, 1]
        instances = list(merged.values())
    else:
        instances = [instance + (1,) for instance in instances]

    devices = []
    for key, nodes, params, count, copies in instances:
        fingers = drawn[key]
        total = sum(fingers for *_, fingers in wanted[key])
        drain, gate, source, bulk = nodes
        share = count / total
        area = {net: [0.0, 0.0] for net in (drain, source)}  # junction area, perimeter
        for (finger_drain, _, finger_source, _), finger in fingers:
            for net, side in ((finger_drain, "d"), (finger_source, "s")):
                area[net][0] += number(finger["a" + side])
                area[net][1] += number(finger["p" + side])
        if drain == source:
            area[drain] = [value / 2 for value in area[drain]]
        extra = " ".join(f"{name}={value}" for name, value in fingers[0][1].items()
                         if name not in JUNCTION + ("w", "l", "ng"))
        multiplier = f" m={copies}" if copies > 1 else ""
        devices.append(
            f"X{len(devices)} {drain} {gate} {source} {bulk} {key[0]} w={params['w']} l={params['l']} "
            f"ng={count}{multiplier} ad={share * area[drain][0]:.6g} pd={share * area[drain][1]:.6g} "
            f"as={share * area[source][0]:.6g} ps={share * area[source][1]:.6g} {extra}".rstrip())

    ports = next(line for line in open(extracted) if line.split()[:2] == [".subckt", cell])
    grouping = "one device a class" if merge else "the schematic's instances"
    return "\n".join([f"* {cell}, extracted by Magic, fingers grouped as {grouping} by "
                      f"tools/group_fingers.py", ports.rstrip()] + devices + kept + [f".ends {cell}"]) + "\n"


def main(argv):
    merge = "--merge" in argv
    argv = [word for word in argv if word != "--merge"]
    if len(argv) != 4:
        print("usage: group_fingers.py [--merge] EXTRACTED SCHEMATIC CELL", file=sys.stderr)
        return 2
    try:
        sys.stdout.write(group(*argv[1:], merge=merge))
    except (NetlistError, KeyError) as error:
        print(f"group_fingers: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
