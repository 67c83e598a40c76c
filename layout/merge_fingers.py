#!/usr/bin/env python3
# Parallel finger merge of an extracted netlist

import argparse
import collections
import re
import sys

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
PASSIVE = re.compile(r"^sky130_fd_pr__(res|cap)_\w+$")
AREA_KEYS = ("ad", "as", "pd", "ps")
MOS_KEYS = {"w", "l", "nf", *AREA_KEYS}


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$",
                          re.IGNORECASE)


class NetlistError(ValueError):
    pass


def spice_number(text):
    match = SPICE_NUMBER.match(text)
    if not match:
        raise ValueError(text)
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * SCALE.get(suffix, 1.0)


def parse_parameters(words, line_number):
    parameters = {}
    for word in words:
        key, separator, value = word.partition("=")
        if not separator or not key or not value:
            raise NetlistError(f"line {line_number}: '{word}' is not key=value")
        try:
            parameters[key.lower()] = spice_number(value)
        except ValueError as error:
            raise NetlistError(f"line {line_number}: {key} = '{value}' is not a number") from error
    return parameters


def number(value):
    return f"{value:.6g}"


def merge(text):
    """Return the netlist with every group of parallel MOS fingers as one device with nf."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not expected in a flat extracted netlist")
    opened = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    closed = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(opened) != 1 or len(closed) != 1 or closed[0] < opened[0]:
        raise NetlistError("expected exactly one .subckt ... .ends")
    start, end = opened[0], closed[0]

    groups = collections.OrderedDict()
    kept = []
    for number_, line in enumerate(lines[start + 1:end], start + 2):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        kind = words[0][0].upper()
        if kind == "C" and len(words) == 4:
            kept.append(line)
        elif kind == "X" and len(words) >= 4 and PASSIVE.match(words[3] if len(words) > 3 else ""):
            kept.append(line)
        elif kind == "X" and len(words) >= 5 and PASSIVE.match(words[4]):
            kept.append(line)
        elif kind == "X" and len(words) >= 6 and MOS.match(words[5]):
            drain, gate, source, body, model = words[1:6]
            parameters = parse_parameters(words[6:], number_)

            # refuse what a merge would drop, such as m or mult copies
            unknown = sorted(set(parameters) - MOS_KEYS)
            if unknown:
                raise NetlistError(f"line {number_}: {words[0]} has {', '.join(unknown)}, "
                                   "which the merge does not handle")
            for key in ("w", "l"):
                if key not in parameters:
                    raise NetlistError(f"line {number_}: {words[0]} has no {key}")
            if drain > source:
                drain, source = source, drain
                for first, second in (("ad", "as"), ("pd", "ps")):
                    parameters[first], parameters[second] = (parameters.get(second, 0.0),
                                                              parameters.get(first, 0.0))
            key = (model, drain, gate, source, body, parameters["w"], parameters["l"])
            group = groups.setdefault(key, {"fingers": 0, **{k: 0.0 for k in AREA_KEYS}})
            group["fingers"] += int(parameters.get("nf", 1))
            for area in AREA_KEYS:
                group[area] += parameters.get(area, 0.0)
        else:
            raise NetlistError(f"line {number_}: not a device this merge knows: {line.strip()}")

    merged = []
    for index, (key, group) in enumerate(groups.items()):
        model, drain, gate, source, body, width, length = key
        fingers = group["fingers"]
        areas = " ".join(f"{area}={number(group[area])}" for area in AREA_KEYS)
        merged.append(f"XM{index} {drain} {gate} {source} {body} {model} w={number(width * fingers)} "
                      f"l={number(length)} nf={fingers} {areas}")
    out = lines[:start + 1] + merged + kept + lines[end:]
    return "\n".join(out) + "\n", sum(g["fingers"] for g in groups.values()), len(groups)


def main(argv):
    parser = argparse.ArgumentParser(description="merge parallel MOS fingers of a flat extracted netlist")
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            text, fingers, devices = merge(handle.read())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {args.source}: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(text)
    print(f"merge_fingers: {fingers} fingers in {devices} devices, written to {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
