#!/usr/bin/env python3
# Datasheet plots

import argparse
import pathlib
import sys

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402
import model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
STYLE = {"tt": "k-", "ss_cold": "b--", "ss_hot": "r-.", "ff_cold": "g:"}


class PlotError(ValueError):
    pass


def read_table(path, columns):
    """Return a wrdata table, failing on a missing file or the wrong number of columns."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from error
    if table.shape[1] != columns or table.shape[0] < 10:
        raise PlotError(f"{path}: expected {columns} columns and 10 rows or more, got {table.shape}")
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: NaN or infinity in the table")
    return table


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"plots: wrote {path}")


def loop_gain(runs, out):
    """First-integrator differential loop gain and phase at each corner, DAC bit high."""
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.5))
    for corner in CORNERS:
        table = read_table(runs / "loop1" / corner / "loop_gain_dm_1", 4)
        frequency, gain, phase = table[:, 0], table[:, 1], table[:, 3]
        shown = frequency >= 1e4
        gain_axis.semilogx(frequency[shown], gain[shown], STYLE[corner], label=corner)
        phase_axis.semilogx(frequency[shown], phase[shown], STYLE[corner], label=corner)
    gain_axis.axhline(0.0, color="0.6", linewidth=0.8)
    phase_axis.axhline(-180.0 + 55.0, color="0.6", linewidth=0.8)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_title("First integrator, differential loop gain (loop1, extracted core)")
    gain_axis.legend()
    gain_axis.grid(True, which="both", alpha=0.3)
    phase_axis.grid(True, which="both", alpha=0.3)
    save(figure, out / "loop1_gain.png")


def noise_density(runs, out):
    """Input-referred noise density of both integrators at each corner."""
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in CORNERS:
        table = read_table(runs / "noise" / corner / "input_density.txt", 2)
        axis.loglog(table[:, 0], table[:, 1] * 1e9, STYLE[corner], label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/sqrt(Hz))")
    axis.set_title("Input-referred noise density (.noise estimate, extracted core)")
    axis.legend()
    axis.grid(True, which="both", alpha=0.3)
    save(figure, out / "noise_density.png")


def model_runs(parameter_files):
    """Read each corner's parameters, as the model bench printed them, and run the sine."""
    runs = {}
    for corner, path in parameter_files.items():
        try:
            parameters = model.check_parameters(model.read_parameters(path))
        except model.ModelError as error:
            raise PlotError(f"{corner}: {error}") from error
        setup = model.LoopSetup(parameters)
        signal_bin = loop.coherent_bin(model.SNDR_CLOCKS)
        omega = 2.0 * np.pi * signal_bin / model.SNDR_CLOCKS
        run = model.simulate(setup, (loop.AMPLITUDE, omega), model.SNDR_CLOCKS)
        levels = 2.0 * run["bits"] - 1.0
        runs[corner] = (parameters, levels, float(loop.sqnr_db(levels, signal_bin)))
        print(f"plots: model at {corner}, SNDR {runs[corner][2]:.1f} dB")
    return runs


def spectrum(runs, out):
    """Model output spectrum at -6 dBFS, typical and the worst corner."""
    worst = worst_corner(runs)
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in ("tt", worst):
        _, levels, sndr_db = runs[corner]
        count = levels.size
        window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(count) / count)
        power = np.abs(np.fft.rfft(levels * window)) ** 2
        full_scale = (np.sum(window) / 2.0) ** 2
        frequency = np.arange(power.size) * loop.FS / count
        axis.semilogx(frequency[1:], 10.0 * np.log10(power[1:] / full_scale + 1e-30), STYLE[corner],
                      linewidth=0.7, label=f"{corner}, SNDR {sndr_db:.1f} dB")
    axis.axvline(loop.BANDWIDTH, color="0.6", linewidth=0.8)
    axis.set_xlim(100.0, loop.FS / 2.0)
    axis.set_ylim(-160.0, 5.0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power (dBFS, Hann window)")
    axis.set_title("Output spectrum at -6 dBFS, model, 2^16 clocks")
    axis.legend(loc="lower right")
    axis.grid(True, which="both", alpha=0.3)
    save(figure, out / "model_spectrum.png")


def worst_corner(runs):
    return min((corner for corner in runs if corner != "tt"), key=lambda corner: runs[corner][2])


def sndr_against_level(runs, out):
    """Model SNDR against input level up to full scale, typical and the worst corner."""
    levels_dbfs = np.arange(-90.0, 1.0, 6.0)
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in ("tt", worst_corner(runs)):
        parameters = runs[corner][0]
        figures = []
        for level in levels_dbfs:
            amplitude = loop.VREF * 10.0 ** (level / 20.0)
            figures.append(model.sndr(parameters, amplitude=amplitude)["sndr_db"])
            print(f"plots: {corner} at {level:.0f} dBFS, SNDR {figures[-1]:.1f} dB")
        axis.plot(levels_dbfs, figures, STYLE[corner], marker="o", markersize=3, label=corner)
    axis.axhline(78.0, color="0.6", linewidth=0.8)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR in 40 kHz (dB)")
    axis.set_title("SNDR against input level, model")
    axis.legend()
    axis.grid(True, alpha=0.3)
    save(figure, out / "model_sndr_level.png")


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("runs", type=pathlib.Path, help="spec folder of the loop1 and noise runs")
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--parameters", action="append", default=[], metavar="CORNER=FILE",
                        help="a corner's model parameters, as the model bench printed them")
    args = parser.parse_args(argv[1:])
    parameter_files = dict(item.split("=", 1) for item in args.parameters)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        loop_gain(args.runs, args.out)
        noise_density(args.runs, args.out)
        if "tt" not in parameter_files or len(parameter_files) < 2:
            raise PlotError("the model plots need the parameters of tt and at least one other corner")
        runs = model_runs(parameter_files)
        spectrum(runs, args.out)
        sndr_against_level(runs, args.out)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
