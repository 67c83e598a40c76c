#!/usr/bin/env python3
# Molvex loop coefficients

import sys
import time

import numpy as np

FS = 10.24e6
BANDWIDTH = 40e3
VREF = 0.8
AMPLITUDE = 0.4
CLOCKS = 2**15
SETTLE = 512
SIGNAL_BIN = 23

# The extracted first core's RC product spans 0.78 (ff_cold) to 1.38 (ss_hot) of the design
# value, and the loop delay (comparator and retiming, measured from the clock edge to the
# DAC1 current's half-way change) is 0.13 T times that ratio within 5 %: 0.095 T at ff_cold,
# 0.136 T at tt and 0.186 T at ss_hot. The grid covers both with the kit's passive spread.
NOMINAL_DELAY = 0.13
RHO_VALUES = (0.72, 1.0, 1.40)
DELAY_SPREAD = (0.85, 1.0, 1.15)

SWING1_LIMIT = 0.35

# Stage 1 keeps the drawn core's time constant and stage 2 its R2 C2, so the
# search moves only Rdac2 and Rz2.
TAU1 = 4.35615
TAU2 = 2.7552

# In-place loop crossovers of OTA1 and OTA2 (Hz): the fastest pair (ff_cold, schematic) and
# the slowest (ss_hot, extracted first core). A crossing of slow transistors with fast
# passives puts the slow pair at the lowest RC product.
OTA_CROSSOVERS = {"fast": (23.5e6, 56.1e6), "slow": (14.5e6, 36.0e6)}

# Stage 2 peaks 2.7 times higher at the low-RC corner than at nominal, so its
# swing is held under this limit (differential) there.
SWING2_LIMIT = 0.75


# pulse-invariant mapping

def ntf_loop_response(ntf, count):
    """Sampled impulse response of L(z) = 1/NTF(z) - 1, NTF given in powers of z^-1."""
    ntf = np.asarray(ntf, dtype=float)
    if ntf.ndim != 1 or ntf.size < 2 or ntf[0] != 1.0:
        raise ValueError("NTF must be a monic polynomial in z^-1")
    inverse = np.zeros(count)
    for n in range(count):
        acc = 1.0 if n == 0 else 0.0
        for j in range(1, min(n, ntf.size - 1) + 1):
            acc -= ntf[j] * inverse[n - j]
        inverse[n] = acc
    inverse[0] -= 1.0
    return inverse


def dac_pulse_responses(delay, samples):
    """Samples of k1/s^2, k2/s and k3 driven by an NRZ pulse from delay to 1 + delay."""
    n = np.asarray(samples, dtype=float)
    double = (np.maximum(n - delay, 0.0) ** 2 - np.maximum(n - 1.0 - delay, 0.0) ** 2) / 2.0
    single = np.clip(n - delay, 0.0, 1.0)
    direct = ((n > delay) & (n <= 1.0 + delay)).astype(float)
    return np.column_stack([double, single, direct])


def pulse_invariant(delay, ntf=(1.0, -2.0, 1.0), check=12):
    """Return (k1, k2, k3) of L(s) = k1/s^2 + k2/s + k3 for an NRZ DAC delayed by delay * T."""
    delay = float(delay)
    if not np.isfinite(delay) or not 0.0 <= delay < 1.0:
        raise ValueError(f"DAC delay must lie in [0, 1) of a period, got {delay}")
    if len(ntf) != 3:
        raise ValueError("only second-order NTFs map onto k1/s^2 + k2/s + k3")
    target = ntf_loop_response(ntf, check + 1)[1:]
    basis = dac_pulse_responses(delay, np.arange(1, check + 1))
    coefficients = np.linalg.solve(basis[:3], target[:3])
    residual = np.max(np.abs(basis @ coefficients - target))
    if residual > 1e-9 * np.max(np.abs(target)):
        raise ValueError(f"NTF is not reachable with this loop filter (residual {residual:.3g})")
    return tuple(float(k) for k in coefficients)


# physical loop

def stage2_ratios(k2, k3, tau1, tau2):
    """Return (R2/Rdac2, Rz2/R2) that give k2 and k3 with k1 = 1 for the given time constants.

    Rz2 is shared by both stage-2 inputs, so k3 = (Rz2/R2)(R2/Rdac2) tau1 tau2 and
    k2 = (Rz2/R2) tau2 + (R2/Rdac2) tau1. The larger root puts most of k2 on the DAC2
    path and leaves Rz2 small.
    """
    discriminant = k2 * k2 - 4.0 * k3
    if np.any(discriminant < 0.0):
        raise ValueError("k3 above k2^2/4 has no real Rz2 split")
    dac_term = (k2 + np.sqrt(discriminant)) / 2.0
    return dac_term / tau1, (k2 - dac_term) / tau2


def loop_coefficients(tau1, tau2, dac2_ratio, zero_ratio, rho=1.0):
    """Return (k2, k3) seen by the quantiser with k1 normalised to 1."""
    t1, t2 = rho * tau1, rho * tau2
    return zero_ratio * t2 + dac2_ratio * t1, zero_ratio * dac2_ratio * t1 * t2


def _advance(state, t0, t1, v, design, omega, amplitude):
    """Integrate both stages exactly from t0 to t1 with the DAC level v held."""
    x1, w = state
    tau1, tau2, ratio = design
    dt = t1 - t0
    first0 = -amplitude / omega * np.cos(omega * t0)
    first1 = -amplitude / omega * np.cos(omega * t1)
    second0 = -amplitude / omega**2 * np.sin(omega * t0)
    second1 = -amplitude / omega**2 * np.sin(omega * t1)
    area = x1 * dt + (second1 - second0 - first0 * dt - v * dt * dt / 2.0) / tau1
    x1 = x1 + (first1 - first0 - v * dt) / tau1
    w = w + (area - ratio * v * dt) / tau2
    return x1, w


def simulate(tau1, tau2, dac2_ratio, zero_ratio, delay, rho=1.0, amplitude=AMPLITUDE,
             signal_bin=SIGNAL_BIN, clocks=CLOCKS, settle=SETTLE, forced=None):
    """Clock-by-clock run of the two-integrator loop with ideal integrators.

    Stage 1 is x1' = (u - v) / tau1, stage 2 is x2 = (Rz2 + 1/(s C2)) (x1/R2 - v/Rdac2)
    in time normalised to T. Every RC product is scaled by rho, the ratios are not.
    Arguments broadcast to one batch of loops. The comparator samples x2 at each clock
    edge and the DAC follows delay periods later. With forced, the DAC follows the given
    levels instead of the comparator.
    """
    arrays = np.broadcast_arrays(*(np.atleast_1d(np.asarray(a, dtype=float)) for a in
                                   (tau1, tau2, dac2_ratio, zero_ratio, delay, rho, amplitude)))
    tau1, tau2, dac2_ratio, zero_ratio, delay, rho, amplitude = arrays
    if np.any(delay < 0.0) or np.any(delay >= 1.0):
        raise ValueError("DAC delay must lie in [0, 1) of a period")
    design = (rho * tau1, rho * tau2, dac2_ratio)
    omega = 2.0 * np.pi * signal_bin / clocks
    total = settle + clocks

    x1 = np.zeros(delay.shape)
    w = np.zeros(delay.shape)
    v = np.full(delay.shape, -VREF)
    bits = np.empty(delay.shape + (clocks,), dtype=np.int8)
    sampled = np.empty(delay.shape + (total,)) if forced is not None else None
    peak1 = np.zeros(delay.shape)
    peak2 = np.zeros(delay.shape)

    for n in range(total):
        # sample and decide
        x2 = w + zero_ratio * (x1 - dac2_ratio * v)
        if forced is None:
            new = np.where(x2 >= 0.0, VREF, -VREF)
        else:
            sampled[..., n] = x2
            new = np.full(delay.shape, forced[n] * VREF)
        if n >= settle:
            bits[..., n - settle] = np.where(new > 0.0, 1, -1)

        # hold the old level until the DAC moves
        x1, w = _advance((x1, w), n, n + delay, v, design, omega, amplitude)
        if n >= settle:
            peak1 = np.maximum(peak1, np.abs(x1))
            peak2 = np.maximum(peak2, np.abs(w + zero_ratio * (x1 - dac2_ratio * v)))
        v = new
        x1, w = _advance((x1, w), n + delay, n + 1.0, v, design, omega, amplitude)
        if n >= settle:
            peak1 = np.maximum(peak1, np.abs(x1))
            peak2 = np.maximum(peak2, np.abs(w + zero_ratio * (x1 - dac2_ratio * v)))

    return {"bits": bits, "peak1": peak1, "peak2": peak2, "sampled": sampled}


# loop with OTA bandwidth

def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series, for a batch of matrices."""
    matrix = np.asarray(matrix, dtype=float)
    norm = np.max(np.abs(matrix).sum(axis=-1))
    squarings = max(0, int(np.ceil(np.log2(max(norm, 1e-300)))) + 1)
    scaled = matrix / 2.0**squarings
    result = np.broadcast_to(np.eye(matrix.shape[-1]), matrix.shape).copy()
    term = result.copy()
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def lagged_system(tau1, tau2, dac2_ratio, zero_ratio, rho, lag1, lag2, omega, amplitude):
    """State matrix of the loop with each OTA's in-place response as a first-order lag.

    States: sine, cosine, stage-1 integral x1, OTA1 output y1, stage-2 integral w, OTA2
    output y2, and the DAC level v, held between updates. lag1 and lag2 are the OTA
    crossovers in radians per clock period.
    """
    count = np.size(lag1)
    a = np.zeros((count, 7, 7))
    t1, t2 = rho * tau1, rho * tau2
    a[:, 0, 1] = omega
    a[:, 1, 0] = -omega
    a[:, 2, 0] = amplitude / t1
    a[:, 2, 6] = -1.0 / t1
    a[:, 3, 2] = lag1
    a[:, 3, 3] = -lag1
    a[:, 4, 3] = 1.0 / t2
    a[:, 4, 6] = -dac2_ratio / t2
    a[:, 5, 4] = lag2
    a[:, 5, 3] = lag2 * zero_ratio
    a[:, 5, 6] = -lag2 * zero_ratio * dac2_ratio
    a[:, 5, 5] = -lag2
    return a


def simulate_lagged(tau1, tau2, dac2_ratio, zero_ratio, delay, rho=1.0, crossover1=np.inf,
                    crossover2=np.inf, amplitude=AMPLITUDE, signal_bin=SIGNAL_BIN,
                    clocks=CLOCKS, settle=SETTLE):
    """Clock-by-clock run of the loop with a first-order lag on each OTA's output.

    The crossovers are in Hz and do not scale with the RC product. An infinite crossover
    is taken as a lag a thousand times faster than the clock. The comparator samples
    OTA2's output at each clock edge and the DAC follows delay periods later.
    """
    arrays = np.broadcast_arrays(*(np.atleast_1d(np.asarray(a, dtype=float)) for a in
                                   (tau1, tau2, dac2_ratio, zero_ratio, delay, rho,
                                    crossover1, crossover2, amplitude)))
    tau1, tau2, dac2_ratio, zero_ratio, delay, rho, crossover1, crossover2, amplitude = arrays
    if np.any(delay < 0.0) or np.any(delay >= 1.0):
        raise ValueError("DAC delay must lie in [0, 1) of a period")
    if np.any(crossover1 <= 0.0) or np.any(crossover2 <= 0.0) or np.any(np.isnan(crossover1 + crossover2)):
        raise ValueError("OTA crossovers must be positive")
    lag1 = np.where(np.isinf(crossover1), 2.0 * np.pi * 1e3, 2.0 * np.pi * crossover1 / FS)
    lag2 = np.where(np.isinf(crossover2), 2.0 * np.pi * 1e3, 2.0 * np.pi * crossover2 / FS)
    omega = 2.0 * np.pi * signal_bin / clocks
    system = lagged_system(tau1, tau2, dac2_ratio, zero_ratio, rho, lag1, lag2, omega, amplitude)
    before = expm(system * delay[:, None, None])
    after = expm(system * (1.0 - delay)[:, None, None])
    total = settle + clocks

    # start the sine at zero phase, all integrators empty
    state = np.zeros((delay.size, 7))
    state[:, 1] = 1.0
    state[:, 6] = -VREF
    bits = np.empty((delay.size, clocks), dtype=np.int8)
    peak1 = np.zeros(delay.size)
    peak2 = np.zeros(delay.size)

    for n in range(total):
        new = np.where(state[:, 5] >= 0.0, VREF, -VREF)
        if n >= settle:
            bits[:, n - settle] = np.where(new > 0.0, 1, -1)
        state = np.einsum("bij,bj->bi", before, state)
        if n >= settle:
            peak1 = np.maximum(peak1, np.abs(state[:, 3]))
            peak2 = np.maximum(peak2, np.abs(state[:, 5]))
        state[:, 6] = new
        state = np.einsum("bij,bj->bi", after, state)
        if n >= settle:
            peak1 = np.maximum(peak1, np.abs(state[:, 3]))
            peak2 = np.maximum(peak2, np.abs(state[:, 5]))
    return {"bits": bits, "peak1": peak1, "peak2": peak2}


# spectrum

def sqnr_db(samples, signal_bin, fs=FS, bandwidth=BANDWIDTH, signal_halfwidth=1, dc_bins=2):
    """In-band signal-to-noise ratio of a coherent sine, Hann window, per row of samples."""
    x = np.asarray(samples, dtype=float)
    if x.ndim not in (1, 2) or x.shape[-1] < 64:
        raise ValueError("need at least 64 samples in a 1-D or 2-D array")
    if not np.all(np.isfinite(x)):
        raise ValueError("samples contain NaN or infinity")
    count = x.shape[-1]
    edge = int(np.floor(bandwidth * count / fs))
    if not dc_bins + 1 <= signal_bin - signal_halfwidth or signal_bin + signal_halfwidth > edge:
        raise ValueError(f"signal bin {signal_bin} does not lie inside the band")

    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(count) / count)
    spectrum = np.fft.rfft((x - x.mean(axis=-1, keepdims=True)) * window, axis=-1)
    power = np.abs(spectrum[..., : edge + 1]) ** 2

    signal = np.zeros(edge + 1, dtype=bool)
    signal[signal_bin - signal_halfwidth: signal_bin + signal_halfwidth + 1] = True
    noise = ~signal
    noise[:dc_bins] = False
    signal_power = power[..., signal].sum(axis=-1)
    noise_power = power[..., noise].sum(axis=-1)
    if np.any(noise_power <= 0.0) or np.any(signal_power <= 0.0):
        raise ValueError("signal or noise power is zero")
    return 10.0 * np.log10(signal_power / noise_power)


def worst_case(values, labels):
    """Return the lowest value and its label."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or values.size != len(labels):
        raise ValueError("values and labels must be non-empty and of equal length")
    if not np.all(np.isfinite(values)):
        raise ValueError("values contain NaN or infinity")
    index = int(np.argmin(values))
    return float(values[index]), labels[index]


# corner grid

def coherent_bin(clocks):
    """Odd bin near the 7.2 kHz test tone for a record of the given length."""
    bin_ = int(round(SIGNAL_BIN * clocks / CLOCKS))
    return bin_ if bin_ % 2 else bin_ + 1

def corner_grid(nominal_delay=NOMINAL_DELAY):
    """(rho, delay, OTA pair) points: RC spread, delay spread and both OTA speeds."""
    return [(rho, nominal_delay * rho * spread, pair) for rho in RHO_VALUES
            for spread in DELAY_SPREAD for pair in OTA_CROSSOVERS]


def grid_arrays(grid, repeat=1):
    rho = np.tile([g[0] for g in grid], repeat)
    delay = np.tile([g[1] for g in grid], repeat)
    crossover1 = np.tile([OTA_CROSSOVERS[g[2]][0] for g in grid], repeat)
    crossover2 = np.tile([OTA_CROSSOVERS[g[2]][1] for g in grid], repeat)
    return rho, delay, crossover1, crossover2


def sweep(tau1, tau2, dac2_ratio, zero_ratio, clocks=CLOCKS, grid=None):
    """Simulate one design over the corner grid, return rows of (rho, delay, pair, SQNR, peaks)."""
    grid = corner_grid() if grid is None else grid
    rho, delay, crossover1, crossover2 = grid_arrays(grid)
    signal_bin = coherent_bin(clocks)
    run = simulate_lagged(tau1, tau2, dac2_ratio, zero_ratio, delay, rho=rho,
                          crossover1=crossover1, crossover2=crossover2, clocks=clocks,
                          signal_bin=signal_bin)
    sqnr = sqnr_db(run["bits"], signal_bin)
    return [(grid[i][0], grid[i][1], grid[i][2], float(sqnr[i]), float(run["peak1"][i]),
             float(run["peak2"][i])) for i in range(len(grid))]


def search(k2_values, k3_values, tau1, tau2, clocks=CLOCKS):
    """Worst SQNR over the corner grid for each (k2, k3) candidate with the given time constants.

    A candidate whose OTA1 swing (per side) or stage-2 swing (differential) exceeds its
    limit anywhere on the grid scores minus infinity.
    """
    candidates = [(k2, k3) for k2 in k2_values for k3 in k3_values if k3 <= k2 * k2 / 4.0]
    grid = corner_grid()
    signal_bin = coherent_bin(clocks)
    worst = []
    for start in range(0, len(candidates), 32):
        chunk = candidates[start:start + 32]
        k2 = np.repeat([c[0] for c in chunk], len(grid))
        k3 = np.repeat([c[1] for c in chunk], len(grid))
        rho, delay, crossover1, crossover2 = grid_arrays(grid, len(chunk))
        dac2_ratio, zero_ratio = stage2_ratios(k2, k3, tau1, tau2)
        run = simulate_lagged(tau1, tau2, dac2_ratio, zero_ratio, delay, rho=rho,
                              crossover1=crossover1, crossover2=crossover2, clocks=clocks,
                              signal_bin=signal_bin)
        sqnr = sqnr_db(run["bits"], signal_bin).reshape(len(chunk), len(grid))

        # drop candidates whose swings leave the OTAs' output range
        peak1 = run["peak1"].reshape(len(chunk), len(grid)).max(axis=1) / 2.0
        peak2 = run["peak2"].reshape(len(chunk), len(grid)).max(axis=1)
        inside = (peak1 <= SWING1_LIMIT) & (peak2 <= SWING2_LIMIT)
        worst.extend(np.where(inside, sqnr.min(axis=1), -np.inf))
    return candidates, np.array(worst)


def main(argv):
    started = time.time()
    for delay in (0.5, NOMINAL_DELAY):
        k = pulse_invariant(delay)
        print(f"pulse-invariant (1 - z^-1)^2, delay {delay:.2f} T: "
              f"k1 = {k[0]:.4f}, k2 = {k[1]:.4f}, k3 = {k[2]:.4f}")
    print(f"stage 1 held at tau1 = {TAU1}, stage 2 at tau2 = {TAU2}; OTA crossovers "
          + ", ".join(f"{name} {a / 1e6:.1f} and {b / 1e6:.1f} MHz"
                      for name, (a, b) in OTA_CROSSOVERS.items()))

    # search coarse then fine
    fast = "--quick" in argv
    coarse_clocks = 2**13 if fast else 2**14
    k2_values = np.round(np.arange(1.2, 2.21, 0.1), 3)
    k3_values = np.round(np.arange(0.0, 0.61, 0.05), 3)
    print(f"coarse search: {len(k2_values)} x {len(k3_values)} candidates, {coarse_clocks} clocks")
    candidates, worst = search(k2_values, k3_values, TAU1, TAU2, clocks=coarse_clocks)
    best = candidates[int(np.argmax(worst))]
    print(f"  best coarse k2 = {best[0]:.2f}, k3 = {best[1]:.3f}, worst {worst.max():.1f} dB")

    k2_values = np.round(best[0] + np.arange(-0.1, 0.101, 0.025), 4)
    k3_values = np.unique(np.round(np.maximum(best[1] + np.arange(-0.1, 0.101, 0.025), 0.0), 4))
    print(f"fine search: {len(k2_values)} x {len(k3_values)} candidates, {CLOCKS} clocks")
    candidates, worst = search(k2_values, k3_values, TAU1, TAU2, clocks=CLOCKS)
    order = np.argsort(worst)[::-1]
    k2, k3 = candidates[int(order[0])]
    print(f"  chosen k2 = {k2:.4f}, k3 = {k3:.4f} (k1 = 1), worst {worst[order[0]]:.1f} dB")

    dac2_ratio, zero_ratio = (float(x) for x in stage2_ratios(k2, k3, TAU1, TAU2))
    print(f"R2/Rdac2 = {dac2_ratio:.6f}, Rz2/R2 = {zero_ratio:.6f}, "
          f"Rz2/Rdac2 = {zero_ratio * dac2_ratio:.6f}")
    check = loop_coefficients(TAU1, TAU2, dac2_ratio, zero_ratio)
    print(f"check at nominal RC: k2 = {check[0]:.4f}, k3 = {check[1]:.4f}")

    # sweep the chosen design
    print("sweep, -6 dBFS, bin %d (%.1f kHz), %d clocks, Hann:" % (
        SIGNAL_BIN, SIGNAL_BIN * FS / CLOCKS / 1e3, CLOCKS))
    print("   rho  delay/T  OTAs   SQNR dB   x1 peak/side V   x2 peak diff V")
    rows = sweep(TAU1, TAU2, dac2_ratio, zero_ratio)
    for rho, delay, pair, sqnr, peak1, peak2 in rows:
        print(f"  {rho:4.2f}   {delay:6.4f}  {pair:4s}   {sqnr:7.2f}      {peak1 / 2:6.3f}"
              f"          {peak2:6.3f}")
    value, where = worst_case([r[3] for r in rows], [r[:3] for r in rows])
    print(f"worst SQNR {value:.2f} dB at rho = {where[0]:.2f}, delay = {where[1]:.4f} T, "
          f"{where[2]} OTAs")
    print(f"OTA1 swing per side: {max(r[4] for r in rows) / 2:.3f} V worst, "
          f"stage 2 swing differential: {max(r[5] for r in rows):.3f} V worst")
    print(f"run time {time.time() - started:.0f} s")
    return 0


# DC input

def simulate_dc(tau1, tau2, dac2_ratio, zero_ratio, delay, level, clocks, rho=1.0):
    """Bits (1 or 0) of the ideal loop converting DC levels, one row a level, from empty integrators.

    level is the differential input in volts, held from the first clock. The decision
    made at clock n is bits[..., n]; the DAC follows it delay periods later.
    """
    level = np.atleast_1d(np.asarray(level, dtype=float))
    if not np.all(np.isfinite(level)):
        raise ValueError("DC level must be finite")
    if not 0.0 <= delay < 1.0:
        raise ValueError("DAC delay must lie in [0, 1) of a period")
    t1, t2 = rho * tau1, rho * tau2

    def advance(x1, w, v, dt):
        slope = (level - v) / t1
        area = x1 * dt + slope * dt * dt / 2.0
        return x1 + slope * dt, w + (area - dac2_ratio * v * dt) / t2

    x1 = np.zeros(level.shape)
    w = np.zeros(level.shape)
    v = np.full(level.shape, -VREF)
    bits = np.empty(level.shape + (clocks,), dtype=np.int8)
    for n in range(clocks):
        x2 = w + zero_ratio * (x1 - dac2_ratio * v)
        new = np.where(x2 >= 0.0, VREF, -VREF)
        bits[..., n] = new > 0.0
        x1, w = advance(x1, w, v, delay)
        v = new
        x1, w = advance(x1, w, v, 1.0 - delay)
    return bits


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
