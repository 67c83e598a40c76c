# Molvex

Molvex is a second-order, single-bit, continuous-time delta-sigma modulator for the bridge front
end of an industrial pressure sensor. It converts a ±0.8 V differential input across a 40 kHz band
into a 10.24 MHz bitstream (OSR 128), and is built in SKY130 on 1.8 V devices for a 1.62 V to
1.98 V supply and -40 °C to 85 °C. The bench supplies the clock, a 10 µA bias current and the
0.8 V DAC reference. A test input shorts the modulator's input to its common mode so that a
production tester can screen offset.

```
            TEST  VCM                                        CLK rise      CLK rise + 0.1 T
              |    |                                            |                 |
INP --1k--+--------------+       +--------+       +---------+     +------------+  D  +-----+
          | input_switch |--Rin->| ota1   |--R2-->| ota2    |---->| comparator |---->| dac |--+--> BIT
INN --1k--+--------------+       | C1     |       | Rz2+C2  |     | StrongARM  |     | DFF |  |
                                 +--------+       +---------+     +------------+     +-----+  |
                                      ^ Rdac1          ^ Rdac2                    VREF/VSS    |
                                      +------ DAC1 ----+------ DAC2 <-------------------------+
```

The loop filter is a cascade of two active-RC integrators with distributed feedback. The
comparator decides on the rising clock edge, and a flip-flop in the DAC block retimes the bit
about 0.1 T later from an RC delay made of the same resistor and capacitor types as the loop,
so the excess loop delay follows the loop's own RC spread. Rz2 in series with C2 is the direct
path that compensates that delay. Input, first virtual ground and DAC all sit at
VCM = VREF/2 = 0.4 V, so resistor mismatch adds no offset through common-mode current.

## Sizing

The resistors and capacitors come from noise-shaping-aware sizing after L. de Lamarre,
M.-M. Louërat and A. Kaiser, *Optimizing Resistances and Capacitances of a Continuous-Time ΣΔ
ADC* (Sections II to IV). Each integrator's resistor noise is weighted by its transfer ratio to
the input, stage 2 by 2πf/(a1·fs), and the budget is split for the smallest C1 + C2. The
capacitor floor follows D. Strle, *Capacitor-Area and Power-Consumption Optimization of High
Order Δ-Σ Modulators* (Section 2). `model/loop.py` chooses the loop coefficients for the best
worst-case SQNR over the kit's RC spread (0.72 to 1.34 of nominal) and the delay spread, and
`model/allocate.py` turns them into component values.

The values below are the ones `make allocation` prints.

| Element | Value | Drawn as |
|---|---|---|
| Rin (with the 1 kΩ source and the switch) | 46.53 kΩ | 4 units, 4 µm × 138.77 µm |
| Rdac1 (with the DAC switch) | 46.53 kΩ | 4 units, 4 µm × 141.78 µm |
| C1 | 9.14 pF | 4 MIM units, 33.81 µm square |
| R2 | 199.9 kΩ | 10 sections, 0.35 µm × 19.10 µm |
| Rdac2 | 580.6 kΩ | 10 sections, 0.35 µm × 57.29 µm |
| Rz2 | 10.88 kΩ | 0.35 µm × 9.96 µm |
| C2 | 1.35 pF | 2 MIM units, 18.34 µm square |

C2 is set by the delay of the narrow stage-2 resistors, not by noise. Their body capacitance
would otherwise delay the current they deliver by RC/6, so C2 is raised until Rdac2 stays
within 0.02 T.

## Blocks

| Block | Source | Ports |
|---|---|---|
| ota1, ota2 | xschem | VDD VSS INP INN OUTP OUTN VOCM IB SENSEP SENSEN |
| comparator | xschem | VDD VSS INP INN CLK Q QB |
| dac | xschem | VDD VSS VREF CLK D BIT DAC1P DAC1N DAC2P DAC2N |
| input_switch | xschem | VDD VSS INP INN OUTP OUTN VCM TEST |
| bias | SPICE | VDD VSS IBIAS VREF VCM VOCM1 IB1 IB2 |
| integrator1 | SPICE | VDD VSS INP INN DAC1P DAC1N OUTP OUTN VOCM VCM TEST IB OTAP OTAN SUMP SUMN |
| integrator2 | SPICE | VDD VSS INP INN DAC2P DAC2N OUTP OUTN VOCM IB OTAP OTAN SUMP SUMN |
| modulator | SPICE | VDD VSS INP INN VREF VCM IBIAS CLK TEST BIT |

SENSEP and SENSEN are the ends of each OTA's common-mode sense resistors, and OTAP and OTAN are
each OTA's own outputs. The modulator ties them to the load side of the outputs. They are
separate ports so that a stability bench can break both the differential and the common-mode
loop between an OTA and everything it drives. SUMP and SUMN are the virtual grounds, brought
out for the benches that hold the DC point. The schematics in `xschem/` are the design source.
Their first placement was written by a script, and they are edited as schematics since.
Estimated wire loads live in `spice/wires/`, one file a block.

## Results

All figures below come from `signoff run signoff/molvex.toml` on commit 52433cd, simulated
on the schematics (no layout is drawn yet) at the four sign-off corners: tt (1.8 V, 27 °C),
ss_cold (1.62 V, -40 °C), ss_hot (1.62 V, 85 °C) and ff_cold (1.98 V, -40 °C), with the
passives at their matching corners. Each figure is the worst over those corners and over the
row's inputs, and the mismatch rows use 40 fixed-seed samples at tt. The noise figure is a
.noise estimate of the loop filter with its DC points held, because ngspice has no periodic
noise analysis.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Ones-density error at ±0.2 V, typical | at most 16 mV | 1.19 mV | tt, +0.2 V |
| Ones-density error at ±0.2 V, every corner | at most 16 mV | 3.37 mV | ss_cold, +0.2 V |
| Start-up from the supply ramp | at most 6.25 µs | 2.13 µs | ss_hot, -0.2 V |
| Supply current | at most 1.0 mA | 0.478 mA | tt |
| First-integrator loop phase margin | at least 55° | 69.2° | ff_cold |
| First-integrator common-mode phase margin | at least 45° | 58.3° | ff_cold |
| Second-integrator loop phase margin | at least 55° | 71.3° | ff_cold |
| Second-integrator common-mode phase margin | at least 45° | 62.1° | ff_cold |
| First-integrator input offset, 3σ | at most ±4.5 mV (stretch ±3 mV) | -2.14 to 2.45 mV | tt, 40 samples |
| Rin/Rdac1 ratio error, 3σ | at most ±0.5 % | -0.09 to 0.19 % | tt, 40 samples |
| Input-referred noise, 100 Hz to 40 kHz (estimate) | at most 25 µVrms | 16.6 µVrms | ss_hot |
| Lowest OTA1 output while converting (own row) | at least 0.2 V | 0.223 V | ff_cold, -0.2 V |
| Lowest OTA2 output while converting (own row) | at least 0.2 V | 0.326 V | ff_cold, -0.2 V |

The last two rows are the project's own. They keep each OTA's output devices out of triode,
where the gain would collapse at the swing peaks. The model rows (SNDR and its agreement with the transistors), the self-test logic, its
co-simulation and its flow are not built yet. They stand in `signoff/pending`, so the
sign-off ends `SIGNOFF OPEN`. The behavioural loop alone (`python3 model/loop.py`, ideal
integrators, 2^15 clocks) gives a worst SQNR of 83.6 dB at -6 dBFS over the RC and delay
spread. That is not the SNDR row, which needs the model with the corner's block parameters.

## Running

You need the sign-off command `signoff`, ngspice 45, xschem 3.4, the SKY130 PDK (`sky130A`)
under `$PDK_ROOT`, GNU make, and Python 3.11 with numpy. `.ci/run` installs pytest from PyPI.
`signoff` is the project's sign-off: only a run whose last line reads `SIGNOFF PASS` is signed
off. A run that ends `SIGNOFF OPEN` has failed only on the rows listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the schematics and converts -0.2 V and +0.2 V at typical, printing the ones density |
| `make test` | runs the Python tests and the whole `signoff run signoff/molvex.toml` |
| `make allocation` | prints the resistor and capacitor allocation |
| `make coefficients` | reruns the loop coefficient search (about 25 s) |

One `signoff sim signoff/molvex.toml BENCH --corner tt` runs a single bench at one corner.

| Folder | Contents |
|---|---|
| `xschem/` | the five analog blocks |
| `spice/` | bias, integrators, modulator and wire loads |
| `benches/` | ngspice decks, one a row family |
| `model/` | loop coefficients and allocation |
| `tests/` | Python tests, their cases and the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the design notes |
