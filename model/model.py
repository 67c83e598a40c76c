#!/usr/bin/env python3
# Molvex error and noise model

import argparse
import math
import pathlib
import re
import sys
import time
import tomllib

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop  # noqa: E402

PERIOD_NS = 1e9 / loop.FS
SUBSTEPS = 16
SETTLE = loop.SETTLE
SNDR_CLOCKS = 2**16
DC_CLOCKS = 2**17
DC_INPUT = 0.2
FLICKER_REFERENCE_HZ = 1e3

# supply ripple run: the ripple's frequency, which puts both sidebands in the band
RIPPLE_HZ = 1e3

# the dc bench's count
WINDOW_SETTLE = 64
WINDOW_CLOCKS = 512

# One SNDR record moves by about a decibel from seed to seed, so the SNDR is taken
# at each of these seeds and the lowest is reported.
SNDR_NOISE_SEEDS = {
    "seed1": 20261223,
    "seed2": 20261231,
    "seed3": 20261232,
    "seed4": 20261233,
    "seed5": 20261234,
    "seed6": 20261235,
    "seed7": 20261236,
    "seed8": 20261237,
}

# seeds of the other runs, one for each kind
SNDR_NOISE_SEED = SNDR_NOISE_SEEDS["seed1"]
DC_NOISE_SEED = 20261224
TEST_MODE_NOISE_SEED = 20261225
WINDOW_NOISE_SEED = 20261226

# R1 as allocated: Rin with the 1 kohm source and the switch at 0.4 V
INPUT_PATH_OHM = 46542.0

GAIN_OUTPUTS = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2)
# series switch table, every 0.1 V over the input range of a pin
RON_INPUTS = tuple(round(0.1 * step, 1) for step in range(9))

# Each substep takes the virtual-ground error explicitly, which stays stable only
# while every incremental gain is well above one. Beyond the table the gain is
# extrapolated no lower than this, so the model does not clip hard there.
GAIN_FLOOR_DB = 6.0
ERROR_TABLE_STEP = 1e-3
ERROR_TABLE_SPAN = 4.0


def _suffix(volts):
    return f"{volts:.1f}".replace(".", "p")


def _parameter_table():
    table = {}
    for ota in (1, 2):
        for volts in GAIN_OUTPUTS:
            table[f"ota{ota}_gain_db_{_suffix(volts)}"] = (
                "dB", f"OTA{ota}'s incremental DC differential gain at a differential output of "
                f"{volts:.1f} V, loaded as in the modulator")
    table.update({
        "ota1_crossover_mhz": ("MHz", "OTA1's loop-gain crossover in place (loop1 bench)"),
        "ota2_crossover_mhz": ("MHz", "OTA2's loop-gain crossover in place (loop2 bench)"),
        "ota1_offset_mv": ("mV", "stage 1's input offset at DC, signed, at the modulator input"),
        "ota2_offset_mv": ("mV", "stage 2's input offset at DC, signed, at the differential "
                                 "OTA1 output"),
        "noise1_white_nv": ("nV/sqrt(Hz)", "stage 1's white noise density at the modulator input"),
        "noise1_flicker_nv": ("nV/sqrt(Hz)", "stage 1's 1/f noise density at 1 kHz at the "
                                             "modulator input"),
        "noise2_white_nv": ("nV/sqrt(Hz)", "stage 2's white noise density at its input"),
        "noise2_flicker_nv": ("nV/sqrt(Hz)", "stage 2's 1/f noise density at 1 kHz at its input"),
        "rc1_ns": ("ns", "stage 1's time constant Rdac1 x C1 as built"),
        "rc2_ns": ("ns", "stage 2's time constant R2 x C2 as built"),
        "ratio_error_pct": ("%", "input path against Rdac1, signed, positive for less input gain"),
    })
    for volts in RON_INPUTS:
        table[f"switch_ron_ohm_{_suffix(volts)}"] = (
            "ohm", f"series input switch on-resistance at {volts:.1f} V")
    table.update({
        "comparator_delay_ns": ("ns", "clock edge to Q at half supply, 10 mV input"),
        "comparator_offset_mv": ("mV", "comparator's input offset, signed"),
        "retiming_delay_ns": ("ns", "clock edge to the DAC1 current's half-way change"),
        "stage2_delay_ns": ("ns", "excess delay of R2's current against an ideal resistor"),
        "bit_change_mv": ("mV", "input-referred DAC error per bit change, signed"),
        "reference_ohm": ("ohm", "board reference's source resistance to its decoupled node"),
        "reference_board_nf": ("nF", "board decoupling at the reference's node"),
        "package_ohm": ("ohm", "package resistance from the board node to the VREF pin"),
        "reference_pin_pf": ("pF", "VREF pin capacitance on chip"),
        "vref_charge_pc": ("pC", "charge the DAC draws from VREF at each bit change"),
        "vref_current_ua": ("uA", "VREF pin current with no bit change"),
    })
    return table


PARAMETERS = _parameter_table()


class ModelError(ValueError):
    pass


def _design_ratios():
    """R2/Rdac2 and Rz2/R2 that the circuit carries, from the allocation inputs."""
    path = pathlib.Path(__file__).resolve().parent / "allocation.toml"
    with open(path, "rb") as handle:
        design = tomllib.load(handle)["loop"]
    return float(design["dac2_ratio"]), float(design["zero_ratio"])


DAC2_RATIO, ZERO_RATIO = _design_ratios()


# parameters

def read_parameters(path):
    """Return every `name = value` line of a file as name -> text.

    A model parameter given twice with two values is an error. Other names may repeat,
    and the last value stands.
    """
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read parameter file {path}: {error.strerror}") from error
    found = {}
    for line in lines:
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$", line)
        if not match:
            continue
        name, value = match.groups()
        if name in PARAMETERS and name in found and found[name] != value:
            raise ModelError(f"parameter {name} is given twice ({found[name]} and {value})")
        found[name] = value
    return found


def check_parameters(mapping):
    """Return every model parameter as a float, or raise ModelError naming the bad one."""
    values = {}
    for name in PARAMETERS:
        if name not in mapping:
            raise ModelError(f"parameter {name} is missing")
        raw = mapping[name]
        if isinstance(raw, bool):
            raise ModelError(f"parameter {name} is not a number: {raw!r}")
        try:
            value = float(raw)
        except (TypeError, ValueError):
            raise ModelError(f"parameter {name} is not a number: {raw!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is not finite: {raw!r}")
        values[name] = value

    # check physical ranges
    for name, value in values.items():
        if (name.endswith("_crossover_mhz") or name.startswith("rc")) and value <= 0.0:
            raise ModelError(f"parameter {name} must be positive, got {value}")
        if (name.startswith(("noise", "switch_ron")) or name.endswith("delay_ns")) and value < 0.0:
            raise ModelError(f"parameter {name} must not be negative, got {value}")
    if values["retiming_delay_ns"] >= PERIOD_NS:
        raise ModelError(f"parameter retiming_delay_ns is {values['retiming_delay_ns']} ns, "
                         f"not within one clock period ({PERIOD_NS} ns)")
    if values["ratio_error_pct"] <= -100.0:
        raise ModelError(f"parameter ratio_error_pct is {values['ratio_error_pct']} %")
    for name in ("reference_ohm", "reference_board_nf", "package_ohm", "reference_pin_pf"):
        if values[name] <= 0.0:
            raise ModelError(f"parameter {name} must be positive, got {values[name]}")
    for name in ("vref_charge_pc", "vref_current_ua"):
        if values[name] < 0.0:
            raise ModelError(f"parameter {name} must not be negative, got {values[name]}")
    return values


def ideal_parameters():
    """The loop of model/loop.py: ideal integrators, no errors, no noise, 0.1 T retiming."""
    values = {name: 0.0 for name in PARAMETERS}
    for name in values:
        if "_gain_db_" in name:
            values[name] = 200.0
    values.update({
        "ota1_crossover_mhz": 1e6,
        "ota2_crossover_mhz": 1e6,
        "rc1_ns": loop.TAU1 * PERIOD_NS,
        "rc2_ns": loop.TAU2 * PERIOD_NS,
        "retiming_delay_ns": loop.NOMINAL_DELAY * PERIOD_NS,
        "reference_ohm": 1.0,
        "reference_board_nf": 1.0,
        "package_ohm": 1.0,
        "reference_pin_pf": 1.0,
    })
    return values


def density_difference_signed_mv(model_mv, transistor_mv):
    """The model's DC error minus the transistors'."""
    difference = float(model_mv) - float(transistor_mv)
    if not math.isfinite(difference):
        raise ModelError(f"density difference of {model_mv} and {transistor_mv} is not finite")
    return difference


def density_difference_mv(model_mv, transistor_mv):
    """Magnitude of the model's DC error against the transistors'."""
    return abs(density_difference_signed_mv(model_mv, transistor_mv))


# loop elements

def gain_error_table(gains_db, step=ERROR_TABLE_STEP, span=ERROR_TABLE_SPAN):
    """OTA input needed to hold each output, e(v) = integral of dv / A(v), on a fine grid."""
    gains_db = np.asarray(gains_db, dtype=float)
    outputs = np.asarray(GAIN_OUTPUTS)
    grid = np.arange(0.0, span + step / 2.0, step)
    slope = (gains_db[-1] - gains_db[-2]) / (outputs[-1] - outputs[-2])
    beyond = np.maximum(gains_db[-1] + slope * (grid - outputs[-1]), min(GAIN_FLOOR_DB, gains_db[-1]))
    decibels = np.where(grid <= outputs[-1], np.interp(grid, outputs, gains_db), beyond)

    # Clamp the clipped end of the table. Past its swing an OTA's incremental gain falls
    # under 0 dB (OTA1 reads -14 dB at 1.2 V at tt), and the integration stays stable with
    # the input error growing by half the output from the floor on.
    decibels = np.maximum(decibels, GAIN_FLOOR_DB)
    inverse = 10.0 ** (-decibels / 20.0)
    error = np.concatenate([[0.0], np.cumsum((inverse[1:] + inverse[:-1]) * step / 2.0)])
    return grid, error, inverse


def _error_function(gains_db):
    """Odd function v -> e(v) by linear interpolation in the fine table."""
    grid, error, inverse = gain_error_table(gains_db)
    table = error.tolist()
    rise = np.diff(error).tolist()
    last = len(rise)
    per_volt = 1.0 / ERROR_TABLE_STEP
    end_value = table[-1]
    end_slope = float(inverse[-1])
    span = float(grid[-1])

    def error_at(v):
        a = v if v >= 0.0 else -v
        position = a * per_volt
        i = int(position)
        if i < last:
            e = table[i] + (position - i) * rise[i]
        else:
            e = end_value + (a - span) * end_slope
        return e if v >= 0.0 else -e

    return error_at


def cubic_spline(points, values):
    """Not-a-knot cubic spline through the points, exact for any cubic, as a callable."""
    x = np.asarray(points, dtype=float)
    y = np.asarray(values, dtype=float)
    count = x.size
    if count < 4 or np.any(np.diff(x) <= 0.0):
        raise ModelError("a spline needs four or more increasing points")
    h = np.diff(x)
    slope = np.diff(y) / h

    # second derivatives m: continuity inside, third derivative continuous at both ends
    system = np.zeros((count, count))
    right = np.zeros(count)
    for i in range(1, count - 1):
        system[i, i - 1:i + 2] = (h[i - 1], 2.0 * (h[i - 1] + h[i]), h[i])
        right[i] = 6.0 * (slope[i] - slope[i - 1])
    system[0, :3] = (h[1], -(h[0] + h[1]), h[0])
    system[-1, -3:] = (h[-1], -(h[-2] + h[-1]), h[-2])
    second = np.linalg.solve(system, right)

    def evaluate(at):
        at = np.asarray(at, dtype=float)
        index = np.clip(np.searchsorted(x, at) - 1, 0, count - 2)
        left, width = x[index], h[index]
        a, b = (x[index + 1] - at) / width, (at - left) / width
        return (a * y[index] + b * y[index + 1]
                + ((a**3 - a) * second[index] + (b**3 - b) * second[index + 1]) * width**2 / 6.0)

    return evaluate


def switch_gain(u, ron_ohm, path_ohm=INPUT_PATH_OHM):
    """Differential input gain against its value at zero input, from Ron at RON_INPUTS.

    Each side of the input sits at 0.4 V +/- u/2. Ron is the cubic spline through the table,
    which spans the whole input range (0 to 0.8 V a pin), so a full-scale input never leaves it.
    """
    if len(ron_ohm) != len(RON_INPUTS):
        raise ModelError(f"the Ron table needs {len(RON_INPUTS)} points, got {len(ron_ohm)}")
    ron = cubic_spline(RON_INPUTS, ron_ohm)
    middle = ron(0.4)
    half = np.asarray(u, dtype=float) / 2.0
    plus = ron(0.4 + half) - middle
    minus = ron(0.4 - half) - middle
    return 0.5 * (path_ohm / (path_ohm + plus) + path_ohm / (path_ohm + minus))


def noise_sequence(white_nv, flicker_nv, count, rng):
    """Noise held for each clock, from its white density and its 1/f density at 1 kHz (V)."""
    scale = 1e-9 * math.sqrt(loop.FS / 2.0)
    white = rng.standard_normal(count) * (white_nv * scale)
    spectrum = np.fft.rfft(rng.standard_normal(count) * (flicker_nv * scale))
    frequency = np.fft.rfftfreq(count, 1.0 / loop.FS)
    shape = np.zeros(frequency.size)
    shape[1:] = np.sqrt(FLICKER_REFERENCE_HZ / frequency[1:])
    return white + np.fft.irfft(spectrum * shape, n=count)


def _lag_coefficients(rate, step):
    """Decay and ramp weight of a first-order lag over one substep with a linear target."""
    if step == 0.0:
        return 1.0, 1.0
    if math.isinf(rate):
        return 0.0, 0.0
    x = rate * step
    if x > 700.0:
        return 0.0, 1.0 / x
    return math.exp(-x), -math.expm1(-x) / x


def substep_edges(delay, substeps=SUBSTEPS):
    """Substep boundaries within a clock, with one boundary at the DAC's change."""
    before = 0 if delay == 0.0 else min(max(1, round(substeps * delay)), substeps - 1)
    after = substeps - before
    edges = np.concatenate([np.linspace(0.0, delay, before + 1),
                            np.linspace(delay, 1.0, after + 1)[1:]])
    return before, after, edges


class Reference:
    """The VREF pin fed from the board reference, moved by the DAC's charge and current.

    The board node (reference_board_nf, fed through reference_ohm) and the pin
    (reference_pin_pf, fed through package_ohm) form a linear network loaded by a
    conductance that draws vref_current_ua at the nominal reference. Each bit change takes
    vref_charge_pc from the pin at once. Between changes the network moves by its exact
    exponential, so the pin's fast recovery through the package needs no small steps.
    """

    def __init__(self, parameters):
        p = parameters
        source = p["reference_ohm"]
        board = p["reference_board_nf"] * 1e-9
        package = p["package_ohm"]
        pin = p["reference_pin_pf"] * 1e-12
        load = p["vref_current_ua"] * 1e-6 / loop.VREF
        self.matrix = np.array([[-(1.0 / source + 1.0 / package) / board, 1.0 / (package * board)],
                                [1.0 / (package * pin), -(1.0 / package + load) / pin]])
        drive = np.array([loop.VREF / (source * board), 0.0])
        self.steady = np.linalg.solve(self.matrix, -drive)
        self.drop = p["vref_charge_pc"] * 1e-12 / pin
        rates, vectors = np.linalg.eig(self.matrix)
        self.rates = rates.real
        self.vectors = vectors.real
        self.inverse = np.linalg.inv(self.vectors)

    def step(self, seconds):
        """Transition matrix over an interval, and the row that gives the pin's mean over it."""
        if seconds == 0.0:
            return np.eye(2), np.array([0.0, 1.0])
        decay = np.exp(self.rates * seconds)
        mean = -np.expm1(self.rates * seconds) / (-self.rates * seconds)
        transition = self.vectors @ np.diag(decay) @ self.inverse
        average = (self.vectors @ np.diag(mean) @ self.inverse)[1]
        return transition, average


class LoopSetup:
    """Normalised loop constants for one set of parameters (time in clock periods)."""

    def __init__(self, parameters, substeps=SUBSTEPS):
        p = check_parameters(parameters)
        self.parameters = p
        self.substeps = substeps
        self.tau1 = p["rc1_ns"] / PERIOD_NS
        self.tau2 = p["rc2_ns"] / PERIOD_NS
        self.delay = p["retiming_delay_ns"] / PERIOD_NS
        self.lag1 = 2.0 * math.pi * p["ota1_crossover_mhz"] * 1e6 / loop.FS
        self.lag2 = 2.0 * math.pi * p["ota2_crossover_mhz"] * 1e6 / loop.FS
        # R2's excess delay is taken as a first-order lag of the same time constant,
        # which matches a delay at in-band and loop frequencies.
        stage2_delay = p["stage2_delay_ns"] / PERIOD_NS
        self.stage2_rate = math.inf if stage2_delay == 0.0 else 1.0 / stage2_delay
        # ratio1 measures at full scale, where the switch carries 0 and 0.8 V, outside
        # the Ron table. Ron(v) is taken against 0.4 V instead, a difference of a few
        # ohms in 46.5 kohm.
        self.input_gain = 1.0 / (1.0 + p["ratio_error_pct"] / 100.0)
        self.ron = tuple(p[f"switch_ron_ohm_{_suffix(v)}"] for v in RON_INPUTS)
        self.offset1 = p["ota1_offset_mv"] * 1e-3
        self.offset2 = p["ota2_offset_mv"] * 1e-3
        self.comparator_offset = p["comparator_offset_mv"] * 1e-3
        # The bit-change error is signed as extra DAC1 current (P side minus N side),
        # which adds to the feedback and so lowers the density.
        self.bit_charge = p["bit_change_mv"] * 1e-3
        self.reference = Reference(p)
        self.gains1 = [p[f"ota1_gain_db_{_suffix(v)}"] for v in GAIN_OUTPUTS]
        self.gains2 = [p[f"ota2_gain_db_{_suffix(v)}"] for v in GAIN_OUTPUTS]

        # The flip-flop takes the decision at about the retiming delay. A comparator
        # slower than that leaves it the previous clock's decision.
        self.late = p["comparator_delay_ns"] >= p["retiming_delay_ns"]

    def edges(self):
        return substep_edges(self.delay, self.substeps)


# clock-by-clock loop

def _drive(setup, signal, offset1, noise1, total):
    """Stage-1 input term of every substep, g(u) (u + offset + noise), as a flat list.

    signal is (amplitude, omega) for a sine from zero phase, or a DC level. Each value is
    the input's mean over its substep, so a sine is integrated exactly.
    """
    _, _, edges = setup.edges()
    start = np.arange(total)[:, None] + edges[None, :-1]
    end = np.arange(total)[:, None] + edges[None, 1:]
    if isinstance(signal, tuple):
        amplitude, omega = signal
        width = end - start
        mean = amplitude * (np.cos(omega * start) - np.cos(omega * end)) / (omega * width)
        middle = amplitude * np.sin(omega * (start + end) / 2.0)
    else:
        mean = np.full(start.shape, float(signal))
        middle = mean
    gain = setup.input_gain * switch_gain(middle, setup.ron)
    return (gain * (mean + offset1 + noise1[:, None])).ravel().tolist()


def simulate(setup, signal, clocks, settle=SETTLE, noise=True, seed=SNDR_NOISE_SEED,
             offset1=None, forced=None, scale=None):
    """Run the loop from empty integrators and return its bits, OTA peaks and edge samples.

    States, in volts: q1 the voltage on C1, y1 OTA1's differential output with its sign
    reversed (X1N - X1P), z the voltage that drives R2's current after the line's delay,
    w the voltage on C2, y2 OTA2's differential output (X2P - X2N). Each OTA's virtual
    ground is e(y), from its gain table. With forced (levels of +/-1, one a clock), the
    DAC follows them instead of the comparator. The DAC's level is its sign times the
    VREF pin's mean over each substep, times scale (one factor a clock) where given.
    """
    p = setup.parameters
    total = settle + clocks
    rng = np.random.default_rng(seed)
    weight = 1.0 if noise else 0.0
    noise1 = weight * noise_sequence(p["noise1_white_nv"], p["noise1_flicker_nv"], total, rng)
    noise2 = weight * noise_sequence(p["noise2_white_nv"], p["noise2_flicker_nv"], total, rng)
    if scale is None:
        factors = [1.0] * total
    else:
        factors = [float(f) for f in scale]
        if len(factors) != total or not all(math.isfinite(f) and f > 0.0 for f in factors):
            raise ModelError(f"the DAC scale needs {total} positive finite factors")
    offset1 = setup.offset1 if offset1 is None else offset1
    drive = _drive(setup, signal, offset1, noise1, total)

    # Stage 2 sees OTA1's output plus its own offset and noise. The model's y1 is
    # minus the physical OTA1 output (X1P - X1N), so both enter with a minus sign.
    stage2_extra = (-(setup.offset2 + noise2)).tolist()

    error1 = _error_function(setup.gains1)
    error2 = _error_function(setup.gains2)

    # precompute each segment's constants, before and after the DAC's change
    before, after, _ = setup.edges()
    segments = []
    for count, length in ((before, setup.delay), (after, 1.0 - setup.delay)):
        h = length / count if count else 0.0
        decay1, ramp1 = _lag_coefficients(setup.lag1, h)
        decay_line, ramp_line = _lag_coefficients(setup.stage2_rate, h)
        decay2, ramp2 = _lag_coefficients(setup.lag2, h)
        transition, average = setup.reference.step(h * PERIOD_NS * 1e-9)
        segments.append((count, h / setup.tau1, h / (2.0 * setup.tau2), decay1, ramp1,
                         decay_line, ramp_line, decay2, ramp2,
                         *transition.ravel().tolist(), *average.tolist()))

    leak1 = 1.0 + setup.input_gain
    dac2 = DAC2_RATIO
    zero = ZERO_RATIO
    charge = setup.bit_charge / setup.tau1
    comparator_offset = setup.comparator_offset
    late = setup.late
    forced_levels = None if forced is None else [float(f) for f in forced]

    # VREF network, as deviations from its steady state with no bit change
    pin_steady = float(setup.reference.steady[1])
    pin_drop = setup.reference.drop
    board = pin = 0.0

    q1 = y1 = z = w = y2 = 0.0
    level = -1.0
    pending = -1.0
    bits = np.empty(clocks, dtype=np.int8)
    sampled = np.empty(total) if forced is not None else None
    peak1 = peak2 = 0.0
    index = 0

    for n in range(total):
        # decide at the clock edge
        if forced_levels is not None:
            sampled[n] = y2
            decided = forced_levels[n]
        else:
            # y2 is X2P - X2N, and the offset adds to it as offset1 signs its own
            decided = 1.0 if y2 + comparator_offset >= 0.0 else -1.0
        if late:
            new, pending = pending, decided
        else:
            new = decided
        if n >= settle:
            bits[n - settle] = 1 if new > 0.0 else 0
        tracking = n >= settle
        extra = stage2_extra[n]
        factor = factors[n]

        for segment, (count, step1, step2, decay1, ramp1, decay_line, ramp_line, decay2,
                      ramp2, board_board, board_pin, pin_board, pin_pin, mean_board,
                      mean_pin) in enumerate(segments):
            if segment == 1:
                # move the DAC, losing its fixed charge and drawing VREF's if the bit changed
                if new != level:
                    q1 -= charge
                    pin -= pin_drop
                level = new
            for _ in range(count):
                u = drive[index]
                index += 1

                # DAC level from the VREF pin's mean over the substep
                v = level * factor * (pin_steady + mean_board * board + mean_pin * pin)
                board, pin = (board_board * board + board_pin * pin,
                              pin_board * board + pin_pin * pin)

                # integrate stage 1, predicted then corrected with the end's virtual ground
                s1 = error1(y1)
                start = q1 - s1
                q1_next = q1 + step1 * (u - v - leak1 * s1)
                end = q1_next - s1
                s1_end = error1(end - (end - start) * ramp1 + (y1 - start) * decay1)
                q1_next = q1 + step1 * (u - v - leak1 * 0.5 * (s1 + s1_end))
                end = q1_next - s1_end
                y1_next = end - (end - start) * ramp1 + (y1 - start) * decay1

                # pass OTA1's output down stage 2's input line
                start = y1 + extra
                end = y1_next + extra
                z_next = end - (end - start) * ramp_line + (z - start) * decay_line

                # integrate stage 2 with its direct path, predicted then corrected
                s2 = error2(y2)
                current = z - s2 - dac2 * (v + s2)
                start = w + zero * current - s2
                current_next = z_next - s2 - dac2 * (v + s2)
                end = w + step2 * (current + current_next) + zero * current_next - s2
                s2_end = error2(end - (end - start) * ramp2 + (y2 - start) * decay2)
                current_next = z_next - s2_end - dac2 * (v + s2_end)
                w_next = w + step2 * (current + current_next)
                end = w_next + zero * current_next - s2_end
                y2 = end - (end - start) * ramp2 + (y2 - start) * decay2

                q1, y1, z, w = q1_next, y1_next, z_next, w_next
                if tracking:
                    if abs(y1) > peak1:
                        peak1 = abs(y1)
                    if abs(y2) > peak2:
                        peak2 = abs(y2)

    if not all(math.isfinite(x) for x in (q1, y1, z, w, y2)):
        raise ModelError("the loop's states left the finite range")
    return {"bits": bits, "peak1": peak1, "peak2": peak2, "sampled": sampled,
            "state": (q1, y1, z, w, y2)}


# figures

def harmonic_dbc(levels, signal_bin, order):
    """Power of one harmonic against the tone, Hann window, three bins each."""
    x = np.asarray(levels, dtype=float)
    count = x.size
    harmonic = order * signal_bin
    if harmonic + 1 > int(np.floor(loop.BANDWIDTH * count / loop.FS)):
        raise ModelError(f"harmonic {order} at bin {harmonic} lies outside the band")
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(count) / count)
    power = np.abs(np.fft.rfft((x - x.mean()) * window)) ** 2
    tone = power[signal_bin - 1: signal_bin + 2].sum()
    return float(10.0 * np.log10(power[harmonic - 1: harmonic + 2].sum() / tone))


def sideband_dbc(levels, signal_bin, offset):
    """Higher of the two sidebands offset bins either side of the tone, Hann window, three bins each."""
    x = np.asarray(levels, dtype=float)
    count = x.size
    edge = int(np.floor(loop.BANDWIDTH * count / loop.FS))
    if offset < 3 or signal_bin - offset < 3 or signal_bin + offset + 1 > edge:
        raise ModelError(f"sidebands {offset} bins from bin {signal_bin} are not resolved in the band")
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(count) / count)
    power = np.abs(np.fft.rfft((x - x.mean()) * window)) ** 2
    tone = power[signal_bin - 1: signal_bin + 2].sum()
    sides = [power[b - 1: b + 2].sum() for b in (signal_bin - offset, signal_bin + offset)]
    return float(10.0 * np.log10(max(sides) / tone))


def supply_sideband(parameters, ripple_mv, sensitivity_pct_per_v, ripple_hz=RIPPLE_HZ,
                    clocks=SNDR_CLOCKS, substeps=SUBSTEPS):
    """Sideband of a -6 dBFS tone when supply ripple moves the DAC's full scale.

    The full scale follows VDD by sensitivity_pct_per_v, so a ripple of ripple_mv at
    ripple_hz scales the DAC's level by 1 + s v(t). No device noise, so the sidebands
    stand above the quantisation floor. The same record without ripple is run beside it.
    """
    for name, value in (("ripple_mv", ripple_mv), ("sensitivity_pct_per_v", sensitivity_pct_per_v),
                        ("ripple_hz", ripple_hz)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name} is not a finite number: {value!r}")
    setup = LoopSetup(parameters, substeps=substeps)
    signal_bin = loop.coherent_bin(clocks)
    offset = int(round(ripple_hz * clocks / loop.FS))
    omega = 2.0 * math.pi * signal_bin / clocks
    total = SETTLE + clocks
    depth = sensitivity_pct_per_v / 100.0 * ripple_mv * 1e-3
    clock = np.arange(total)
    scale = 1.0 + depth * np.sin(2.0 * math.pi * offset * (clock - SETTLE) / clocks)
    figures = {}
    for name, factors in (("supply_sideband_dbc", scale), ("supply_floor_dbc", None)):
        run = simulate(setup, (loop.AMPLITUDE, omega), clocks, noise=False, scale=factors)
        figures[name] = sideband_dbc(2.0 * run["bits"] - 1.0, signal_bin, offset)
    figures["supply_expected_dbc"] = float(20.0 * np.log10(abs(depth) / 2.0)) if depth else -math.inf
    return figures


def sndr(parameters, amplitude=loop.AMPLITUDE, clocks=SNDR_CLOCKS, noise=True,
         seed=SNDR_NOISE_SEED, substeps=SUBSTEPS, signal_bin=None):
    """SNDR, HD2, HD3 and OTA peaks of a coherent sine over the 40 kHz band."""
    setup = LoopSetup(parameters, substeps=substeps)
    if signal_bin is None:
        signal_bin = loop.coherent_bin(clocks)
    omega = 2.0 * math.pi * signal_bin / clocks
    run = simulate(setup, (amplitude, omega), clocks, noise=noise, seed=seed)
    levels = 2.0 * run["bits"] - 1.0
    return {
        "sndr_db": float(loop.sqnr_db(levels, signal_bin)),
        "hd2_dbc": harmonic_dbc(levels, signal_bin, 2),
        "hd3_dbc": harmonic_dbc(levels, signal_bin, 3),
        "ota1_peak_v": run["peak1"],
        "ota2_peak_v": run["peak2"],
    }


def dc_error_mv(parameters, vin=DC_INPUT, clocks=DC_CLOCKS, noise=True, seed=DC_NOISE_SEED,
                substeps=SUBSTEPS):
    """Signed DC error, (2 x density - 1) x VREF - vin, in mV."""
    setup = LoopSetup(parameters, substeps=substeps)
    run = simulate(setup, float(vin), clocks, noise=noise, seed=seed)
    density = float(np.mean(run["bits"]))
    return (2.0 * density - 1.0) * loop.VREF * 1e3 - float(vin) * 1e3


def lowest_sndr(by_seed):
    """Name and SNDR of the seed that gave the lowest SNDR, from name -> dB."""
    if not by_seed:
        raise ModelError("no SNDR runs to choose from")
    for name, value in by_seed.items():
        if not math.isfinite(value):
            raise ModelError(f"SNDR at {name} is not finite: {value}")
    name = min(by_seed, key=by_seed.get)
    return name, by_seed[name]


def sndr_over_seeds(parameters, seeds=None, clocks=SNDR_CLOCKS, substeps=SUBSTEPS, progress=None):
    """SNDR at -6 dBFS at every named noise seed, with the lowest, its seed and the mean.

    HD2, HD3 and the OTA peaks are the highest over the seeds. progress, if given, is
    called with each seed's name, seed, figures and run time.
    """
    seeds = SNDR_NOISE_SEEDS if seeds is None else seeds
    by_seed = {}
    for name, seed in seeds.items():
        started = time.time()
        by_seed[name] = sndr(parameters, clocks=clocks, seed=seed, substeps=substeps)
        if progress is not None:
            progress(name, seed, by_seed[name], time.time() - started)

    # pick the lowest SNDR and the worst of the other figures
    lowest, value = lowest_sndr({name: figures["sndr_db"] for name, figures in by_seed.items()})
    result = {
        "by_seed": by_seed,
        "lowest_seed": lowest,
        "sndr_db": value,
        "sndr_mean_db": float(np.mean([figures["sndr_db"] for figures in by_seed.values()])),
    }
    for name in ("hd2_dbc", "hd3_dbc", "ota1_peak_v", "ota2_peak_v"):
        result[name] = max(figures[name] for figures in by_seed.values())
    return result


def window_error_mv(bits, vin=DC_INPUT):
    """Ones and signed DC error of one 512-clock window, (2 ones / 512 - 1) x VREF - vin, in mV."""
    bits = np.asarray(bits)
    if bits.shape != (WINDOW_CLOCKS,):
        raise ModelError(f"a DC window holds {WINDOW_CLOCKS} bits, not {bits.size}")
    if not np.all((bits == 0) | (bits == 1)):
        raise ModelError("a DC window holds bits other than 0 and 1")
    ones = int(bits.sum())
    return ones, (2.0 * ones / WINDOW_CLOCKS - 1.0) * loop.VREF * 1e3 - float(vin) * 1e3


def dc_window(parameters, vin=DC_INPUT, noise=True, seed=WINDOW_NOISE_SEED, substeps=SUBSTEPS):
    """Ones and DC error over the dc bench's window, from empty integrators.

    dc.sp samples BIT 0.5 ns before the rising edges at tramp + (65 + k) T for k = 0 to 511
    (tsample), and BIT there still holds the previous edge's decision. With the first edge
    after the ramp as edge 0, the bench counts the decisions of edges 64 to 575, which are
    simulate's clocks 64 to 575 with settle = 64. Its tcount, 2 ns after edge 65, starts the
    supply and swing measures only.
    """
    setup = LoopSetup(parameters, substeps=substeps)
    run = simulate(setup, float(vin), WINDOW_CLOCKS, settle=WINDOW_SETTLE, noise=noise, seed=seed)
    ones, error = window_error_mv(run["bits"], vin)
    return {"model_window_ones": ones, "model_window_error_mv": error}


def test_mode_bits(parameters, offset_mv, clocks, seed=TEST_MODE_NOISE_SEED, noise=True):
    """Bits from the first clock of test mode, input shorted, offset_mv as stage 1's offset."""
    setup = LoopSetup(parameters)
    if not math.isfinite(float(offset_mv)):
        raise ModelError(f"test-mode offset is not finite: {offset_mv!r}")
    run = simulate(setup, 0.0, int(clocks), settle=0, noise=noise, seed=seed,
                   offset1=float(offset_mv) * 1e-3)
    return run["bits"].astype(int)


def say(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def run_sine(parameters, noise, clocks, signal_bin):
    """One sine at the first seed and the long DC record, as the design notes run them."""
    # run the sine
    started = time.time()
    say(f"sine at -6 dBFS, {clocks} clocks, noise {'on' if noise else 'off'}")
    figures = sndr(parameters, noise=noise, clocks=clocks, signal_bin=signal_bin)
    say(f"sine run took {time.time() - started:.1f} s")

    # run the DC input
    started = time.time()
    say(f"DC at {DC_INPUT} V, {DC_CLOCKS} clocks")
    figures["model_error_mv"] = dc_error_mv(parameters, noise=noise)
    say(f"DC run took {time.time() - started:.1f} s")
    return figures


def run_seeds(parameters):
    """SNDR at every named seed, each printed, then the lowest as sndr_db."""
    def progress(name, seed, figures, seconds):
        say(f"{name} ({seed}): SNDR {figures['sndr_db']:.2f} dB in {seconds:.1f} s")

    say(f"sine at -6 dBFS, {SNDR_CLOCKS} clocks, {len(SNDR_NOISE_SEEDS)} noise seeds")
    result = sndr_over_seeds(parameters, progress=progress)

    # list each seed's SNDR, then the lowest
    lowest = result["lowest_seed"]
    say(f"lowest SNDR {result['sndr_db']:.2f} dB at {lowest} ({SNDR_NOISE_SEEDS[lowest]}), "
        f"mean {result['sndr_mean_db']:.2f} dB")
    figures = {f"sndr_{name}_db": run["sndr_db"] for name, run in result["by_seed"].items()}
    figures.update(sndr_db=result["sndr_db"], sndr_mean_db=result["sndr_mean_db"],
                   sndr_lowest_seed=SNDR_NOISE_SEEDS[lowest])
    for name in ("hd2_dbc", "hd3_dbc", "ota1_peak_v", "ota2_peak_v"):
        figures[name] = result[name]
    return figures


def run_agreement(parameters, transistor_mv):
    """DC error over the dc bench's window against the transistors', and the long record."""
    if not math.isfinite(transistor_mv):
        raise ModelError(f"transistor error is not finite: {transistor_mv}")

    # count the dc bench's window
    started = time.time()
    say(f"DC at {DC_INPUT} V, {WINDOW_CLOCKS} clocks counted after {WINDOW_SETTLE}, "
        f"seed {WINDOW_NOISE_SEED}")
    figures = dc_window(parameters)
    say(f"window run took {time.time() - started:.1f} s")

    # run the long record
    started = time.time()
    say(f"DC at {DC_INPUT} V, {DC_CLOCKS} clocks, seed {DC_NOISE_SEED}")
    figures["model_error_mv"] = dc_error_mv(parameters)
    say(f"long run took {time.time() - started:.1f} s")

    # compare the window with the transistors
    window_mv = figures["model_window_error_mv"]
    figures["density_difference_signed_mv"] = density_difference_signed_mv(window_mv, transistor_mv)
    figures["density_difference_mv"] = density_difference_mv(window_mv, transistor_mv)
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description="Molvex loop model at one corner's parameters")
    parser.add_argument("parameter_file")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--seeds", action="store_true",
                      help="SNDR at -6 dBFS at every named noise seed, the lowest as sndr_db")
    mode.add_argument("--agreement", type=float, metavar="TRANSISTOR_MV",
                      help="DC error over the dc bench's window against the transistors' error")
    mode.add_argument("--supply-ripple", type=float, nargs=2, metavar=("MV", "PCT_PER_V"),
                      help="sideband of a -6 dBFS tone from supply ripple of MV at "
                           f"{RIPPLE_HZ:.0f} Hz, the full scale moving PCT_PER_V with VDD")
    parser.add_argument("--no-noise", action="store_true")
    parser.add_argument("--clocks", type=int, default=None,
                        help="sine record length, to match a transistor run")
    parser.add_argument("--signal-bin", type=int, default=None)
    args = parser.parse_args(argv)
    single = args.no_noise or args.clocks is not None or args.signal_bin is not None
    if single and (args.seeds or args.agreement is not None or args.supply_ripple is not None):
        parser.error("--no-noise, --clocks and --signal-bin apply to the single sine run only")

    try:
        parameters = check_parameters(read_parameters(args.parameter_file))
        for name, value in parameters.items():
            print(f"{name} = {value:.6g}", flush=True)
        if args.seeds:
            figures = run_seeds(parameters)
        elif args.agreement is not None:
            figures = run_agreement(parameters, args.agreement)
        elif args.supply_ripple is not None:
            ripple_mv, sensitivity = args.supply_ripple
            say(f"sine at -6 dBFS with {ripple_mv} mV of supply ripple at the bin nearest {RIPPLE_HZ:.0f} Hz, "
                f"full scale {sensitivity} %/V, no noise")
            figures = supply_sideband(parameters, ripple_mv, sensitivity)
        else:
            clocks = SNDR_CLOCKS if args.clocks is None else args.clocks
            figures = run_sine(parameters, not args.no_noise, clocks, args.signal_bin)
    except ValueError as error:
        say(str(error))
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
