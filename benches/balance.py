#!/usr/bin/env python3
# Wiring capacitance balance of differential pairs

import argparse
import collections
import os
import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$",
                          re.IGNORECASE)
MIM = re.compile(r"^sky130_fd_pr__cap_mim_m3_1$", re.IGNORECASE)

# Magic counts the metal4 over metal3 overlap inside a cap_mim_m3_1 unit as a
# capacitor between its plates, on top of the kit's model. Values in fF from
# `make mim-unit`, which extracts one unit of each drawn size (w, l in um). A
# size not listed can't be corrected, so it fails rather than reading high.
PLATE_OVERLAP_FF = {
    (33.65, 33.65): 98.93311,
    (33.8, 33.8): 99.8004,
    (32.0, 32.0): 89.6424,
    (10.0, 10.0): 9.48727,
}


class BalanceError(ValueError):
    pass


def spice_number(text):
    match = SPICE_NUMBER.match(text)
    if not match:
        raise ValueError(text)
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * SCALE.get(suffix, 1.0)


def logical_lines(text):
    """Yield (line number, words) with continuation lines joined and comments dropped."""
    pending = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("$")[0].rstrip()
        if line.startswith("+"):
            if pending is None:
                raise BalanceError(f"line {number}: continuation with nothing to continue")
            pending[1].extend(line[1:].split())
            continue
        if pending is not None:
            yield pending
            pending = None
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        pending = (number, line.split())
    if pending is not None:
        yield pending


def subcircuit(text, cell):
    """Return the (line number, words) of one .subckt body."""
    body = None
    for number, words in logical_lines(text):
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if body is not None:
                raise BalanceError(f"{cell} is defined twice")
            body = []
        elif keyword == ".ends" and body is not None and not isinstance(body, tuple):
            body = tuple(body)
        elif isinstance(body, list):
            body.append((number, words))
    if body is None:
        raise BalanceError(f"no .subckt {cell}")
    if isinstance(body, list):
        raise BalanceError(f".subckt {cell} has no .ends")
    return body


def parameters(words, number):
    found = {}
    for word in words:
        key, separator, value = word.partition("=")
        if not separator:
            continue
        try:
            found[key.lower()] = spice_number(value)
        except ValueError as error:
            raise BalanceError(f"line {number}: {key} = '{value}' is not a number") from error
    return found


def wiring(text, cell, overlap=PLATE_OVERLAP_FF):
    """Return each net's capacitance in fF, less the MIM plate overlap, and the nets under a MIM of unknown size."""
    totals = collections.defaultdict(float)
    unknown = collections.defaultdict(list)
    capacitors = 0
    for number, words in subcircuit(text, cell):
        kind = words[0][0].upper()
        if kind == "C":
            if len(words) < 4:
                raise BalanceError(f"line {number}: capacitor without a value")
            first, second = words[1].lower(), words[2].lower()
            value = words[3].split("=")[-1]
            try:
                farads = spice_number(value)
            except ValueError as error:
                raise BalanceError(f"line {number}: capacitor value '{value}' is not a number") from error
            if farads < 0:
                raise BalanceError(f"line {number}: negative capacitor {words[0]}")
            capacitors += 1
            if first != second:
                totals[first] += farads * 1e15
                totals[second] += farads * 1e15
        elif kind == "X":
            model = next((word for word in words[1:] if MIM.match(word)), None)
            if model is None:
                continue
            nodes = words[1:words.index(model)]
            if len(nodes) != 2:
                raise BalanceError(f"line {number}: {words[0]} has {len(nodes)} terminals, not 2")
            found = parameters(words[words.index(model) + 1:], number)
            if "w" not in found or "l" not in found:
                raise BalanceError(f"line {number}: {words[0]} has no w or l")
            size = (round(found["w"], 3), round(found["l"], 3))
            top, bottom = (node.lower() for node in nodes)
            if top == bottom:
                continue
            if size not in overlap:
                for node in (top, bottom):
                    unknown[node].append(f"{words[0]} {size[0]:g} x {size[1]:g} um")
                continue
            totals[top] -= overlap[size]
            totals[bottom] -= overlap[size]
    if capacitors == 0:
        raise BalanceError(f"{cell} holds no capacitors: extract with capacitance")
    return dict(totals), dict(unknown)


def parse_pair(text):
    name, separator, nets = text.partition("=")
    parts = nets.split(":")
    if not separator or not re.fullmatch(r"\w+", name) or len(parts) != 2 or not all(parts):
        raise BalanceError(f"pair '{text}' is not NAME=PNET:NNET")
    return name, parts[0], parts[1]


def imbalance(totals, unknown, pairs):
    """Return {name: (Cp, Cn, percent)} for each (name, p, n) in pairs."""
    results = {}
    for name, positive, negative in pairs:
        values = []
        for net in (positive, negative):
            key = net.lower()
            if key in unknown:
                raise BalanceError(f"{net} is a plate of {', '.join(unknown[key])}, whose overlap is not known")
            if key not in totals:
                raise BalanceError(f"no capacitance on {net}")
            values.append(totals[key])
        mean = (values[0] + values[1]) / 2.0
        if mean <= 0:
            raise BalanceError(f"{name}: {positive} and {negative} carry no wiring capacitance")
        results[name] = (values[0], values[1], 100.0 * abs(values[0] - values[1]) / mean)
    return results


def main(argv):
    parser = argparse.ArgumentParser(description="print |Cp - Cn| over their mean for net pairs of an extracted cell")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("pairs", nargs="+", metavar="NAME=PNET:NNET")
    args = parser.parse_args(argv)
    try:
        pairs = [parse_pair(text) for text in args.pairs]
        names = [name for name, _, _ in pairs]
        if len(set(names)) != len(names):
            raise BalanceError(f"a pair name is given twice: {' '.join(names)}")
        if not args.netlist:
            raise BalanceError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        try:
            with open(args.netlist) as handle:
                text = handle.read()
        except OSError as error:
            raise BalanceError(f"{args.netlist}: {error.strerror}") from error
        print(f"balance: reading {args.cell} from {args.netlist}")
        totals, unknown = wiring(text, args.cell)
        results = imbalance(totals, unknown, pairs)
    except BalanceError as error:
        print(f"balance: {error}", file=sys.stderr)
        return 1
    for (name, positive, negative), (cp, cn, percent) in zip(pairs, results.values()):
        print(f"balance: {positive} {cp:.2f} fF, {negative} {cn:.2f} fF")
        print(f"{name}_imbalance_pct = {percent:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
