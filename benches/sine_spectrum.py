#!/usr/bin/env python3
# Sine run spectrum

import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import loop  # noqa: E402


class SpectrumError(ValueError):
    pass


def read_samples(path, clocks):
    """Return (bits, decisions) as arrays of 0 and 1 from the deck's wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SpectrumError(f"{path}: {error}") from error
    if table.shape[1] != 4:
        raise SpectrumError(f"{path}: expected 4 columns, got {table.shape[1]}")
    if table.shape[0] < clocks:
        raise SpectrumError(f"{path}: {table.shape[0]} samples, need {clocks}")
    if not np.all(np.isfinite(table)):
        raise SpectrumError(f"{path}: samples contain NaN or infinity")
    levels = table[:clocks, [1, 3]]
    unsettled = (levels > 0.2) & (levels < 0.8)
    if np.any(unsettled):
        raise SpectrumError(f"{path}: {int(unsettled.sum())} samples lie between the logic levels")
    return (levels[:, 0] > 0.5).astype(int), (levels[:, 1] > 0.5).astype(int)


def harmonic_dbc(bits, signal_bin, order, fs=loop.FS, bandwidth=loop.BANDWIDTH):
    """Power of one harmonic against the tone, Hann window, three bins each."""
    x = np.asarray(bits, dtype=float)
    count = x.size
    harmonic = order * signal_bin
    if harmonic + 1 > int(np.floor(bandwidth * count / fs)):
        raise SpectrumError(f"harmonic {order} at bin {harmonic} lies outside the band")
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(count) / count)
    power = np.abs(np.fft.rfft((x - x.mean()) * window)) ** 2
    tone = power[signal_bin - 1: signal_bin + 2].sum()
    return 10.0 * np.log10(power[harmonic - 1: harmonic + 2].sum() / tone)


def analyse(bits, decisions, signal_bin):
    levels = 2.0 * np.asarray(bits, dtype=float) - 1.0
    return {
        "sndr_db": float(loop.sqnr_db(levels, signal_bin)),
        "hd2_dbc": float(harmonic_dbc(levels, signal_bin, 2)),
        "hd3_dbc": float(harmonic_dbc(levels, signal_bin, 3)),
        "decision_errors": int(np.sum(np.asarray(bits) != np.asarray(decisions))),
        "ones": int(np.sum(bits)),
    }


def main(argv):
    parser = argparse.ArgumentParser(description="SNDR and harmonics of a sine run's bitstream")
    parser.add_argument("--clocks", type=int, required=True)
    parser.add_argument("--bin", type=int, required=True, dest="signal_bin")
    parser.add_argument("--file", default=None)
    args = parser.parse_args(argv)
    path = args.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "bits.txt")
    try:
        print(f"reading {args.clocks} clocks from {path}", file=sys.stderr)
        bits, decisions = read_samples(path, args.clocks)
        figures = analyse(bits, decisions, args.signal_bin)
    except (SpectrumError, ValueError) as error:
        print(f"sine_spectrum: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
