# Loop coefficient and SQNR tests

import math
import tomllib

import numpy as np
import pytest

import loop
from conftest import ROOT


def design_loop():
    with open(ROOT / "model" / "allocation.toml", "rb") as handle:
        return tomllib.load(handle)["loop"]


@pytest.mark.parametrize("delay, expected", [(0.5, (1.0, 2.0, 0.875)), (0.1, (1.0, 1.6, 0.155))])
def test_pulse_invariant_values(delay, expected):
    k = loop.pulse_invariant(delay)
    print(f"\ndelay {delay}: k = {k}")
    for got, want in zip(k, expected):
        assert got == pytest.approx(want, abs=1e-9)


@pytest.mark.parametrize("delay", [0.0, 0.25, 0.7, 0.95])
def test_pulse_invariant_matches_impulse_response(delay):
    # sampled response of (2z - 1)/(z - 1)^2 is 0, 2, 3, 4, ...
    k = np.array(loop.pulse_invariant(delay))
    samples = np.arange(1, 30)
    response = loop.dac_pulse_responses(delay, samples) @ k
    assert response == pytest.approx(samples + 1.0, abs=1e-9)


@pytest.mark.parametrize("delay", [1.0, -0.1, float("nan")])
def test_pulse_invariant_rejects_delay(delay):
    with pytest.raises(ValueError):
        loop.pulse_invariant(delay)


@pytest.mark.parametrize("rho", [1.0, 0.72, 1.34])
def test_simulation_matches_loop_filter(rho):
    # force one DAC pulse and compare the sampled x2 with the continuous-time L(s)
    tau1, tau2, delay = 3.0, 1.5, 0.1
    dac2_ratio, zero_ratio = loop.stage2_ratios(1.6, 0.155, tau1, tau2)
    pulse = np.zeros(40)
    pulse[5] = 1.0
    runs = [loop.simulate(tau1, tau2, dac2_ratio, zero_ratio, delay, rho=rho, amplitude=0.0,
                          clocks=20, settle=20, forced=forced)["sampled"][0]
            for forced in (pulse, np.zeros(40))]
    k2, k3 = loop.loop_coefficients(tau1, tau2, dac2_ratio, zero_ratio, rho=rho)
    basis = loop.dac_pulse_responses(delay, np.arange(0, 15))
    expected = basis @ np.array([1.0, k2, k3]) * loop.VREF / (rho**2 * tau1 * tau2)
    assert -(runs[0] - runs[1])[5:20] == pytest.approx(expected, abs=1e-9)
    assert k2 == pytest.approx(1.6 * rho) and k3 == pytest.approx(0.155 * rho**2)


def test_sqnr_two_tones():
    count = 2**15
    n = np.arange(count)
    signal = 0.4 * np.sin(2 * np.pi * 23 * n / count + 0.3)
    spur = 0.4e-3 * np.sin(2 * np.pi * 61 * n / count + 1.1)
    outside = 0.1 * np.sin(2 * np.pi * 400 * n / count)
    value = float(loop.sqnr_db(signal + spur + outside + 0.05, 23))
    print(f"\ntwo tones: {value:.3f} dB, expected 60.000 dB")
    assert value == pytest.approx(60.0, abs=0.05)


@pytest.mark.parametrize("amplitude, sigma", [(1.0, 1e-3), (0.5, 2e-3)])
def test_sqnr_sine_in_white_noise(amplitude, sigma):
    count = 2**15
    rng = np.random.default_rng(7)
    n = np.arange(count)
    x = amplitude * np.sin(2 * np.pi * 101 * n / count) + rng.normal(0.0, sigma, count)
    bandwidth = loop.FS / 4
    expected = 10 * math.log10(amplitude**2 / 2 / (sigma**2 * 2 * bandwidth / loop.FS))
    value = float(loop.sqnr_db(x, 101, bandwidth=bandwidth))
    print(f"\nA = {amplitude}, sigma = {sigma}: {value:.2f} dB, expected {expected:.2f} dB")
    assert value == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("samples", [np.array([]), np.full(1024, np.nan), np.full(1024, np.inf),
                                     np.ones(10), "abc"])
def test_sqnr_rejects_bad_input(samples):
    with pytest.raises(ValueError):
        loop.sqnr_db(samples, 23)


def test_sqnr_rejects_nan_among_samples():
    x = np.sin(2 * np.pi * 23 * np.arange(2**15) / 2**15)
    x[100] = np.nan
    with pytest.raises(ValueError):
        loop.sqnr_db(x, 23)


def test_worst_case_both_orders():
    assert loop.worst_case([85.0, 81.0], ["a", "b"]) == (81.0, "b")
    assert loop.worst_case([81.0, 85.0], ["b", "a"]) == (81.0, "b")
    with pytest.raises(ValueError):
        loop.worst_case([], [])
    with pytest.raises(ValueError):
        loop.worst_case([80.0, float("nan")], ["a", "b"])


@pytest.fixture(scope="module")
def design_sweep():
    design = design_loop()
    rows = loop.sweep(design["tau1"], design["tau2"], design["dac2_ratio"], design["zero_ratio"])
    print("\n   rho  delay/T  OTAs   SQNR dB   x1 peak/side V   x2 peak diff V")
    for rho, delay, pair, sqnr, peak1, peak2 in rows:
        print(f"  {rho:4.2f}   {delay:6.4f}  {pair:4s}   {sqnr:7.2f}      {peak1 / 2:6.3f}"
              f"          {peak2:6.3f}")
    return rows


# A listed miss (signoff/pending, coefficients): over the extracted RC and the measured delay
# the design reads 81.3 dB at rho 1.40 and 0.182 T with the fast OTAs.
@pytest.mark.xfail(strict=True, reason="listed miss: the worst ideal SQNR over the extracted "
                                       "RC and delay grid is under 82 dB")
def test_sweep_rc_delay_and_ota_speed_keeps_82_db(design_sweep):
    value, where = loop.worst_case([r[3] for r in design_sweep], [r[:3] for r in design_sweep])
    print(f"worst {value:.2f} dB at rho = {where[0]:.2f}, delay = {where[1]:.4f} T, {where[2]} OTAs")
    assert value >= 82.0, f"worst SQNR {value:.2f} dB at {where}"


# A listed miss (signoff/pending, coefficients): at rho 0.72 and 0.108 T the ideal loop takes
# OTA1 to 0.359 V a side. The transistor swing rows hold at every corner and crossing.
@pytest.mark.xfail(strict=True, reason="listed miss: OTA1's ideal swing at rho 0.72 and the "
                                       "longest delay is over 0.35 V a side")
def test_sweep_rc_delay_and_ota_speed_keeps_stage1_swing(design_sweep):
    assert max(r[4] for r in design_sweep) / 2 <= loop.SWING1_LIMIT


# A listed miss (signoff/pending, coefficients): at rho 0.72 and 0.108 T the ideal loop
# takes stage 2 to 0.86 V differential.
@pytest.mark.xfail(strict=True, reason="listed miss: stage 2's ideal swing at rho 0.72 and the "
                                       "longest delay is over 0.75 V differential")
def test_sweep_rc_delay_and_ota_speed_keeps_stage2_swing(design_sweep):
    assert max(r[5] for r in design_sweep) <= loop.SWING2_LIMIT


def test_design_matches_search_constants():
    design = design_loop()
    assert design["tau1"] == loop.TAU1 and design["tau2"] == loop.TAU2


def test_expm_known_values():
    # rotation and decay have closed forms
    angle = 0.7
    rotation = loop.expm(np.array([[[0.0, angle], [-angle, 0.0]]]))[0]
    assert rotation == pytest.approx(np.array([[math.cos(angle), math.sin(angle)],
                                               [-math.sin(angle), math.cos(angle)]]), abs=1e-12)
    decay = loop.expm(np.array([[[-40.0]]]))[0, 0, 0]
    assert decay == pytest.approx(math.exp(-40.0), rel=1e-9)


def test_lagged_loop_without_lag_matches_exact_loop():
    design = design_loop()
    args = (design["tau1"], design["tau2"], design["dac2_ratio"], design["zero_ratio"], 0.1)
    exact = loop.simulate(*args, clocks=4096, signal_bin=loop.coherent_bin(4096))
    lagged = loop.simulate_lagged(*args, clocks=4096, signal_bin=loop.coherent_bin(4096))
    differ = int(np.sum(exact["bits"] != lagged["bits"]))
    print(f"\n{differ} of 4096 bits differ")
    assert differ <= 8
    assert lagged["peak1"][0] == pytest.approx(exact["peak1"][0], rel=0.01)


def test_lag_delays_step_response():
    # one OTA1 lag of crossover fc delays stage 1's ramp by 1/(2 pi fc)
    crossover = 20e6
    lag = 2.0 * np.pi * crossover / loop.FS
    system = loop.lagged_system(np.array([2.0]), np.array([1.0]), np.array([0.3]),
                                np.array([0.1]), np.array([1.0]), np.array([lag]),
                                np.array([1e4]), 0.0, np.array([0.0]))
    state = np.zeros(7)
    state[6] = -1.0
    after = loop.expm(system * 5.0)[0] @ state
    # x1 ramps at 1/tau1, y1 trails it by the lag's time constant
    assert after[2] == pytest.approx(5.0 / 2.0)
    assert after[2] - after[3] == pytest.approx(1.0 / (2.0 * lag), rel=1e-3)


def test_slow_ota_lowers_sqnr_at_low_rc():
    design = design_loop()
    args = (design["tau1"], design["tau2"], design["dac2_ratio"], design["zero_ratio"], 0.072)
    clocks = 2**14
    signal_bin = loop.coherent_bin(clocks)
    runs = [loop.simulate_lagged(*args, rho=0.72, crossover1=c1, crossover2=c2, clocks=clocks,
                                 signal_bin=signal_bin) for c1, c2 in ((np.inf, np.inf), (3e6, 8e6))]
    ideal, slow = (float(loop.sqnr_db(r["bits"], signal_bin)[0]) for r in runs)
    print(f"\nideal {ideal:.1f} dB, slow OTAs {slow:.1f} dB")
    assert slow < ideal - 3.0


@pytest.mark.parametrize("crossover", [0.0, -1e6, float("nan")])
def test_lagged_loop_rejects_crossover(crossover):
    with pytest.raises(ValueError):
        loop.simulate_lagged(1.0, 1.0, 0.3, 0.1, 0.1, crossover1=crossover, clocks=64, settle=0,
                             signal_bin=1)


# DC loop

def design_dc():
    values = design_loop()
    return (values["tau1"], values["tau2"], values["dac2_ratio"], values["zero_ratio"],
            loop.NOMINAL_DELAY)


def test_dc_loop_matches_loop_at_zero_input():
    reference = loop.simulate(*design_dc(), amplitude=0.0, clocks=600, settle=0)["bits"][0]
    bits = loop.simulate_dc(*design_dc(), 0.0, 600)[0]
    assert np.array_equal(bits, (reference > 0).astype(np.int8))


@pytest.mark.parametrize("level, ones", [(0.2, 2560), (-0.2, 1536), (0.0045, 2059.52)])
def test_dc_loop_density(level, ones):
    bits = loop.simulate_dc(*design_dc(), level, 4162)[0]
    count = int(bits[66:].sum())
    print(f"\n{level * 1000:+.1f} mV: {count} ones of 4096, {ones} expected")
    assert abs(count - ones) <= 2


def test_dc_loop_rejects_bad_level():
    with pytest.raises(ValueError):
        loop.simulate_dc(*design_dc(), float("nan"), 100)
