#!/usr/bin/env python3
# Molvex model and agreement benches

import argparse
import math
import os
import pathlib
import re
import signal
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# list the block decks and the parameters each prints
BLOCK_DECKS = {
    "ota_gain": [f"ota{ota}_gain_db_{level}" for ota in (1, 2)
                 for level in ("0p0", "0p2", "0p4", "0p6", "0p8", "1p0", "1p2")],
    "ota_crossover": ["ota1_crossover_mhz", "ota2_crossover_mhz"],
    "integrator_offset": ["ota1_offset_mv", "ota2_offset_mv"],
    "integrator_noise": ["noise1_white_nv", "noise1_flicker_nv", "noise2_white_nv",
                         "noise2_flicker_nv"],
    "integrator_rc": ["rc1_ns", "rc2_ns", "stage2_delay_ns"],
    "input_path": ["ratio_error_pct", *(f"switch_ron_ohm_0p{step}" for step in range(9))],
    "comparator": ["comparator_delay_ns", "comparator_offset_mv", "retiming_delay_ns"],
}

# dac.sp's figures: its signed error, printed under a name of its own, then the VREF
# pin's charge and current and the board reference that feeds it
DAC_DECK = ("dac", {"bit_change_signed_mv": "bit_change_mv",
                    **{name: name for name in ("vref_charge_pc", "vref_current_ua",
                                               "reference_pin_pf", "reference_ohm",
                                               "reference_board_nf", "package_ohm")}})

DC_DECK = "dc"
DC_SETTINGS = {"vin": "0.2", "mode": "0"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
PRINTED = re.compile(r"^\s*(?:\w+\.)?([A-Za-z_]\w*)\s*=\s*(" + NUMBER + r")(?=\s|$)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=", re.IGNORECASE)
FAILURES = re.compile(r"^\s*(?:error|fatal)\s*:|simulation\(s\) aborted|no such vector|"
                      r"timestep too small|doAnalyses", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def report(message):
    print(f"model bench: {message}", flush=True)


def subcircuits(path):
    """Names of the subcircuits defined in a netlist, lower case."""
    names = set()
    for line in pathlib.Path(path).read_text().splitlines():
        match = SUBCKT.match(line)
        if match:
            names.add(match.group(1).lower())
    return names


def expand(path, dropped, seen=None):
    """Lines of a deck body with its includes read in and the listed subcircuits left out."""
    path = pathlib.Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise BenchError(f"missing include {path}")
    lines = []
    skipping = False
    for line in path.read_text().splitlines():
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in dropped:
            skipping = True
            continue
        if skipping:
            if ENDS.match(line):
                skipping = False
            continue
        match = INCLUDE.match(line)
        if match:
            lines.extend(expand(path.parent / match.group(1).strip("'\""), dropped, seen))
            continue
        lines.append(line)
    return lines


def prepare(deck, header, netlist, folder, settings=None):
    """Write a run deck: the deck's title, the corner header, the cells, then its own body."""
    source = BENCHES / f"{deck}.sp"
    if not source.is_file():
        raise BenchError(f"missing deck {source}")
    title, *_ = source.read_text().splitlines() or [""]
    body = expand(source, subcircuits(netlist))[1:]

    # set the deck's own parameters
    settings = dict(settings or {})
    for index, line in enumerate(body):
        match = PARAM.match(line)
        if match and match.group(1) in settings:
            body[index] = f".param {match.group(1)}={settings.pop(match.group(1))}"
    if settings:
        raise BenchError(f"{deck}.sp has no parameter {', '.join(sorted(settings))}")

    folder.mkdir(parents=True, exist_ok=True)
    run = folder / "run.sp"
    run.write_text("\n".join([title, f".include {header}", f".include {netlist}", *body]) + "\n")
    return run


def start(run):
    log = run.with_name("run.log")
    handle = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", run.name], cwd=run.parent, stdout=handle,
                               stderr=subprocess.STDOUT)
    process.log = log
    process.handle = handle
    process.began = time.time()
    return process


def figures(log, names, deck):
    """Last value printed under each name, as floats; fails on any missing or garbled one."""
    text = pathlib.Path(log).read_text(errors="replace")
    for line in text.splitlines():
        if FAILURES.search(line):
            raise BenchError(f"{deck}: ngspice reported '{line.strip()}' (see {log})")
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{deck}: no {name} printed (see {log})")
        value = float(found[name])
        if not math.isfinite(value):
            raise BenchError(f"{deck}: {name} is {found[name]} (see {log})")
        values[name] = value
    return values


def finish(process, deck):
    code = process.wait()
    process.handle.close()
    if code != 0:
        raise BenchError(f"{deck}: ngspice exited with {code} (see {process.log})")


def stop(process):
    if process is not None and process.poll() is None:
        process.kill()
        process.wait()


def deck_parameters(process, deck):
    """Model parameters that a finished block deck printed, each printed again here."""
    if deck == DAC_DECK[0]:
        values = figures(process.log, list(DAC_DECK[1]), deck)
        values = {DAC_DECK[1][name]: value for name, value in values.items()}
    else:
        values = figures(process.log, BLOCK_DECKS[deck], deck)
    report(f"{deck} done in {time.time() - process.began:.0f} s")
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)
    return values


def run_block_decks(header, netlist, folder, decks, children, dac_beside):
    """Run the block decks one after another, or with the dac deck beside them."""
    parameters = {}
    dac = None
    if dac_beside and DAC_DECK[0] in decks:
        decks = [deck for deck in decks if deck != DAC_DECK[0]]
        dac = start(prepare(DAC_DECK[0], header, netlist, folder / DAC_DECK[0]))
        children.append(dac)
        report("dac deck started in the background")

    # run the rest one after another
    for deck in decks:
        process = start(prepare(deck, header, netlist, folder / deck))
        children.append(process)
        report(f"{deck} deck started")
        finish(process, deck)
        parameters.update(deck_parameters(process, deck))

    # collect the dac deck
    if dac is not None:
        report("waiting for the dac deck")
        finish(dac, DAC_DECK[0])
        parameters.update(deck_parameters(dac, DAC_DECK[0]))
    return parameters


def write_parameters(parameters, folder, corner):
    path = folder / "parameters.txt"
    lines = [f"# Generated by benches/model_bench.py at corner {corner}\n"]
    lines += [f"{name} = {value!r}\n" for name, value in parameters.items()]
    path.write_text("".join(lines))
    return path


def run_model(parameters, options, folder, corner):
    """Run the loop model on the parameters; its own copies of them are not printed again."""
    path = write_parameters(parameters, folder, corner)
    command = [sys.executable, str(ROOT / "model" / "model.py"), str(path), *options]
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, text=True)
    for line in process.stdout:
        match = PRINTED.match(line)
        if match and match.group(1) in parameters:
            continue
        print(line, end="", flush=True)
    return process.wait()


def main(argv):
    parser = argparse.ArgumentParser(description="Molvex model bench (SNDR over the noise seeds) "
                                                 "and agreement bench (DC window against transistors)")
    parser.add_argument("bench", choices=("model", "agreement"))
    parser.add_argument("--decks", nargs="+", choices=[*BLOCK_DECKS, DAC_DECK[0]],
                        help="run only these block decks and print their parameters")
    args = parser.parse_args(argv)

    started = time.time()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        report(f"environment variable {missing.args[0]} is not set")
        return 2

    # end this bench's simulations on a time-out
    children = []

    def terminate(number, frame):
        for child in children:
            stop(child)
        sys.exit(1)

    signal.signal(signal.SIGTERM, terminate)
    try:
        # start the transistor conversion at +0.2 V in the background
        dc_run = None
        if args.bench == "agreement" and args.decks is None:
            dc_run = start(prepare(DC_DECK, header, netlist, folder / DC_DECK, DC_SETTINGS))
            children.append(dc_run)
            report(f"dc conversion at +0.2 V started at {corner}")

        # Run the dac deck beside the others only where no conversion runs, which keeps
        # each bench at two simulations at once.
        decks = args.decks or [*BLOCK_DECKS, DAC_DECK[0]]
        parameters = run_block_decks(header, netlist, folder, decks, children,
                                     dac_beside=dc_run is None)
        if args.decks is not None:
            return 0
        report(f"block decks done after {time.time() - started:.0f} s")

        # read the transistor count, as dc.sp counts it
        options = ["--seeds"]
        if dc_run is not None:
            report("waiting for the dc conversion")
            finish(dc_run, DC_DECK)
            transistor = figures(dc_run.log, ["ones", "error_signed_mv"], DC_DECK)
            report(f"dc conversion done after {time.time() - started:.0f} s")
            print(f"transistor_ones = {transistor['ones']:.0f}", flush=True)
            print(f"transistor_error_mv = {transistor['error_signed_mv']:.6g}", flush=True)
            options = [f"--agreement={transistor['error_signed_mv']!r}"]
    except BenchError as error:
        report(f"failed: {error}")
        return 1
    finally:
        for child in children:
            stop(child)

    # run the loop model
    report("running the loop model")
    began = time.time()
    code = run_model(parameters, options, folder, corner)
    report(f"loop model {'failed' if code else 'done'} in {time.time() - began:.0f} s, "
           f"bench {time.time() - started:.0f} s")
    return 1 if code else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
