# Sine run spectrum tests

import pathlib
import subprocess
import sys

import numpy as np
import pytest

import loop
from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import sine_spectrum  # noqa: E402

CLOCKS = 4096
BIN = 5


def write_samples(path, bits, decisions, vdd=1.8):
    times = np.arange(len(bits)) * 1e-7
    table = np.column_stack([times, np.asarray(bits, dtype=float), times,
                             np.asarray(decisions, dtype=float)])
    np.savetxt(path, table)


def ideal_bits():
    design = {"tau1": loop.TAU1, "tau2": loop.TAU2, "dac2_ratio": 0.337128, "zero_ratio": 0.111214}
    run = loop.simulate(design["tau1"], design["tau2"], design["dac2_ratio"], design["zero_ratio"],
                        0.1, clocks=CLOCKS, signal_bin=BIN)
    return (run["bits"][0] > 0).astype(int)


def test_ideal_loop_reads_its_own_sqnr(tmp_path):
    bits = ideal_bits()
    write_samples(tmp_path / "bits.txt", bits, bits)
    read, decisions = sine_spectrum.read_samples(tmp_path / "bits.txt", CLOCKS)
    figures = sine_spectrum.analyse(read, decisions, BIN)
    expected = float(loop.sqnr_db(2.0 * bits - 1.0, BIN))
    print(f"\n{figures}, expected SNDR {expected:.2f} dB")
    assert figures["sndr_db"] == pytest.approx(expected, abs=1e-9)
    assert 70.0 < figures["sndr_db"] < 95.0
    assert figures["decision_errors"] == 0
    assert figures["ones"] == int(bits.sum())


@pytest.mark.parametrize("order, level_db", [(2, -60.0), (3, -70.0)])
def test_harmonic_level(order, level_db):
    # a tone plus one harmonic of known level, both on bins
    n = np.arange(CLOCKS)
    tone = np.sin(2 * np.pi * BIN * n / CLOCKS)
    harmonic = 10 ** (level_db / 20) * np.sin(2 * np.pi * order * BIN * n / CLOCKS + 0.3)
    assert sine_spectrum.harmonic_dbc(tone + harmonic, BIN, order) == pytest.approx(level_db, abs=0.01)
    other = 5 - order
    assert sine_spectrum.harmonic_dbc(tone + harmonic, BIN, other) < -200.0


def test_decision_errors_counted_in_both_directions(tmp_path):
    bits = ideal_bits()
    decisions = bits.copy()
    decisions[[10, 20, 30]] ^= 1
    write_samples(tmp_path / "bits.txt", bits, decisions)
    read, got = sine_spectrum.read_samples(tmp_path / "bits.txt", CLOCKS)
    assert sine_spectrum.analyse(read, got, BIN)["decision_errors"] == 3
    write_samples(tmp_path / "swapped.txt", decisions, bits)
    read, got = sine_spectrum.read_samples(tmp_path / "swapped.txt", CLOCKS)
    assert sine_spectrum.analyse(read, got, BIN)["decision_errors"] == 3


def test_short_file_fails(tmp_path):
    bits = ideal_bits()[:1000]
    write_samples(tmp_path / "bits.txt", bits, bits)
    with pytest.raises(sine_spectrum.SpectrumError, match="need 4096"):
        sine_spectrum.read_samples(tmp_path / "bits.txt", CLOCKS)


def test_level_between_rails_fails(tmp_path):
    bits = ideal_bits().astype(float)
    bits[100] = 0.5
    write_samples(tmp_path / "bits.txt", bits, bits)
    with pytest.raises(sine_spectrum.SpectrumError, match="between the logic levels"):
        sine_spectrum.read_samples(tmp_path / "bits.txt", CLOCKS)


@pytest.mark.parametrize("text", ["", "garbled line\n", "1 2 3\n"])
def test_garbled_or_missing_file_fails_the_script(tmp_path, text):
    path = tmp_path / "bits.txt"
    if text:
        path.write_text(text)
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "sine_spectrum.py"), "--clocks",
                          str(CLOCKS), "--bin", str(BIN), "--file", str(path)],
                         capture_output=True, text=True, timeout=60)
    print(run.stderr)
    assert run.returncode != 0
    assert "sndr_db" not in run.stdout
