#!/usr/bin/env python3
# Molvex resistor and capacitor allocation

import math
import sys
import tomllib

import numpy as np

BOLTZMANN = 1.380649e-23

# res_high_po geometry terms of the kit's subcircuit (um)
LENGTH_EXTENSION = 0.247
HEAD_WIDTH_EXTENSION = 0.1558
NARROW_WIDTH = 0.69
NARROW_SLOPE = 0.0672
FIELD_EXTENSION = 2.08

SCHEMA = {
    "clock": {"fs": "positive"},
    "band": {"bandwidth": "positive", "low_edge": "nonnegative"},
    "loop": {"k1": "positive", "k2": "positive", "k3": "nonnegative", "tau1": "positive",
             "tau2": "positive", "input_ratio": "positive", "dac2_ratio": "positive",
             "zero_ratio": "nonnegative"},
    "signal": {"full_scale": "positive"},
    "environment": {"temperature": "celsius"},
    "noise": {"stage1_resistors": "positive", "stage2": "positive",
              "stage2_resistor_share": "fraction", "ota1": "positive"},
    "input": {"source_resistance": "nonnegative", "switch_resistance": "nonnegative",
              "dac1_switch_resistance": "nonnegative", "dac2_switch_resistance": "nonnegative",
              "ota1_input_capacitance": "nonnegative"},
    "ota1": {"crossover": "positive"},
    "capacitor": {"floor": "positive", "stage2_delay": "positive", "mim_density": "positive",
                  "mim_edge": "nonnegative", "c1_units": "count", "c2_units": "count"},
    "resistor": {"sheet": "positive", "head": "nonnegative", "width_correction": "number",
                 "body_mismatch": "nonnegative", "head_mismatch": "nonnegative",
                 "matched_width": "positive", "matched_units": "count",
                 "ratio_budget": "positive", "stage2_width": "positive",
                 "field_capacitance": "positive"},
}

# widths that the layout generator draws, checked apart from the numeric keys
DRAWN_WIDTHS_KEY = "resistor.drawn_widths"


class AllocationError(ValueError):
    pass


# input checks

def check_config(raw, source="configuration"):
    """Return a validated copy of the nested configuration, naming the first bad key."""
    config = {}
    for section, keys in SCHEMA.items():
        table = raw.get(section)
        if not isinstance(table, dict):
            raise AllocationError(f"{source}: missing table [{section}]")
        config[section] = {}
        for key, kind in keys.items():
            name = f"{section}.{key}"
            if key not in table:
                raise AllocationError(f"{source}: missing key {name}")
            value = table[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise AllocationError(f"{source}: {name} must be a number, got {value!r}")
            value = float(value)
            if not math.isfinite(value):
                raise AllocationError(f"{source}: {name} must be finite, got {value}")
            if kind == "positive" and value <= 0.0:
                raise AllocationError(f"{source}: {name} must be positive, got {value}")
            if kind == "nonnegative" and value < 0.0:
                raise AllocationError(f"{source}: {name} must not be negative, got {value}")
            if kind == "fraction" and not 0.0 < value <= 1.0:
                raise AllocationError(f"{source}: {name} must lie in (0, 1], got {value}")
            if kind == "celsius" and value <= -273.15:
                raise AllocationError(f"{source}: {name} is below absolute zero")
            if kind == "count" and (value < 1 or value != int(value)):
                raise AllocationError(f"{source}: {name} must be a whole number >= 1")
            config[section][key] = value

    config["resistor"]["drawn_widths"] = check_widths(raw["resistor"].get("drawn_widths"), source)
    if not any(abs(config["resistor"]["stage2_width"] - w) < 1e-9
               for w in config["resistor"]["drawn_widths"]):
        raise AllocationError(f"{source}: resistor.stage2_width "
                              f"{config['resistor']['stage2_width']} is not one of {DRAWN_WIDTHS_KEY}")

    band = config["band"]
    if band["low_edge"] >= band["bandwidth"]:
        raise AllocationError(f"{source}: band.low_edge must lie below band.bandwidth")
    loop = config["loop"]
    if abs(loop["k1"] - 1.0) > 1e-9:
        raise AllocationError(f"{source}: loop.k1 must be normalised to 1")
    k2 = loop["zero_ratio"] * loop["tau2"] + loop["dac2_ratio"] * loop["tau1"]
    k3 = loop["zero_ratio"] * loop["dac2_ratio"] * loop["tau1"] * loop["tau2"]
    if abs(k2 - loop["k2"]) > 1e-3 * loop["k2"] or abs(k3 - loop["k3"]) > 1e-3 * max(loop["k3"], 1e-3):
        raise AllocationError(f"{source}: loop.k2 and loop.k3 ({loop['k2']}, {loop['k3']}) do not "
                              f"follow from tau1, tau2 and the stage-2 ratios ({k2:.4f}, {k3:.4f})")
    return config


def check_widths(value, source):
    if value is None:
        raise AllocationError(f"{source}: missing key {DRAWN_WIDTHS_KEY}")
    if not isinstance(value, list) or not value:
        raise AllocationError(f"{source}: {DRAWN_WIDTHS_KEY} must be a list of widths, got {value!r}")
    widths = []
    for width in value:
        if isinstance(width, bool) or not isinstance(width, (int, float)) \
                or not math.isfinite(width) or width <= 0.0:
            raise AllocationError(f"{source}: {DRAWN_WIDTHS_KEY} holds {width!r}, not a positive width")
        widths.append(float(width))
    return sorted(widths)


def load(path):
    try:
        with open(path, "rb") as handle:
            raw = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise AllocationError(f"{path}: {error}") from error
    return check_config(raw, str(path))


# transfer ratios and integrals

def band_grid(config, points=20001):
    return np.linspace(config["band"]["low_edge"], config["band"]["bandwidth"], points)


def integrate(values, frequency):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(frequency)) / 2.0)


def transfer_ratio(stage, frequency, config):
    """|H_i/H_1| from a stage's input to the modulator input."""
    if stage == 1:
        return np.ones_like(frequency)
    a1 = 1.0 / config["loop"]["tau1"]
    return 2.0 * np.pi * frequency / (a1 * config["clock"]["fs"])


# capacitance split

def split_budget(weights, factors, budget, floor, caps):
    """Minimise sum(C_i) with C_i = weights_i * factors_i / (b_i * budget) and sum(b_i) = 1.

    Stages whose optimum falls under their own capacitor floor are held at the floor, and stages
    whose share would exceed their own cap are held at the cap. The rest share what is left
    in proportion to sqrt(weights_i * factors_i).
    """
    products = np.asarray(weights, dtype=float) * np.asarray(factors, dtype=float)
    count = len(products)
    floor = np.broadcast_to(np.asarray(floor, dtype=float), (count,))
    fixed = {}
    for _ in range(2 * count + 1):
        free = [i for i in range(count) if i not in fixed]
        remaining = budget - sum(fixed.values())
        if remaining <= 0.0:
            raise AllocationError("noise budget is used up by stages held at their floor or cap")
        roots = np.sqrt(products[free])
        shares = {i: remaining * roots[j] / roots.sum() for j, i in enumerate(free)}
        changed = False
        for i in free:
            capacitance = products[i] / shares[i]
            if capacitance < floor[i]:
                fixed[i] = products[i] / floor[i]
                changed = True
            elif shares[i] > caps[i]:
                fixed[i] = caps[i]
                changed = True
        if not changed:
            fixed.update(shares)
            break
    powers = np.array([fixed[i] for i in range(count)])
    return powers / budget, products / powers


# resistor geometry

def effective_width(width, config):
    return (width + config["resistor"]["width_correction"]
            - NARROW_SLOPE * max(NARROW_WIDTH - width, 0.0))


def unit_length(resistance, width, config):
    """Drawn length of one res_high_po device of the given width and resistance."""
    resistor = config["resistor"]
    weff = effective_width(width, config)
    head = resistor["head"] / (weff + HEAD_WIDTH_EXTENSION)
    length = (resistance - head) * weff / resistor["sheet"] - LENGTH_EXTENSION
    if length <= 0.0:
        raise AllocationError(f"{resistance:.0f} ohm is too short for a {width} um device")
    return length


def unit_sigma(resistance, width, config):
    """Absolute mismatch sigma of one device from the body and head terms."""
    resistor = config["resistor"]
    weff = effective_width(width, config)
    leff = unit_length(resistance, width, config) + LENGTH_EXTENSION
    head = resistor["head"] / (weff + HEAD_WIDTH_EXTENSION)
    body = resistance - head
    body_sigma = body * resistor["body_mismatch"] / math.sqrt(weff * leff)
    head_sigma = head * resistor["head_mismatch"] / math.sqrt(weff + HEAD_WIDTH_EXTENSION)
    return math.hypot(body_sigma, head_sigma)


def ratio_sigma(first, second, units, width, config):
    """Relative sigma of first/second, each drawn as units equal devices in series."""
    parts = []
    for total in (first, second):
        sigma = math.sqrt(units) * unit_sigma(total / units, width, config)
        parts.append(sigma / total)
    return math.hypot(*parts)


def matched_array(first, second, config):
    """Narrowest drawn width, at least the matched minimum, that meets the ratio budget."""
    resistor = config["resistor"]
    units = int(resistor["matched_units"])
    for width in resistor["drawn_widths"]:
        if width < resistor["matched_width"]:
            continue
        sigma = ratio_sigma(first, second, units, width, config)
        if sigma * 3.0 <= resistor["ratio_budget"]:
            return units, width, 3.0 * sigma
    raise AllocationError("no drawn width at or above the matched minimum meets the ratio budget")


def mim_side(capacitance, units, config):
    """Drawn side of each square cap_mim_m3_1 unit, the kit's edge growth included."""
    capacitor = config["capacitor"]
    effective = math.sqrt(capacitance / units / capacitor["mim_density"])
    side = effective - capacitor["mim_edge"]
    if side <= 0.0:
        raise AllocationError(f"{capacitance * 1e12:.3g} pF in {units} units is below one MIM edge")
    return side


def distributed_delay(resistance, width, config):
    """Delay of a res_high_po line driving a virtual ground, RC/6 with the kit's body capacitance."""
    weff = effective_width(width, config)
    length = unit_length(resistance, width, config)
    return resistance * config["resistor"]["field_capacitance"] * weff * (length + FIELD_EXTENSION) / 6.0


def largest_resistance(width, delay, config):
    """Largest resistance of the given width whose distributed delay stays within delay."""
    low, high = 1e3, 1e12
    if distributed_delay(low, width, config) > delay:
        raise AllocationError(f"even 1 kohm at {width} um exceeds the stage-2 delay limit")
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if distributed_delay(middle, width, config) <= delay else (low, middle)
    return low


# allocation

def allocate(config):
    fs = config["clock"]["fs"]
    loop = config["loop"]
    noise = config["noise"]
    kelvin = config["environment"]["temperature"] + 273.15
    thermal = 4.0 * BOLTZMANN * kelvin
    frequency = band_grid(config)
    span = frequency[-1] - frequency[0]

    # weight each stage by its transfer ratio
    weights = [integrate(transfer_ratio(i, frequency, config) ** 2, frequency) for i in (1, 2)]
    taus = [loop["tau1"], loop["tau2"]]
    gains = [loop["input_ratio"], loop["dac2_ratio"]]
    # differential density times C: 2 sides x 4kT R (1 + k/a), R = tau / (C fs)
    factors = [2.0 * thermal * taus[i] * (1.0 + gains[i]) / fs for i in (0, 1)]

    # split the pooled resistor budget
    stage2_cap = noise["stage2_resistor_share"] * noise["stage2"] ** 2
    budget = noise["stage1_resistors"] ** 2 + stage2_cap

    # The stage-2 resistors are long and narrow, so their body capacitance delays the
    # current they deliver. C2 is raised until the largest of them stays within the limit.
    floor = config["capacitor"]["floor"]
    narrow = config["resistor"]["stage2_width"]
    delay_limit = config["capacitor"]["stage2_delay"] / fs
    widest = loop["tau2"] / fs * max(1.0, 1.0 / loop["dac2_ratio"])
    c2_floor = max(floor, widest / largest_resistance(narrow, delay_limit, config))
    shares, capacitances = split_budget(weights, factors, budget, [floor, c2_floor],
                                        [budget, stage2_cap])
    c1, c2 = capacitances

    r1 = loop["tau1"] / (c1 * fs)
    rdac1 = r1 / loop["input_ratio"]
    r2 = loop["tau2"] / (c2 * fs)
    rdac2 = r2 / loop["dac2_ratio"]
    rz2 = loop["zero_ratio"] * r2
    rin_drawn = r1 - config["input"]["source_resistance"] - config["input"]["switch_resistance"]
    if rin_drawn <= 0.0:
        raise AllocationError("source and switch resistance exceed R1")
    rdac1_drawn = rdac1 - config["input"]["dac1_switch_resistance"]
    rdac2_drawn = rdac2 - config["input"]["dac2_switch_resistance"]
    if min(rdac1_drawn, rdac2_drawn) <= 0.0:
        raise AllocationError("a DAC switch resistance exceeds its Rdac")

    stage1_power = weights[0] * 2.0 * thermal * r1 * (1.0 + loop["input_ratio"])
    stage2_power = weights[1] * 2.0 * thermal * r2 * (1.0 + loop["dac2_ratio"])

    # Rz2 reaches x1 through s R2 C2 / (1 + s Rz2 C2), then the stage-2 ratio
    omega = 2.0 * np.pi * frequency
    zero_gain = (omega * r2 * c2) ** 2 / (1.0 + (omega * rz2 * c2) ** 2)
    zero_power = integrate(transfer_ratio(2, frequency, config) ** 2 * zero_gain, frequency) \
        * 2.0 * thermal * rz2

    # OTA limits from their noise gains
    cin = config["input"]["ota1_input_capacitance"]
    gain1 = (1.0 + r1 / rdac1) ** 2 + (omega * r1 * (c1 + cin)) ** 2
    ota1_density = noise["ota1"] / math.sqrt(integrate(gain1, frequency))
    gain2 = ((1.0 + r2 / rdac2) ** 2 + (omega * r2 * c2) ** 2) * transfer_ratio(2, frequency, config) ** 2
    ota2_power = noise["stage2"] ** 2 - stage2_power - zero_power
    if ota2_power <= 0.0:
        raise AllocationError("stage-2 resistors leave no noise for OTA2")
    ota2_density = math.sqrt(ota2_power / integrate(gain2, frequency))

    feedback = c1 / (c1 + cin)
    units, width, ratio3 = matched_array(rin_drawn, rdac1_drawn, config)

    return {
        "temperature_k": kelvin, "weights": weights, "shares": shares, "budget": budget,
        "c1": c1, "c2": c2, "r1": r1, "rdac1": rdac1, "r2": r2, "rdac2": rdac2, "rz2": rz2,
        "rin_drawn": rin_drawn, "stage1_noise": math.sqrt(stage1_power),
        "stage2_noise": math.sqrt(stage2_power), "zero_noise": math.sqrt(zero_power),
        "feedback": feedback, "ota1_unity": config["ota1"]["crossover"] * fs / feedback,
        "ota1_density": ota1_density, "ota1_rms": ota1_density * math.sqrt(span),
        "ota2_density": ota2_density, "ota2_rms": ota2_density * math.sqrt(span),
        "ota2_input_rms": math.sqrt(ota2_power),
        "units": units, "width": width, "ratio_3sigma": ratio3,
        "rin_unit_length": unit_length(rin_drawn / units, width, config),
        "rdac1_drawn": rdac1_drawn, "rdac2_drawn": rdac2_drawn,
        "rdac1_unit_length": unit_length(rdac1_drawn / units, width, config),
        "r2_section_length": unit_length(r2 / 10.0, narrow, config),
        "rdac2_section_length": unit_length(rdac2_drawn / 10.0, narrow, config),
        "narrow_width": narrow,
        "r2_length": unit_length(r2, narrow, config),
        "rdac2_length": unit_length(rdac2, narrow, config),
        "rz2_length": unit_length(rz2, narrow, config) if rz2 > 0.0 else 0.0,
        "c2_floor": c2_floor,
        "c1_units": int(config["capacitor"]["c1_units"]), "c2_units": int(config["capacitor"]["c2_units"]),
        "c1_unit_side": mim_side(c1, config["capacitor"]["c1_units"], config),
        "c2_unit_side": mim_side(c2, config["capacitor"]["c2_units"], config),
        "r2_delay": distributed_delay(r2, narrow, config),
        "rdac2_delay": distributed_delay(rdac2, narrow, config),
    }


def report(config, result):
    fs = config["clock"]["fs"]
    noise = config["noise"]
    full_scale = config["signal"]["full_scale"]
    total = math.sqrt(result["stage1_noise"] ** 2 + result["stage2_noise"] ** 2
                      + result["zero_noise"] ** 2)
    lines = [
        f"band {config['band']['low_edge']:.0f} Hz to {config['band']['bandwidth'] / 1e3:.1f} kHz, "
        f"fs {fs / 1e6:.2f} MHz, {result['temperature_k']:.2f} K",
        f"transfer integrals: m11 = {result['weights'][0]:.4g} Hz, m21 = {result['weights'][1]:.4g} Hz",
        f"pooled resistor budget {math.sqrt(result['budget']) * 1e6:.2f} uVrms "
        f"(stage 1 {noise['stage1_resistors'] * 1e6:.1f}, stage-2 share "
        f"{math.sqrt(noise['stage2_resistor_share']) * noise['stage2'] * 1e6:.2f})",
        f"split b1 = {result['shares'][0]:.5f}, b2 = {result['shares'][1]:.5f}",
        "",
        "element   value",
        f"R1        {result['r1'] / 1e3:9.3f} kohm  (Rin total, source and switch included)",
        f"Rin       {result['rin_drawn'] / 1e3:9.3f} kohm  (drawn)",
        f"Rdac1     {result['rdac1'] / 1e3:9.3f} kohm  ({result['rdac1_drawn'] / 1e3:.3f} kohm drawn)",
        f"C1        {result['c1'] * 1e12:9.3f} pF",
        f"R2        {result['r2'] / 1e3:9.3f} kohm",
        f"Rdac2     {result['rdac2'] / 1e3:9.3f} kohm  ({result['rdac2_drawn'] / 1e3:.3f} kohm drawn)",
        f"Rz2       {result['rz2'] / 1e3:9.3f} kohm",
        f"C2        {result['c2'] * 1e12:9.3f} pF",
        f"C1 + C2   {(result['c1'] + result['c2']) * 1e12:9.3f} pF (per side)",
        "",
        f"stage-1 resistor noise   {result['stage1_noise'] * 1e6:7.3f} uVrms at the input",
        f"stage-2 resistor noise   {result['stage2_noise'] * 1e6:7.3f} uVrms at the input",
        f"Rz2 noise                {result['zero_noise'] * 1e6:7.3f} uVrms at the input",
        f"all resistors            {total * 1e6:7.3f} uVrms, "
        f"SNR {20 * math.log10(full_scale / math.sqrt(2) / total):.1f} dB at full scale",
        "",
        f"OTA1 feedback factor C1/(C1 + Cin) = {result['feedback']:.3f} "
        f"(Cin {config['input']['ota1_input_capacitance'] * 1e12:.1f} pF), unity gain "
        f">= {result['ota1_unity'] / 1e6:.1f} MHz for a {config['ota1']['crossover']} fs crossover",
        f"OTA1 noise limit {result['ota1_density'] * 1e9:.2f} nV/rtHz thermal, "
        f"{result['ota1_rms'] * 1e6:.2f} uVrms at OTA1 ({noise['ota1'] * 1e6:.1f} uVrms at the input)",
        f"OTA2 noise limit {result['ota2_density'] * 1e9:.1f} nV/rtHz thermal, "
        f"{result['ota2_rms'] * 1e6:.1f} uVrms at OTA2 ({result['ota2_input_rms'] * 1e6:.2f} uVrms "
        "at the input)",
        "",
        f"Rin and Rdac1: {result['units']} units each, W = {result['width']:.2f} um, "
        f"L = {result['rin_unit_length']:.2f} um (Rin) and {result['rdac1_unit_length']:.2f} um (Rdac1)",
        f"Rin/Rdac1 ratio 3 sigma {result['ratio_3sigma'] * 100:.3f} % "
        f"(budget {config['resistor']['ratio_budget'] * 100:.2f} %)",
        f"W = {result['narrow_width']:.2f} um: R2 L = {result['r2_length']:.1f} um, "
        f"Rdac2 L = {result['rdac2_length']:.1f} um, Rz2 L = {result['rz2_length']:.1f} um",
        f"in ten sections: R2 L = {result['r2_section_length']:.2f} um, "
        f"Rdac2 L = {result['rdac2_section_length']:.2f} um each",
        f"C1: {result['c1_units']:d} MIM units a side, {result['c1_unit_side']:.2f} um square; "
        f"C2: {result['c2_units']:d} units a side, {result['c2_unit_side']:.2f} um square",
        f"stage-2 distributed delay: R2 {result['r2_delay'] * fs:.4f} T, Rdac2 "
        f"{result['rdac2_delay'] * fs:.4f} T (C2 floor {result['c2_floor'] * 1e12:.3f} pF)",
    ]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 1:
        print("usage: allocate.py ALLOCATION.toml", file=sys.stderr)
        return 2
    try:
        config = load(argv[0])
        result = allocate(config)
    except (OSError, AllocationError) as error:
        print(f"allocate: {error}", file=sys.stderr)
        return 1
    print(report(config, result))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
