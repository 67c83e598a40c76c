#!/usr/bin/env python3
# Molvex model bench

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
    "input_path": ["ratio_error_pct", "switch_ron_ohm_0p2", "switch_ron_ohm_0p4",
                   "switch_ron_ohm_0p6"],
    "comparator": ["comparator_delay_ns", "comparator_offset_mv", "retiming_delay_ns"],
}

# rename dac.sp's signed error, printed under a name of its own
DAC_DECK = ("dac", {"bit_change_signed_mv": "bit_change_mv"})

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


def run_model(parameters, transistor_mv, folder):
    """Run the loop model on the parameters; its own copies of them are not printed again."""
    path = folder / "parameters.txt"
    path.write_text("".join(f"{name} = {value!r}\n" for name, value in parameters.items()))
    command = [sys.executable, str(ROOT / "model" / "model.py"), str(path),
               "--transistor-error-mv", repr(transistor_mv)]
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, text=True)
    for line in process.stdout:
        match = PRINTED.match(line)
        if match and match.group(1) in parameters:
            continue
        print(line, end="", flush=True)
    return process.wait()


def main(argv):
    started = time.time()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        report(f"environment variable {missing.args[0]} is not set")
        return 2
    only = argv[1:] if argv and argv[0] == "--decks" else None

    # end this bench's simulations on a time-out
    dc_run = None
    children = []

    def terminate(number, frame):
        for child in children:
            stop(child)
        sys.exit(1)

    signal.signal(signal.SIGTERM, terminate)
    try:
        # start the transistor conversion at +0.2 V in the background
        if only is None:
            run = prepare(DC_DECK, header, netlist, folder / DC_DECK, DC_SETTINGS)
            dc_run = start(run)
            children.append(dc_run)
            report(f"dc conversion at +0.2 V started at {corner}")

        # run the block decks one after another beside it
        parameters = {}
        for deck in (list(BLOCK_DECKS) + [DAC_DECK[0]]) if only is None else only:
            began = time.time()
            run = prepare(deck, header, netlist, folder / deck)
            process = start(run)
            children.append(process)
            finish(process, deck)
            if deck == DAC_DECK[0]:
                values = figures(process.log, list(DAC_DECK[1]), deck)
                values = {DAC_DECK[1][name]: value for name, value in values.items()}
            else:
                values = figures(process.log, BLOCK_DECKS[deck], deck)
            parameters.update(values)
            report(f"{deck} done in {time.time() - began:.0f} s")
            for name, value in values.items():
                print(f"{name} = {value:.6g}", flush=True)
        if only is not None:
            return 0

        # read the transistor error, counted as dc.sp counts it
        report("waiting for the dc conversion")
        finish(dc_run, DC_DECK)
        transistor = figures(dc_run.log, ["error_signed_mv"], DC_DECK)["error_signed_mv"]
        report(f"dc conversion done after {time.time() - started:.0f} s")
        print(f"transistor_error_mv = {transistor:.6g}", flush=True)
    except BenchError as error:
        report(f"failed: {error}")
        stop(dc_run)
        return 1

    # run the loop model
    report("running the loop model")
    code = run_model(parameters, transistor, folder)
    report(f"{'model failed' if code else 'done'} after {time.time() - started:.0f} s")
    return 1 if code else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
