# Loop error and noise model tests

import math
import pathlib

import numpy as np
import pytest

import loop
import model

COUNT_MV = 2.0 * loop.VREF * 1e3 / model.DC_CLOCKS
SIGNAL_BIN = loop.coherent_bin(model.SNDR_CLOCKS)


def with_values(**values):
    parameters = model.ideal_parameters()
    for name in values:
        assert name in parameters, name
    parameters.update(values)
    return parameters


def flat_gains(ota, decibels):
    return {f"ota{ota}_gain_db_{model._suffix(v)}": decibels for v in model.GAIN_OUTPUTS}


def corner_parameters(**values):
    """Test values for a slow-OTA, low-RC loop with every error term switched on."""
    parameters = model.ideal_parameters()
    for volts, gain in zip(model.GAIN_OUTPUTS, (72.0, 71.0, 69.0, 65.0, 58.0, 48.0, 35.0)):
        parameters[f"ota1_gain_db_{model._suffix(volts)}"] = gain
        parameters[f"ota2_gain_db_{model._suffix(volts)}"] = gain - 4.0
    parameters.update(ota1_crossover_mhz=15.6, ota2_crossover_mhz=36.1, ota1_offset_mv=0.8,
                      ota2_offset_mv=-2.0, noise1_white_nv=70.0, noise1_flicker_nv=150.0,
                      noise2_white_nv=300.0, noise2_flicker_nv=800.0,
                      rc1_ns=0.72 * loop.TAU1 * model.PERIOD_NS,
                      rc2_ns=0.72 * loop.TAU2 * model.PERIOD_NS, ratio_error_pct=0.42,
                      **{f"switch_ron_ohm_{model._suffix(volts)}": 7.0 + 7.5 * (volts - 0.4)
                         + 12.5 * (volts - 0.4) ** 2 for volts in model.RON_INPUTS},
                      comparator_delay_ns=3.0, comparator_offset_mv=1.5, retiming_delay_ns=6.74,
                      stage2_delay_ns=0.3, bit_change_mv=0.0055, reference_ohm=100.0,
                      reference_board_nf=100.0, package_ohm=1.0, reference_pin_pf=11.5,
                      vref_charge_pc=0.2, vref_current_ua=13.0)
    parameters.update(values)
    return parameters


def noise_bin_frequencies(count=model.SNDR_CLOCKS, signal_bin=SIGNAL_BIN):
    """Frequencies of the bins that loop.sqnr_db counts as noise."""
    edge = int(np.floor(loop.BANDWIDTH * count / loop.FS))
    bins = np.arange(edge + 1)
    keep = (bins >= 2) & (np.abs(bins - signal_bin) > 1)
    return bins[keep] * loop.FS / count


# ideal loop

def test_ideal_parameters_reproduce_loop_sqnr():
    lagged = loop.simulate_lagged(loop.TAU1, loop.TAU2, model.DAC2_RATIO, model.ZERO_RATIO,
                                  loop.NOMINAL_DELAY, clocks=model.SNDR_CLOCKS,
                                  signal_bin=SIGNAL_BIN)
    expected = float(loop.sqnr_db(lagged["bits"], SIGNAL_BIN)[0])
    figures = model.sndr(model.ideal_parameters(), noise=False)
    print(f"\nmodel {figures['sndr_db']:.2f} dB, loop.simulate_lagged {expected:.2f} dB")
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.5)
    assert figures["ota1_peak_v"] == pytest.approx(float(lagged["peak1"][0]), rel=0.05)
    assert figures["ota2_peak_v"] == pytest.approx(float(lagged["peak2"][0]), rel=0.05)


@pytest.mark.parametrize("rho", [0.72, 1.34])
def test_forced_response_matches_loop_filter(rho):
    # drive both models with the same DAC levels and compare the comparator input
    rng = np.random.default_rng(11)
    forced = np.where(rng.random(300) < 0.5, 1.0, -1.0)
    parameters = with_values(rc1_ns=rho * loop.TAU1 * model.PERIOD_NS,
                             rc2_ns=rho * loop.TAU2 * model.PERIOD_NS)
    omega = 2.0 * math.pi * 3 / 200
    run = model.simulate(model.LoopSetup(parameters), (0.4, omega), 200, settle=100,
                         noise=False, forced=forced)
    reference = loop.simulate(loop.TAU1, loop.TAU2, model.DAC2_RATIO, model.ZERO_RATIO,
                              loop.NOMINAL_DELAY, rho=rho, clocks=200, settle=100,
                              signal_bin=3, forced=forced)["sampled"][0]

    # OTA2's lag starts empty, so the first edge is skipped. Random levels let the
    # ideal integrators wander far, so the difference is taken against the swing.
    worst = np.max(np.abs(run["sampled"][1:] - reference[1:])) / np.max(np.abs(reference))
    print(f"\nrho {rho}: largest difference {worst:.2e} of the swing")
    assert worst < 1e-6


@pytest.mark.parametrize("rho, spread, pair", [(0.72, 0.85, "fast"), (0.72, 1.15, "slow"),
                                               (1.34, 1.15, "fast"), (1.34, 0.85, "slow")])
def test_rc_and_delay_sweep_follows_lagged_loop(rho, spread, pair):
    # take the corners of model/loop.py's grid (RC product, delay, OTA speeds)
    clocks = 2**14
    signal_bin = loop.coherent_bin(clocks)
    delay = loop.NOMINAL_DELAY * rho * spread
    crossover1, crossover2 = loop.OTA_CROSSOVERS[pair]
    lagged = loop.simulate_lagged(loop.TAU1, loop.TAU2, model.DAC2_RATIO, model.ZERO_RATIO,
                                  delay, rho=rho, crossover1=crossover1, crossover2=crossover2,
                                  clocks=clocks, signal_bin=signal_bin)
    expected = float(loop.sqnr_db(lagged["bits"], signal_bin)[0])
    parameters = with_values(rc1_ns=rho * loop.TAU1 * model.PERIOD_NS,
                             rc2_ns=rho * loop.TAU2 * model.PERIOD_NS,
                             retiming_delay_ns=delay * model.PERIOD_NS,
                             ota1_crossover_mhz=crossover1 / 1e6,
                             ota2_crossover_mhz=crossover2 / 1e6)
    figures = model.sndr(parameters, noise=False, clocks=clocks)
    print(f"\nrho {rho}, delay {delay:.4f} T, {pair} OTAs: model {figures['sndr_db']:.2f} dB, "
          f"lagged loop {expected:.2f} dB")
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.5)
    assert figures["ota2_peak_v"] == pytest.approx(float(lagged["peak2"][0]), rel=0.05)


def test_stage2_line_delay_acts_as_ota1_lag():
    # With ideal gains OTA1's output feeds only stage 2, so a line delay d must act
    # as OTA1's lag at a crossover of 1 / (2 pi d), which loop.simulate_lagged covers.
    delay_ns = 3.0
    rng = np.random.default_rng(3)
    forced = np.where(rng.random(400) < 0.5, 1.0, -1.0)
    omega = 2.0 * math.pi * 3 / 300
    line = model.simulate(model.LoopSetup(with_values(stage2_delay_ns=delay_ns)), (0.4, omega),
                          300, settle=100, noise=False, forced=forced)["sampled"]
    crossover_mhz = 1e3 / (2.0 * math.pi * delay_ns)
    lag = model.simulate(model.LoopSetup(with_values(ota1_crossover_mhz=crossover_mhz)),
                         (0.4, omega), 300, settle=100, noise=False, forced=forced)["sampled"]
    none = model.simulate(model.LoopSetup(model.ideal_parameters()), (0.4, omega), 300,
                          settle=100, noise=False, forced=forced)["sampled"]
    difference = np.max(np.abs(line - lag))
    effect = np.max(np.abs(line - none))
    print(f"\nline delay {delay_ns} ns against OTA1 at {crossover_mhz:.1f} MHz: {difference:.2e} V, "
          f"the delay itself moves the comparator input by {effect:.2e} V")
    assert difference < 1e-4 * effect
    assert effect > 1e-3


def test_step_halving_moves_loop_response_little():
    # force the loop's own bits, so the states stay in their working range
    parameters = corner_parameters()
    omega = 2.0 * math.pi * SIGNAL_BIN / model.SNDR_CLOCKS
    own = model.simulate(model.LoopSetup(parameters), (0.4, omega), 2000, settle=0, noise=False)
    forced = 2.0 * own["bits"] - 1.0
    sampled = {}
    for substeps in (model.SUBSTEPS, 2 * model.SUBSTEPS, 8 * model.SUBSTEPS):
        setup = model.LoopSetup(parameters, substeps=substeps)
        sampled[substeps] = model.simulate(setup, (0.4, omega), 2000, settle=0, noise=False,
                                           forced=forced)["sampled"]
    reference = sampled[8 * model.SUBSTEPS]
    coarse = np.max(np.abs(sampled[model.SUBSTEPS] - reference))
    fine = np.max(np.abs(sampled[2 * model.SUBSTEPS] - reference))
    print(f"\nlargest comparator-input error: {coarse:.2e} V at {model.SUBSTEPS} substeps, "
          f"{fine:.2e} V at {2 * model.SUBSTEPS}, swing {np.std(reference):.3f} V rms")
    assert coarse < 5e-4
    assert fine < coarse / 2.5


def test_step_halving_moves_sndr_under_0p2_db():
    # Noise well above the quantisation floor keeps the loop's chaotic
    # record-to-record spread (about 0.5 dB without noise) out of the comparison.
    # At 300 nV/rtHz the spread was still 0.3 to 0.4 dB once the reference moved.
    parameters = corner_parameters(noise1_white_nv=600.0)
    coarse = model.sndr(parameters, substeps=model.SUBSTEPS)
    fine = model.sndr(parameters, substeps=2 * model.SUBSTEPS)
    print(f"\n{model.SUBSTEPS} substeps {coarse['sndr_db']:.3f} dB, "
          f"{2 * model.SUBSTEPS} substeps {fine['sndr_db']:.3f} dB")
    assert abs(fine["sndr_db"] - coarse["sndr_db"]) < 0.2
    assert abs(fine["hd3_dbc"] - coarse["hd3_dbc"]) < 3.0


# DC errors

@pytest.mark.parametrize("gain_db", [60.0, 20.0])
def test_flat_gain_moves_dc_error_as_leaky_integrator(gain_db):
    # Stage 1 leaks (1 + Rdac1/Rin) x1 / A = 2 x1 / A, and stage 2's balance holds
    # x1 at R2/Rdac2 times the DAC mean, so the DAC mean is vin / (1 + 2 (R2/Rdac2) / A).
    gain = 10.0 ** (gain_db / 20.0)
    vin = model.DC_INPUT
    expected = (vin / (1.0 + 2.0 * model.DAC2_RATIO / gain) - vin) * 1e3
    value = model.dc_error_mv(with_values(**flat_gains(1, gain_db)), noise=False)
    print(f"\nOTA1 at {gain_db} dB: {value:.4f} mV, expected {expected:.4f} mV")
    assert value == pytest.approx(expected, abs=2.0 * COUNT_MV)


def test_ota2_offset_leaks_through_stage1_gain():
    # Stage 2 balances at x1 = (R2/Rdac2) v + offset2, so with OTA1 at 20 dB the
    # DAC mean is (vin - 2 offset2 / A) / (1 + 2 (R2/Rdac2) / A).
    gain = 10.0
    offset2 = 0.05
    vin = model.DC_INPUT
    expected = ((vin - 2.0 * offset2 / gain) / (1.0 + 2.0 * model.DAC2_RATIO / gain) - vin) * 1e3
    value = model.dc_error_mv(with_values(ota2_offset_mv=offset2 * 1e3, **flat_gains(1, 20.0)),
                              noise=False)
    print(f"\nOTA2 offset {offset2 * 1e3} mV, OTA1 at 20 dB: {value:.4f} mV, "
          f"expected {expected:.4f} mV")
    assert value == pytest.approx(expected, abs=2.0 * COUNT_MV)


@pytest.mark.parametrize("offset_mv", [3.0, -1.5])
def test_ota1_offset_moves_dc_error_by_itself(offset_mv):
    value = model.dc_error_mv(with_values(ota1_offset_mv=offset_mv), noise=False)
    print(f"\noffset {offset_mv} mV: DC error {value:.4f} mV, one count {COUNT_MV:.4f} mV")
    assert value == pytest.approx(offset_mv, abs=COUNT_MV)


def test_ratio_error_scales_input():
    value = model.dc_error_mv(with_values(ratio_error_pct=1.0), noise=False)
    expected = (model.DC_INPUT / 1.01 - model.DC_INPUT) * 1e3
    print(f"\nratio error 1 %: {value:.4f} mV, expected {expected:.4f} mV")
    assert value == pytest.approx(expected, abs=2.0 * COUNT_MV)


def test_bit_change_charge_acts_as_extra_feedback():
    # every change adds bit_change_mv x T of DAC charge, so the DAC mean falls by
    # that much times the rate of changes
    charge_mv = 0.5
    parameters = with_values(bit_change_mv=charge_mv)
    setup = model.LoopSetup(parameters)
    run = model.simulate(setup, model.DC_INPUT, model.DC_CLOCKS, noise=False)
    rate = float(np.mean(np.diff(run["bits"]) != 0))
    value = (2.0 * np.mean(run["bits"]) - 1.0) * loop.VREF * 1e3 - model.DC_INPUT * 1e3
    print(f"\n{charge_mv} mV a change, {rate:.3f} changes a clock: {value:.4f} mV")
    assert value == pytest.approx(-charge_mv * rate, abs=2.0 * COUNT_MV)


def test_bit_change_charge_gives_hd2_of_change_rate():
    # The change rate carries a second harmonic at -6 dBFS. Referred to the input,
    # the charge is -bit_change_mv at each change, so HD2 follows the changes' own spectrum.
    charge = -0.47e-3
    setup = model.LoopSetup(with_values(bit_change_mv=charge * 1e3))
    omega = 2.0 * math.pi * SIGNAL_BIN / model.SNDR_CLOCKS
    bits = model.simulate(setup, (loop.AMPLITUDE, omega), model.SNDR_CLOCKS, noise=False)["bits"]
    measured = model.harmonic_dbc(2.0 * bits - 1.0, SIGNAL_BIN, 2)

    # compare the changes' second harmonic with the tone, Hann window, three bins each
    changes = np.diff(np.concatenate([[bits[0]], bits])) != 0
    n = np.arange(model.SNDR_CLOCKS)
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * n / model.SNDR_CLOCKS)
    error = np.abs(np.fft.rfft(charge * changes * window)) ** 2
    tone = np.abs(np.fft.rfft(loop.AMPLITUDE * np.sin(omega * n) * window)) ** 2
    harmonic = 2 * SIGNAL_BIN
    expected = 10.0 * math.log10(error[harmonic - 1: harmonic + 2].sum()
                                 / tone[SIGNAL_BIN - 1: SIGNAL_BIN + 2].sum())
    print(f"\n{charge * 1e3} mV a change: HD2 {measured:.2f} dBc, from the change rate "
          f"{expected:.2f} dBc")
    assert measured == pytest.approx(expected, abs=0.5)
    assert measured > -80.0


def test_test_mode_counts_offset():
    # 1 mV moves a 4096-clock count by 2.56
    bits = model.test_mode_bits(model.ideal_parameters(), 4.5, 64 + 4096)
    count = int(bits[64:].sum())
    expected = 2048 + 4.5e-3 / (2 * loop.VREF) * 4096
    print(f"\ntest mode at +4.5 mV: {count} ones, expected {expected:.1f}")
    assert set(np.unique(bits)) <= {0, 1}
    assert bits.size == 64 + 4096
    assert abs(count - expected) <= 3
    negative = int(model.test_mode_bits(model.ideal_parameters(), -4.5, 64 + 4096)[64:].sum())
    assert abs(negative - (4096 - expected)) <= 3


# noise

def sine_plus(sequence):
    n = np.arange(model.SNDR_CLOCKS)
    return loop.AMPLITUDE * np.sin(2 * np.pi * SIGNAL_BIN * n / model.SNDR_CLOCKS) + sequence


def test_white_noise_gives_band_integral_snr():
    density_nv = 2000.0
    noisy = model.sndr(with_values(noise1_white_nv=density_nv))

    # integrate the density over the counted bins
    signal_power = loop.AMPLITUDE**2 / 2.0
    frequencies = noise_bin_frequencies()
    thermal = (density_nv * 1e-9) ** 2 * frequencies.size * loop.FS / model.SNDR_CLOCKS
    expected = 10.0 * math.log10(signal_power / thermal)

    # measure the drawn sequence itself, free of its own spread
    rng = np.random.default_rng(model.SNDR_NOISE_SEED)
    drawn = model.noise_sequence(density_nv, 0.0, model.SETTLE + model.SNDR_CLOCKS, rng)
    realised = float(loop.sqnr_db(sine_plus(drawn[model.SETTLE:]), SIGNAL_BIN))
    print(f"\n{density_nv} nV/rtHz: {noisy['sndr_db']:.2f} dB, band integral {expected:.2f} dB, "
          f"drawn sequence {realised:.2f} dB")
    assert noisy["sndr_db"] == pytest.approx(expected, abs=0.75)
    assert noisy["sndr_db"] == pytest.approx(realised, abs=0.1)


def test_stage2_noise_is_shaped_by_stage1():
    # referred to the input, stage 2's noise rises as 2 pi f rc1
    density_nv = 20000.0
    noisy = model.sndr(with_values(noise2_white_nv=density_nv))
    frequencies = noise_bin_frequencies()
    rc1 = loop.TAU1 / loop.FS
    thermal = ((density_nv * 1e-9) ** 2 * np.sum((2.0 * math.pi * frequencies * rc1) ** 2)
               * loop.FS / model.SNDR_CLOCKS)
    expected = 10.0 * math.log10(loop.AMPLITUDE**2 / 2.0 / thermal)

    # difference the drawn sequence once a clock and scale it by tau1
    rng = np.random.default_rng(model.SNDR_NOISE_SEED)
    total = model.SETTLE + model.SNDR_CLOCKS
    model.noise_sequence(0.0, 0.0, total, rng)
    drawn = model.noise_sequence(density_nv, 0.0, total, rng)
    referred = loop.TAU1 * np.diff(drawn)[model.SETTLE - 1:]
    realised = float(loop.sqnr_db(sine_plus(referred), SIGNAL_BIN))
    print(f"\nstage 2 at {density_nv} nV/rtHz: {noisy['sndr_db']:.2f} dB, "
          f"band integral {expected:.2f} dB, drawn sequence {realised:.2f} dB")
    assert noisy["sndr_db"] == pytest.approx(expected, abs=1.5)
    assert noisy["sndr_db"] == pytest.approx(realised, abs=0.1)


def test_noise_sequence_densities():
    count = 2**18
    rng = np.random.default_rng(5)
    white = model.noise_sequence(100.0, 0.0, count, rng)
    white_density = np.std(white) / math.sqrt(loop.FS / 2.0) * 1e9
    flicker = model.noise_sequence(0.0, 100.0, count, rng)
    power = 2.0 * np.abs(np.fft.rfft(flicker)) ** 2 / (loop.FS * count)
    frequency = np.fft.rfftfreq(count, 1.0 / loop.FS)
    band = (frequency >= 200.0) & (frequency < 20e3)
    measured = np.sum(power[band]) * loop.FS / count
    expected = (100e-9) ** 2 * 1e3 * math.log(frequency[band][-1] / frequency[band][0])
    print(f"\nwhite {white_density:.2f} nV/rtHz, 1/f power 200 Hz to 20 kHz "
          f"{measured / expected:.3f} of expected")
    assert white_density == pytest.approx(100.0, rel=0.02)
    assert measured / expected == pytest.approx(1.0, rel=0.25)


def test_noise_is_seeded():
    parameters = corner_parameters()
    first = model.test_mode_bits(parameters, 1.0, 2000, seed=7)
    again = model.test_mode_bits(parameters, 1.0, 2000, seed=7)
    other = model.test_mode_bits(parameters, 1.0, 2000, seed=8)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# loop elements

def test_gain_table_integral():
    # 1/A rises from 60 dB to 40 dB over the first 0.2 V, then stays
    gains = [60.0, 40.0, 40.0, 40.0, 40.0, 40.0, 40.0]
    grid, error, _ = model.gain_error_table(gains)
    first = (10.0 ** (-2.0) - 10.0 ** (-3.0)) / (5.0 * math.log(10.0))
    at_half = first + 0.3 * 10.0 ** (-2.0)
    index = int(round(0.5 / model.ERROR_TABLE_STEP))
    print(f"\ne(0.2) {error[200]:.6e} expected {first:.6e}, e(0.5) {error[index]:.6e}")
    assert error[200] == pytest.approx(first, rel=1e-4)
    assert error[index] == pytest.approx(at_half, rel=1e-4)
    function = model._error_function(gains)
    assert function(-0.5) == pytest.approx(-at_half, rel=1e-4)
    assert function(0.5) == pytest.approx(at_half, rel=1e-4)


def test_switch_ron_gives_hd3():
    # Ron = 60 + 500 h + 2500 h^2 ohm at 0.4 V + h, so 60 ohm at 0.2 and 0.4 V and 260 ohm
    # at 0.6 V: u g(u) = u + k3 u^3 with k3 = b^2/(4 R^2) - c/(4 R)
    slope, curvature = 500.0, 2500.0
    ron = tuple(60.0 + slope * (volts - 0.4) + curvature * (volts - 0.4) ** 2
                for volts in model.RON_INPUTS)
    path = model.INPUT_PATH_OHM
    k3 = slope**2 / (4.0 * path**2) - curvature / (4.0 * path)
    expected = 20.0 * math.log10(abs(k3) * loop.AMPLITUDE**2 / 4.0)
    parameters = with_values(**{f"switch_ron_ohm_{model._suffix(volts)}": value
                                for volts, value in zip(model.RON_INPUTS, ron)})
    figures = model.sndr(parameters, noise=False)
    print(f"\nHD3 {figures['hd3_dbc']:.2f} dBc, expected {expected:.2f} dBc")
    assert figures["hd3_dbc"] == pytest.approx(expected, abs=0.5)
    assert float(model.switch_gain(0.0, ron)) == pytest.approx(1.0)


def test_cubic_spline_is_exact_for_a_cubic_and_meets_its_points():
    points = np.array(model.RON_INPUTS)
    cubic = 3.0 - 2.0 * points + 5.0 * points**2 + 7.0 * points**3
    spline = model.cubic_spline(points, cubic)
    between = np.linspace(0.0, 0.8, 81)
    assert spline(between) == pytest.approx(3.0 - 2.0 * between + 5.0 * between**2
                                            + 7.0 * between**3, abs=1e-9)
    steep = np.array([1.7, 1.8, 2.1, 2.8, 3.5, 5.0, 11.0, 40.0, 256.0])
    assert model.cubic_spline(points, steep)(points) == pytest.approx(steep)


@pytest.mark.parametrize("points", [(0.0, 0.1, 0.2), (0.0, 0.2, 0.1, 0.3)])
def test_cubic_spline_needs_four_increasing_points(points):
    with pytest.raises(model.ModelError, match="four or more increasing"):
        model.cubic_spline(points, np.zeros(len(points)))


def test_switch_gain_reaches_full_scale_and_is_even():
    # 0.8 V differential puts one pin at 0.8 V and the other at 0 V, the table's ends
    ron = (4.0, 3.2, 3.0, 3.2, 3.5, 5.0, 8.0, 16.0, 39.0)
    gain = model.switch_gain(np.array([-0.8, 0.8]), ron)
    path = model.INPUT_PATH_OHM
    expected = 0.5 * (path / (path + 39.0 - 3.5) + path / (path + 4.0 - 3.5))
    assert gain == pytest.approx([expected, expected], rel=1e-12)


def test_switch_gain_needs_every_table_point():
    with pytest.raises(model.ModelError, match="9 points"):
        model.switch_gain(0.1, (3.0, 3.5, 8.0))


def test_harmonic_dbc_reads_known_level():
    n = np.arange(model.SNDR_CLOCKS)
    tone = np.sin(2 * np.pi * SIGNAL_BIN * n / model.SNDR_CLOCKS)
    second = 10 ** (-70 / 20) * np.sin(2 * np.pi * 2 * SIGNAL_BIN * n / model.SNDR_CLOCKS + 0.4)
    assert model.harmonic_dbc(tone + second, SIGNAL_BIN, 2) == pytest.approx(-70.0, abs=0.01)
    assert model.harmonic_dbc(tone + second, SIGNAL_BIN, 3) < -200.0


def test_comparator_slower_than_retiming_adds_a_clock():
    # faster than the retiming delay it changes nothing, slower it costs a clock
    ideal = model.ideal_parameters()
    retiming = ideal["retiming_delay_ns"]
    reference = model.sndr(ideal, noise=False, clocks=2**14)
    fast = model.sndr(with_values(comparator_delay_ns=retiming - 0.75), noise=False, clocks=2**14)
    slow = model.sndr(with_values(comparator_delay_ns=retiming + 0.75), noise=False, clocks=2**14)
    print(f"\nSNDR {reference['sndr_db']:.1f} dB, comparator 0.75 ns before the retiming "
          f"{fast['sndr_db']:.1f} dB, 0.75 ns after it {slow['sndr_db']:.1f} dB")
    assert fast == reference
    assert slow["sndr_db"] < reference["sndr_db"] - 20.0


def test_density_difference_is_a_magnitude_in_both_orders():
    assert model.density_difference_mv(1.5, -2.0) == pytest.approx(3.5)
    assert model.density_difference_mv(-2.0, 1.5) == pytest.approx(3.5)
    assert model.density_difference_signed_mv(1.5, -2.0) == pytest.approx(3.5)
    assert model.density_difference_signed_mv(-2.0, 1.5) == pytest.approx(-3.5)
    with pytest.raises(model.ModelError):
        model.density_difference_mv(float("nan"), 1.0)
    with pytest.raises(model.ModelError):
        model.density_difference_signed_mv(1.0, float("inf"))


# VREF reference

def test_reference_static_current_lowers_the_pin():
    # a load drawing current at VREF sets the pin at VREF / (1 + G (Rs + Rp))
    parameters = with_values(reference_ohm=100.0, package_ohm=1.0, vref_current_ua=100.0)
    reference = model.Reference(model.check_parameters(parameters))
    conductance = 100e-6 / loop.VREF
    expected = loop.VREF / (1.0 + conductance * 101.0)
    print(f"\npin {reference.steady[1]:.6f} V, expected {expected:.6f} V")
    assert reference.steady[1] == pytest.approx(expected, rel=1e-9)
    assert reference.steady[0] == pytest.approx(expected + 100e-6 * expected / loop.VREF, rel=1e-9)


def test_reference_charge_settles_over_board_and_pin():
    # 0.2 pC taken from the pin spreads over the pin and board capacitors within the
    # package's time constant, then recovers through the source
    parameters = with_values(reference_ohm=100.0, reference_board_nf=1.0, package_ohm=1.0,
                             reference_pin_pf=11.5, vref_charge_pc=0.2)
    reference = model.Reference(model.check_parameters(parameters))
    transition, _ = reference.step(2e-9)
    pin = transition @ np.array([0.0, -reference.drop])
    shared = -0.2e-12 / (1e-9 + 11.5e-12) * math.exp(-2e-9 / (100.0 * 1.0115e-9))
    print(f"\nafter 2 ns: board {pin[0] * 1e6:.2f} uV, pin {pin[1] * 1e6:.2f} uV, "
          f"expected {shared * 1e6:.2f} uV")
    assert reference.drop == pytest.approx(0.2e-12 / 11.5e-12)
    assert pin[1] == pytest.approx(shared, rel=0.01)
    assert pin[0] == pytest.approx(shared, rel=0.01)
    later, average = reference.step(1e-6)
    assert abs((later @ pin)[1]) < abs(shared) * 1e-4
    assert average[0] + average[1] == pytest.approx(
        (1.0 - math.exp(-1e-6 / 101.15e-9)) / (1e-6 / 101.15e-9), rel=0.02)


def test_static_reference_current_scales_the_feedback():
    # the DAC's level falls with the pin, so the density rises by VREF over the pin
    parameters = with_values(reference_ohm=100.0, package_ohm=1.0, vref_current_ua=100.0)
    value = model.dc_error_mv(parameters, noise=False)
    pin = loop.VREF / (1.0 + 100e-6 / loop.VREF * 101.0)
    expected = model.DC_INPUT * (loop.VREF / pin - 1.0) * 1e3
    print(f"\n100 uA through 101 ohm: {value:.4f} mV, expected {expected:.4f} mV")
    assert value == pytest.approx(expected, abs=2.0 * COUNT_MV)


def test_bit_change_charge_lowers_the_reference_by_its_mean_current():
    # each change draws the charge, so the pin sits lower by charge x rate x fs x (Rs + Rp)
    charge_pc = 20.0
    parameters = with_values(reference_ohm=100.0, reference_board_nf=10.0, package_ohm=1.0,
                             vref_charge_pc=charge_pc)
    setup = model.LoopSetup(parameters)
    run = model.simulate(setup, model.DC_INPUT, model.DC_CLOCKS, noise=False)
    rate = float(np.mean(np.diff(run["bits"]) != 0))
    pin = loop.VREF - charge_pc * 1e-12 * rate * loop.FS * 101.0
    expected = model.DC_INPUT * (loop.VREF / pin - 1.0) * 1e3
    value = (2.0 * np.mean(run["bits"]) - 1.0) * loop.VREF * 1e3 - model.DC_INPUT * 1e3
    print(f"\n{charge_pc} pC a change, {rate:.3f} changes a clock: {value:.4f} mV, "
          f"expected {expected:.4f} mV")
    assert value == pytest.approx(expected, rel=0.05)


def test_larger_reference_resistance_raises_hd3():
    # The change rate follows the signal's square, so a reference with resistance
    # modulates the DAC's level at twice the tone and gives HD3.
    figures = {}
    for ohms in (10.0, 1000.0):
        parameters = with_values(reference_ohm=ohms, reference_board_nf=1.0, package_ohm=1.0,
                                 reference_pin_pf=11.5, vref_charge_pc=0.2, vref_current_ua=13.0)
        figures[ohms] = model.sndr(parameters, noise=False, clocks=2**14)
        print(f"\n{ohms:.0f} ohm: SNDR {figures[ohms]['sndr_db']:.2f} dB, "
              f"HD3 {figures[ohms]['hd3_dbc']:.2f} dBc")
    assert figures[1000.0]["hd3_dbc"] > figures[10.0]["hd3_dbc"] + 10.0
    assert figures[1000.0]["sndr_db"] < figures[10.0]["sndr_db"]


@pytest.mark.parametrize("name, value, message", [
    ("reference_ohm", 0.0, "must be positive"), ("reference_board_nf", -100.0, "must be positive"),
    ("package_ohm", 0.0, "must be positive"), ("reference_pin_pf", 0.0, "must be positive"),
    ("vref_charge_pc", -0.2, "must not be negative"), ("vref_current_ua", -13.0, "must not be negative"),
    ("reference_ohm", "100 ohm", "not a number"), ("reference_pin_pf", "nan", "not finite")])
def test_bad_reference_parameter_is_named(name, value, message):
    with pytest.raises(model.ModelError, match=f"{name}.*{message}|{message}.*{name}"):
        model.check_parameters(corner_parameters(**{name: value}))


@pytest.mark.parametrize("name", ["reference_ohm", "reference_board_nf", "package_ohm",
                                  "reference_pin_pf", "vref_charge_pc", "vref_current_ua"])
def test_missing_reference_parameter_is_named(tmp_path, name):
    path = write_parameters(tmp_path / "parameters.txt", corner_parameters(), skip=(name,))
    with pytest.raises(model.ModelError, match=f"{name} is missing"):
        model.check_parameters(model.read_parameters(path))


# supply ripple

@pytest.mark.parametrize("ripple_mv, sensitivity", [(100.0, 1.0), (200.0, 1.0), (100.0, -1.0)])
def test_supply_ripple_sideband_is_half_the_modulation(ripple_mv, sensitivity):
    # the feedback's level moves by s v(t), so the output carries sidebands of s v / 2
    figures = model.supply_sideband(model.ideal_parameters(), ripple_mv, sensitivity,
                                    ripple_hz=2e3, clocks=2**15)
    expected = 20.0 * math.log10(abs(sensitivity) / 100.0 * ripple_mv * 1e-3 / 2.0)
    print(f"\n{ripple_mv} mV at {sensitivity} %/V: sideband {figures['supply_sideband_dbc']:.2f} dBc, "
          f"expected {expected:.2f} dBc, floor {figures['supply_floor_dbc']:.2f} dBc")
    assert figures["supply_expected_dbc"] == pytest.approx(expected)
    assert figures["supply_sideband_dbc"] == pytest.approx(expected, abs=1.0)
    assert figures["supply_floor_dbc"] < expected - 15.0


@pytest.mark.parametrize("ripple_mv, sensitivity", [(float("nan"), 1.0), (10.0, "0.3"),
                                                    (10.0, float("inf")), (None, 0.3)])
def test_supply_ripple_with_a_bad_value_fails(ripple_mv, sensitivity):
    with pytest.raises(model.ModelError, match="not a finite number"):
        model.supply_sideband(model.ideal_parameters(), ripple_mv, sensitivity, clocks=2**15)


def test_sidebands_outside_the_band_fail():
    levels = np.ones(2**14)
    with pytest.raises(model.ModelError, match="not resolved"):
        model.sideband_dbc(levels, 11, 1)
    with pytest.raises(model.ModelError, match="not resolved"):
        model.sideband_dbc(levels, 11, 60)


def test_main_supply_ripple_fails_on_a_missing_parameter(tmp_path, capsys):
    path = write_parameters(tmp_path / "parameters.txt", corner_parameters(), skip=("reference_ohm",))
    assert model.main([str(path), "--supply-ripple", "10", "0.3"]) != 0
    assert "reference_ohm" in capsys.readouterr().err


# SNDR over the noise seeds

def test_sndr_seeds_are_eight_and_distinct():
    seeds = list(model.SNDR_NOISE_SEEDS.values())
    others = {model.DC_NOISE_SEED, model.TEST_MODE_NOISE_SEED, model.WINDOW_NOISE_SEED}
    assert len(seeds) == 8
    assert len(set(seeds)) == 8
    assert not others & set(seeds)
    assert model.SNDR_NOISE_SEED in seeds


@pytest.mark.parametrize("by_seed", [{"seed1": 81.4, "seed2": 80.2, "seed3": 80.9},
                                     {"seed3": 80.9, "seed2": 80.2, "seed1": 81.4},
                                     {"seed2": 80.2, "seed1": 81.4, "seed3": 80.9}])
def test_lowest_sndr_whatever_the_order(by_seed):
    assert model.lowest_sndr(by_seed) == ("seed2", 80.2)


def test_lowest_sndr_of_two_in_both_orders():
    assert model.lowest_sndr({"a": 79.0, "b": 82.0}) == ("a", 79.0)
    assert model.lowest_sndr({"b": 82.0, "a": 79.0}) == ("a", 79.0)


@pytest.mark.parametrize("by_seed", [{}, {"seed1": 80.0, "seed2": float("nan")},
                                     {"seed1": float("-inf"), "seed2": 80.0}])
def test_lowest_sndr_fails_without_finite_runs(by_seed):
    with pytest.raises(model.ModelError):
        model.lowest_sndr(by_seed)


def fake_sndr(table):
    """Stand-in for model.sndr that returns fixed figures by seed and records the calls."""
    calls = []

    def sndr(parameters, clocks=model.SNDR_CLOCKS, seed=None, substeps=model.SUBSTEPS, **rest):
        model.check_parameters(parameters)
        calls.append(seed)
        value = table[seed]
        return {"sndr_db": value, "hd2_dbc": -120.0 + value / 10.0, "hd3_dbc": -100.0 - value / 10.0,
                "ota1_peak_v": value / 100.0, "ota2_peak_v": 2.0 - value / 100.0}

    return sndr, calls


@pytest.mark.parametrize("order", [1, -1])
def test_sndr_over_seeds_reports_the_lowest_and_mean(monkeypatch, order):
    seeds = dict(list({"first": 11, "second": 12, "third": 13, "fourth": 14}.items())[::order])
    table = {11: 81.0, 12: 80.2, 13: 82.6, 14: 81.4}
    sndr, calls = fake_sndr(table)
    monkeypatch.setattr(model, "sndr", sndr)
    result = model.sndr_over_seeds(model.ideal_parameters(), seeds=seeds)
    assert calls == list(seeds.values())
    assert result["lowest_seed"] == "second"
    assert result["sndr_db"] == 80.2
    assert result["sndr_mean_db"] == pytest.approx((81.0 + 80.2 + 82.6 + 81.4) / 4.0)
    assert {name: run["sndr_db"] for name, run in result["by_seed"].items()} == {
        "first": 81.0, "second": 80.2, "third": 82.6, "fourth": 81.4}

    # the other figures are the worst over the seeds
    assert result["hd2_dbc"] == pytest.approx(-120.0 + 8.26)
    assert result["hd3_dbc"] == pytest.approx(-100.0 - 8.02)
    assert result["ota1_peak_v"] == pytest.approx(0.826)
    assert result["ota2_peak_v"] == pytest.approx(2.0 - 0.802)


def test_sndr_over_seeds_uses_the_named_seeds(monkeypatch):
    table = {seed: 80.0 + index / 10.0 for index, seed in enumerate(model.SNDR_NOISE_SEEDS.values())}
    sndr, calls = fake_sndr(table)
    monkeypatch.setattr(model, "sndr", sndr)
    result = model.sndr_over_seeds(model.ideal_parameters())
    assert calls == list(model.SNDR_NOISE_SEEDS.values())
    assert result["lowest_seed"] == "seed1"
    assert result["sndr_db"] == 80.0


def test_sndr_seeds_give_different_records():
    parameters = corner_parameters()
    first = model.sndr(parameters, clocks=2**14, seed=model.SNDR_NOISE_SEEDS["seed1"])
    second = model.sndr(parameters, clocks=2**14, seed=model.SNDR_NOISE_SEEDS["seed2"])
    print(f"\nseed1 {first['sndr_db']:.2f} dB, seed2 {second['sndr_db']:.2f} dB on 2^14 clocks")
    assert first["sndr_db"] != second["sndr_db"]


# DC window

@pytest.mark.parametrize("ones, expected_mv", [(320, 0.0), (321, 3.125), (319, -3.125),
                                               (192, -400.0), (0, -1000.0), (512, 600.0)])
def test_window_error_of_constructed_bits(ones, expected_mv):
    bits = np.zeros(model.WINDOW_CLOCKS, dtype=np.int8)
    bits[np.random.default_rng(ones).permutation(model.WINDOW_CLOCKS)[:ones]] = 1
    assert model.window_error_mv(bits) == (ones, pytest.approx(expected_mv, abs=1e-9))


def test_window_error_at_minus_0p2_v():
    bits = np.zeros(model.WINDOW_CLOCKS, dtype=np.int8)
    bits[:192] = 1
    assert model.window_error_mv(bits, vin=-0.2) == (192, pytest.approx(0.0, abs=1e-9))


@pytest.mark.parametrize("count", [511, 513, 576, 0])
def test_window_of_the_wrong_length_fails(count):
    with pytest.raises(model.ModelError, match="512"):
        model.window_error_mv(np.ones(count, dtype=np.int8))


@pytest.mark.parametrize("value", [2, -1])
def test_window_of_other_values_fails(value):
    bits = np.zeros(model.WINDOW_CLOCKS, dtype=np.int8)
    bits[7] = value
    with pytest.raises(model.ModelError, match="bits other than 0 and 1"):
        model.window_error_mv(bits)


def test_dc_window_counts_after_the_settling_clocks(monkeypatch):
    # ones in every settling clock and 320 of the 512 counted clocks
    pattern = np.concatenate([np.ones(64, dtype=np.int8), np.tile([1, 1, 0, 1, 0, 1, 1, 0], 64)])
    calls = []

    def simulate(setup, signal, clocks, settle=model.SETTLE, noise=True, seed=None, **rest):
        calls.append((signal, clocks, settle, noise, seed))
        return {"bits": pattern[settle:settle + clocks]}

    monkeypatch.setattr(model, "simulate", simulate)
    window = model.dc_window(model.ideal_parameters())
    assert calls == [(0.2, 512, 64, True, model.WINDOW_NOISE_SEED)]
    assert window == {"model_window_ones": 320, "model_window_error_mv": 0.0}


@pytest.mark.parametrize("vin, ones", [(0.2, 320), (-0.2, 192), (0.0, 256), (0.1, 288)])
def test_ideal_loop_window_counts_the_exact_density(vin, ones):
    # 512 is a whole number of the ideal loop's bit pattern at these levels
    window = model.dc_window(model.ideal_parameters(), vin=vin, noise=False)
    print(f"\nideal loop at {vin} V: {window['model_window_ones']} ones")
    assert window == {"model_window_ones": ones, "model_window_error_mv": 0.0}


def test_dc_window_matches_a_longer_run_from_the_same_start():
    parameters = corner_parameters()
    whole = model.simulate(model.LoopSetup(parameters), 0.2, 576, settle=0,
                           seed=model.WINDOW_NOISE_SEED)["bits"]
    window = model.dc_window(parameters)
    ones = int(whole[64:].sum())
    print(f"\nwindow {window['model_window_ones']} ones, clocks 64 to 575 of one run {ones}")
    assert window["model_window_ones"] == ones
    steps = window["model_window_error_mv"] / 3.125
    assert steps == pytest.approx(round(steps), abs=1e-9)


def test_dc_window_fails_on_a_missing_parameter():
    parameters = corner_parameters()
    del parameters["comparator_offset_mv"]
    with pytest.raises(model.ModelError, match="comparator_offset_mv"):
        model.dc_window(parameters)
    with pytest.raises(model.ModelError, match="rc2_ns"):
        model.sndr_over_seeds(corner_parameters(rc2_ns="4.4e2,0"))


# parameters

def write_parameters(path, values, skip=(), replace=None):
    lines = ["model bench at tt", ""]
    for name, value in values.items():
        if name in skip:
            continue
        text = replace.get(name, repr(value)) if replace else repr(value)
        lines.append(f"{name} = {text}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_parameter_file_round_trip(tmp_path):
    values = corner_parameters()
    path = write_parameters(tmp_path / "parameters.txt", values)
    read = model.check_parameters(model.read_parameters(path))
    assert list(read) == list(model.PARAMETERS)
    assert read == pytest.approx(values)


@pytest.mark.parametrize("name", ["ota1_gain_db_0p0", "ota2_gain_db_1p2", "rc2_ns",
                                  "switch_ron_ohm_0p6", "switch_ron_ohm_0p8", "bit_change_mv"])
def test_missing_parameter_is_named(tmp_path, name):
    path = write_parameters(tmp_path / "parameters.txt", corner_parameters(), skip=(name,))
    with pytest.raises(model.ModelError, match=name):
        model.check_parameters(model.read_parameters(path))


@pytest.mark.parametrize("text", ["abc", "nan", "NaN", "inf", "", "1.2.3", "12 mV"])
def test_garbled_parameter_is_named(tmp_path, text):
    path = write_parameters(tmp_path / "parameters.txt", corner_parameters(),
                            replace={"ota1_offset_mv": text})
    with pytest.raises(model.ModelError, match="ota1_offset_mv"):
        model.check_parameters(model.read_parameters(path))


@pytest.mark.parametrize("name, value", [("ota1_crossover_mhz", 0.0), ("rc1_ns", -1.0),
                                         ("noise2_white_nv", -5.0), ("stage2_delay_ns", -0.1),
                                         ("retiming_delay_ns", 100.0)])
def test_out_of_range_parameter_is_named(name, value):
    with pytest.raises(model.ModelError, match=name):
        model.check_parameters(corner_parameters(**{name: value}))


def test_clipped_gain_is_clamped_at_the_floor():
    # OTA1 at its swing's end, as the gain deck measures it
    gains = [77.4, 77.3, 77.0, 76.5, 74.9, 65.1, -14.1]
    model.check_parameters(corner_parameters(ota1_gain_db_1p2=-14.1))
    grid, error, inverse = model.gain_error_table(gains)
    floor = 10.0 ** (-model.GAIN_FLOOR_DB / 20.0)
    print(f"\n1/A at 1.2 V {inverse[1200]:.4f}, floor {floor:.4f}")
    assert inverse.max() == pytest.approx(floor)
    assert inverse[1200] == pytest.approx(floor)
    assert inverse[1000] == pytest.approx(10.0 ** (-65.1 / 20.0), rel=1e-6)
    assert error[2000] - error[1200] == pytest.approx(0.8 * floor, rel=1e-3)


def test_nan_in_mapping_is_named():
    with pytest.raises(model.ModelError, match="comparator_offset_mv"):
        model.check_parameters(corner_parameters(comparator_offset_mv=float("nan")))
    with pytest.raises(model.ModelError, match="rc1_ns"):
        model.check_parameters(corner_parameters(rc1_ns=True))


def test_conflicting_duplicate_is_named(tmp_path):
    path = write_parameters(tmp_path / "parameters.txt", corner_parameters())
    with open(path, "a") as handle:
        handle.write("rc1_ns = 400.0\n")
    with pytest.raises(model.ModelError, match="rc1_ns"):
        model.read_parameters(path)


def test_other_names_may_repeat(tmp_path):
    path = write_parameters(tmp_path / "parameters.txt", corner_parameters())
    with open(path, "a") as handle:
        handle.write("supply_ma = 0.48\nsupply_ma = 0.52\nrc1_ns = %r\n" % corner_parameters()["rc1_ns"])
    read = model.check_parameters(model.read_parameters(path))
    assert read["rc1_ns"] == pytest.approx(corner_parameters()["rc1_ns"])


def test_missing_file_fails():
    with pytest.raises(model.ModelError, match="no_such_file"):
        model.read_parameters("no_such_file.txt")


def test_parameter_table_is_complete():
    assert len(model.PARAMETERS) == 14 + 2 + 2 + 4 + 2 + 1 + 9 + 5 + 6
    for name, (unit, meaning) in model.PARAMETERS.items():
        assert unit and meaning, name


@pytest.mark.parametrize("mode", [[], ["--seeds"], ["--agreement", "1.0"]])
def test_main_fails_with_the_missing_name(tmp_path, capsys, mode):
    path = write_parameters(tmp_path / "parameters.txt", corner_parameters(),
                            skip=("noise1_flicker_nv",))
    assert model.main([str(path), *mode]) != 0
    assert "noise1_flicker_nv" in capsys.readouterr().err
    assert model.main([str(tmp_path / "absent.txt"), *mode]) != 0


@pytest.mark.parametrize("mode", [["--seeds"], ["--agreement", "1.0"]])
def test_main_fails_with_a_garbled_parameter(tmp_path, capsys, mode):
    path = write_parameters(tmp_path / "parameters.txt", corner_parameters(),
                            replace={"rc1_ns": "4.47e+02,0.0e+00"})
    assert model.main([str(path), *mode]) != 0
    assert "rc1_ns" in capsys.readouterr().err


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_main_fails_on_a_transistor_error_that_is_not_finite(tmp_path, value):
    path = write_parameters(tmp_path / "good.txt", corner_parameters())
    assert model.main([str(path), "--agreement", value]) != 0


@pytest.mark.parametrize("extra", [["--no-noise"], ["--clocks", "4096"], ["--signal-bin", "5"]])
def test_main_keeps_sine_options_to_the_sine(tmp_path, extra):
    path = write_parameters(tmp_path / "good.txt", corner_parameters())
    for mode in (["--seeds"], ["--agreement", "1.0"]):
        with pytest.raises(SystemExit):
            model.main([str(path), *mode, *extra])
    with pytest.raises(SystemExit):
        model.main([str(path), "--seeds", "--agreement", "1.0"])


def printed_figures(text):
    printed = {}
    for line in text.splitlines():
        name, value = (part.strip() for part in line.split("="))
        assert name not in printed, name
        printed[name] = float(value)
    return printed


def test_main_prints_parameters_and_figures(tmp_path, capsys):
    path = write_parameters(tmp_path / "parameters.txt", corner_parameters())
    assert model.main([str(path)]) == 0
    printed = printed_figures(capsys.readouterr().out)
    for name in list(model.PARAMETERS) + ["sndr_db", "hd2_dbc", "hd3_dbc", "ota1_peak_v",
                                          "ota2_peak_v", "model_error_mv"]:
        assert name in printed, name
    print(f"\nsndr_db {printed['sndr_db']:.2f}, model_error_mv {printed['model_error_mv']:.3f}")
    assert "density_difference_mv" not in printed
    assert 75.0 < printed["sndr_db"] < 90.0


def test_main_prints_every_seed_and_the_lowest(tmp_path, capsys, monkeypatch):
    values = [81.3, 80.6, 82.0, 80.9, 81.7, 80.4, 81.1, 82.2]
    table = dict(zip(model.SNDR_NOISE_SEEDS.values(), values))
    sndr, _ = fake_sndr(table)
    monkeypatch.setattr(model, "sndr", sndr)
    path = write_parameters(tmp_path / "parameters.txt", corner_parameters())
    assert model.main([str(path), "--seeds"]) == 0
    printed = printed_figures(capsys.readouterr().out)
    for name, value in zip(model.SNDR_NOISE_SEEDS, values):
        assert printed[f"sndr_{name}_db"] == pytest.approx(value)
    assert printed["sndr_db"] == pytest.approx(80.4)
    assert printed["sndr_mean_db"] == pytest.approx(sum(values) / 8.0)
    assert printed["sndr_lowest_seed"] == model.SNDR_NOISE_SEEDS["seed6"]
    assert "model_error_mv" not in printed


@pytest.mark.parametrize("transistor_mv", [9.375, -9.375])
def test_main_agreement_is_a_magnitude_with_its_sign_kept(tmp_path, capsys, transistor_mv):
    parameters = corner_parameters(ota1_offset_mv=4.0)
    path = write_parameters(tmp_path / "parameters.txt", parameters)
    assert model.main([str(path), f"--agreement={transistor_mv}"]) == 0
    printed = printed_figures(capsys.readouterr().out)
    window = model.dc_window(parameters)
    signed = window["model_window_error_mv"] - transistor_mv
    print(f"\nwindow {printed['model_window_error_mv']:.3f} mV, transistors {transistor_mv} mV, "
          f"long record {printed['model_error_mv']:.3f} mV")
    assert printed["model_window_ones"] == window["model_window_ones"]
    assert printed["model_window_error_mv"] == pytest.approx(window["model_window_error_mv"])
    assert printed["density_difference_signed_mv"] == pytest.approx(signed, abs=1e-4)
    assert printed["density_difference_mv"] == pytest.approx(abs(signed), abs=1e-4)
    assert printed["model_error_mv"] == pytest.approx(model.dc_error_mv(parameters), abs=1e-4)
    assert "sndr_db" not in printed


def test_short_record_at_a_given_bin():
    # the transistor sine run's record: 4096 clocks, tone in bin 5
    ideal = model.ideal_parameters()
    figures = model.sndr(ideal, clocks=4096, signal_bin=5, noise=False)
    design = model._design_ratios()
    run = loop.simulate(loop.TAU1, loop.TAU2, *design, loop.NOMINAL_DELAY, clocks=4096, signal_bin=5)
    reference = float(loop.sqnr_db(run["bits"][0], 5))
    print(f"\nmodel {figures['sndr_db']:.2f} dB, ideal loop {reference:.2f} dB on 4096 clocks")
    assert figures["sndr_db"] == pytest.approx(reference, abs=1.5)
    assert figures["hd3_dbc"] < -75.0


def test_committed_tt_parameters_read_back():
    path = pathlib.Path(__file__).resolve().parent / "cases" / "model_parameters_tt.txt"
    first = path.read_text().splitlines()[0]
    assert first == "# Generated by benches/model_bench.py at corner tt"
    parameters = model.check_parameters(model.read_parameters(path))
    assert list(parameters) == list(model.PARAMETERS)
