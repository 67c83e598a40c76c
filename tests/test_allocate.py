# Allocation script tests

import copy
import math
import subprocess
import sys
import tomllib

import numpy as np
import pytest

import allocate
from conftest import ROOT

CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "model" / "allocation.toml"

BOLTZMANN = 1.380649e-23


def design_raw():
    with open(DESIGN, "rb") as handle:
        return tomllib.load(handle)


def example(floor):
    """Small made-up two-stage case, OSR 64, 80 dB, 1 V amplitude, 300 K."""
    raw = design_raw()
    raw["clock"]["fs"] = 1.28e6
    raw["band"] = {"bandwidth": 10e3, "low_edge": 0.0}
    raw["loop"] = {"k1": 1.0, "k2": 1.125, "k3": 0.125, "tau1": 2.0, "tau2": 1.25,
                   "input_ratio": 1.0, "dac2_ratio": 0.5, "zero_ratio": 0.1}
    raw["environment"]["temperature"] = 26.85
    # pooled budget amp^2 / (2 SNR) = 5e-9 V^2
    raw["noise"].update({"stage1_resistors": math.sqrt(4e-9), "stage2": math.sqrt(2e-9),
                         "stage2_resistor_share": 0.5})
    raw["capacitor"]["floor"] = floor
    raw["capacitor"]["stage2_delay"] = 1e6
    return raw


def hand_worked(floor):
    """Equations 4 to 10 of the de Lamarre, Louerat and Kaiser paper, Section IV, by hand."""
    fs, bandwidth, amplitude, snr, kelvin = 1.28e6, 10e3, 1.0, 1e8, 300.0
    osr = fs / (2.0 * bandwidth)
    a = [0.5, 0.8]
    k = [0.5, 0.4]
    power = amplitude**2 / (2.0 * snr)
    assert power == pytest.approx(5e-9)

    # m_i1: integral of M_i1^2 over the band
    m = [bandwidth, (2.0 * math.pi / (a[0] * fs)) ** 2 * bandwidth**3 / 3.0]

    def capacitance(i, b):
        return (m[i] / b * 8.0 * BOLTZMANN * kelvin * snr / (a[i] * osr * bandwidth * amplitude**2)
                * (1.0 + k[i] / a[i]))

    # scan the split for the smallest total
    b1 = np.linspace(0.5, 1.0 - 1e-6, 500001)
    c1 = capacitance(0, b1)
    c2 = np.maximum(capacitance(1, 1.0 - b1), floor)
    # a stage held at the floor takes only the noise it makes there
    held = capacitance(1, 1.0 - b1) < floor
    if held.any():
        b2 = m[1] * 8.0 * BOLTZMANN * kelvin * snr / (a[1] * osr * bandwidth) * (1 + k[1] / a[1]) / floor
        b1_held = 1.0 - b2
        best = (capacitance(0, b1_held), floor)
    else:
        index = int(np.argmin(c1 + c2))
        best = (c1[index], c2[index])

    result = {"c1": best[0], "c2": best[1]}
    result["r1"] = 1.0 / (2.0 * a[0] * osr * bandwidth * best[0])
    result["r2"] = 1.0 / (2.0 * a[1] * osr * bandwidth * best[1])
    result["rdac2"] = 1.0 / (2.0 * k[1] * osr * bandwidth * best[1])
    result["rdac1"] = 1.0 / (2.0 * k[0] * osr * bandwidth * best[0])
    return result


@pytest.mark.parametrize("floor", [1e-16, 0.05e-12])
def test_hand_worked_example(floor):
    expected = hand_worked(floor)
    config = allocate.check_config(example(floor), "example")
    result = allocate.allocate(config)
    print(f"\nfloor {floor * 1e12:.3f} pF")
    for key in ("c1", "c2", "r1", "rdac1", "r2", "rdac2"):
        print(f"  {key:6s} script {result[key]:.5g}  hand {expected[key]:.5g}")
        assert result[key] == pytest.approx(expected[key], rel=0.01)
    assert result["c1"] + result["c2"] < 1.01 * (expected["c1"] + expected["c2"])


def test_floor_holds_stage_two():
    result = allocate.allocate(allocate.check_config(example(0.05e-12), "example"))
    assert result["c2"] == pytest.approx(0.05e-12)
    assert result["shares"].sum() == pytest.approx(1.0)


def test_split_prefers_cheaper_stage_in_both_orders():
    first = allocate.split_budget([1.0, 4.0], [1.0, 1.0], 1.0, 1e-9, [1.0, 1.0])
    second = allocate.split_budget([4.0, 1.0], [1.0, 1.0], 1.0, 1e-9, [1.0, 1.0])
    assert first[0][0] == pytest.approx(1.0 / 3.0)
    assert second[0][0] == pytest.approx(2.0 / 3.0)
    assert first[1][::-1] == pytest.approx(second[1])


def test_ratio_sigma_hand_worked():
    # one 10 kohm unit each side at 4 um, kit figures typed in
    config = allocate.check_config(design_raw(), "design")
    weff = 4.0 - 0.001
    head = 345.8312 / (weff + 0.1558)
    body = 10e3 - head
    leff = body * weff / 325.0
    unit = math.hypot(body * 2.060e-2 / math.sqrt(weff * leff), head * 6.300e-2 / math.sqrt(weff + 0.1558))
    expected = math.sqrt(2.0) * unit / 10e3
    assert allocate.ratio_sigma(10e3, 10e3, 1, 4.0, config) == pytest.approx(expected, rel=1e-6)
    assert allocate.unit_length(10e3, 4.0, config) == pytest.approx(leff - 0.247, rel=1e-9)


def test_design_file_runs():
    config = allocate.load(DESIGN)
    result = allocate.allocate(config)
    text = allocate.report(config, result)
    print("\n" + text)
    fs = config["clock"]["fs"]
    assert result["r1"] * result["c1"] * fs == pytest.approx(config["loop"]["tau1"])
    assert result["r2"] * result["c2"] * fs == pytest.approx(config["loop"]["tau2"])
    assert result["c2"] >= config["capacitor"]["floor"] * (1 - 1e-12)
    assert result["ratio_3sigma"] <= config["resistor"]["ratio_budget"]
    assert result["width"] >= config["resistor"]["matched_width"]


def test_missing_coefficient_is_named():
    with pytest.raises(allocate.AllocationError, match=r"missing key loop\.k2"):
        allocate.load(CASES / "allocation_missing_k2.toml")
    for key in ("k1", "k3", "tau1", "dac2_ratio"):
        raw = design_raw()
        del raw["loop"][key]
        with pytest.raises(allocate.AllocationError, match=rf"missing key loop\.{key}"):
            allocate.check_config(raw)


def test_missing_coefficient_fails_the_script():
    run = subprocess.run([sys.executable, str(ROOT / "model" / "allocate.py"),
                          str(CASES / "allocation_missing_k2.toml")],
                         capture_output=True, text=True, timeout=60)
    print(run.stderr)
    assert run.returncode != 0
    assert "loop.k2" in run.stderr


@pytest.mark.parametrize("case, key", [
    ("allocation_string_fs.toml", "clock.fs"),
    ("allocation_negative_floor.toml", "capacitor.floor"),
    ("allocation_nan_tau1.toml", "loop.tau1"),
])
def test_garbled_value_fails(case, key):
    with pytest.raises(allocate.AllocationError, match=key.replace(".", r"\.")):
        allocate.load(CASES / case)


def test_inconsistent_coefficients_fail():
    raw = design_raw()
    raw["loop"]["k3"] = 0.3
    with pytest.raises(allocate.AllocationError, match="do not follow"):
        allocate.check_config(raw)


def test_unknown_file_fails():
    with pytest.raises(OSError):
        allocate.load(CASES / "absent.toml")


def test_stage2_delay_sets_c2():
    raw = design_raw()
    config = allocate.check_config(raw, "design")
    result = allocate.allocate(config)
    fs = config["clock"]["fs"]
    print(f"\nC2 {result['c2'] * 1e12:.3f} pF, Rdac2 delay {result['rdac2_delay'] * fs:.4f} T")
    assert result["rdac2_delay"] * fs == pytest.approx(raw["capacitor"]["stage2_delay"], rel=1e-3)

    # a looser limit lets C2 fall, a tighter one raises it
    raw["capacitor"]["stage2_delay"] *= 4.0
    looser = allocate.allocate(allocate.check_config(raw, "looser"))
    raw["capacitor"]["stage2_delay"] /= 16.0
    tighter = allocate.allocate(allocate.check_config(raw, "tighter"))
    assert looser["c2"] < result["c2"] < tighter["c2"]


def test_matched_width_is_a_drawn_width():
    config = allocate.load(DESIGN)
    result = allocate.allocate(config)
    print(f"\nmatched width {result['width']} um from {config['resistor']['drawn_widths']}")
    assert result["width"] in config["resistor"]["drawn_widths"]
    assert result["width"] == 5.73


def test_matched_width_takes_next_drawn_width_in_both_orders():
    # 2.85 um gives 0.27 % and 1.41 um 0.56 %, so a 2 um minimum and a 0.3 % budget
    # pick 2.85 um whatever the order of the list
    for widths in ([0.35, 0.69, 1.41, 2.85, 5.73], [5.73, 2.85, 1.41, 0.69, 0.35]):
        raw = design_raw()
        raw["resistor"]["matched_width"] = 2.0
        raw["resistor"]["ratio_budget"] = 0.3e-2
        raw["resistor"]["drawn_widths"] = widths
        result = allocate.allocate(allocate.check_config(raw))
        assert result["width"] == 2.85


def test_no_drawn_width_meets_budget_fails():
    raw = design_raw()
    raw["resistor"]["ratio_budget"] = 1e-5
    with pytest.raises(allocate.AllocationError, match="no drawn width"):
        allocate.allocate(allocate.check_config(raw))


@pytest.mark.parametrize("widths", [None, [], "5.73", [5.73, "wide"], [5.73, -1.0],
                                    [5.73, float("nan")]])
def test_garbled_drawn_widths_fail(widths):
    raw = design_raw()
    if widths is None:
        del raw["resistor"]["drawn_widths"]
    else:
        raw["resistor"]["drawn_widths"] = widths
    with pytest.raises(allocate.AllocationError, match=r"resistor\.drawn_widths"):
        allocate.check_config(raw)


def test_stage2_width_must_be_drawn():
    raw = design_raw()
    raw["resistor"]["stage2_width"] = 0.5
    with pytest.raises(allocate.AllocationError, match=r"stage2_width"):
        allocate.check_config(raw)


# MIM unit sides

def test_mim_side_takes_out_the_kit_edge_growth():
    config = allocate.check_config(design_raw())
    # (33.65 + 0.15)^2 x 2 fF = 2.285 pF, so four units make 9.14 pF
    assert allocate.mim_side(9.14e-12, 4, config) == pytest.approx(33.65, abs=0.005)
    assert allocate.mim_side(2.285e-12, 1, config) == pytest.approx(33.65, abs=0.005)
    # two units of half the capacitance are each smaller by a factor of sqrt(2) in area
    assert allocate.mim_side(1.375e-12, 2, config) == pytest.approx(18.39, abs=0.005)


def test_design_units_match_the_drawn_sides():
    result = allocate.allocate(allocate.check_config(design_raw()))
    assert result["c1_units"] == 4 and result["c2_units"] == 2
    assert result["c1_unit_side"] == pytest.approx(33.65, abs=0.01)
    assert result["c2_unit_side"] == pytest.approx(18.39, abs=0.01)


@pytest.mark.parametrize("key", ["mim_density", "mim_edge", "c1_units", "c2_units"])
def test_missing_mim_key_fails(key):
    raw = design_raw()
    del raw["capacitor"][key]
    with pytest.raises(allocate.AllocationError, match=key):
        allocate.check_config(raw)


def test_capacitor_below_one_edge_fails():
    config = allocate.check_config(design_raw())
    with pytest.raises(allocate.AllocationError, match="below one MIM edge"):
        allocate.mim_side(1e-17, 4, config)
