# Molvex datasheet

Molvex is a second-order, single-bit, continuous-time delta-sigma modulator for the bridge
front end of an industrial pressure sensor. You feed it the front end's differential output,
a 10.24 MHz clock, a 10 µA bias current and a 0.8 V reference, and it returns a bitstream whose
ones density follows the input across a 40 kHz band (oversampling ratio 128). Full scale is
±0.8 V differential. The IP is built in SKY130 on 1.8 V devices. A test input shorts the input
to its common mode, and the self-test counter beside the modulator turns the resulting
bitstream into an offset count that a production tester can read and judge.

## Block diagram

```
            TEST  VCM                                        CLK rise      CLK rise + 0.1 T
              |    |                                            |                 |
INP --1k--+--------------+       +--------+       +---------+     +------------+  D  +-----+
          | input_switch |--Rin->| ota1   |--R2-->| ota2    |---->| comparator |---->| dac |--+--> BIT
INN --1k--+--------------+       | C1     |       | Rz2+C2  |     | StrongARM  |     | DFF |  |
                                 +--------+       +---------+     +------------+     +-----+  |
                                      ^ Rdac1          ^ Rdac2                    VREF/VSS    |
                                      +------ DAC1 ----+------ DAC2 <-------------------------+
                                                                                              |
                                    selftest (clk, rst_n, test, window_low/high, shift) <-----+
```

Two active-RC integrators with distributed feedback form the loop filter. The comparator
decides on each rising clock edge, and a sense-amplifier flip-flop in the DAC retimes the
decision about 0.1 T later from an RC delay of the same resistor and capacitor types as the
loop, so the loop delay tracks the loop's own RC spread. Rz2 in series with C2 is the direct
path that compensates this delay. The 1 kΩ resistors at the inputs are the source impedance of
the bridge-and-gain front end and are not part of the IP, but the sizing counts them as part
of Rin.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | analog and DAC supply |
| INP, INN | input | 0.4 V common mode, ±0.8 V differential full scale | signal input, to be driven through about 1 kΩ a side |
| VREF | input | 0.8 V, about 15 µA | DAC reference, also sets VCM = VREF/2, see Reference input |
| VCM | output | 0.4 V | input common mode for the front end, 50 kΩ source impedance (100 kΩ of the VREF ladder above it and 100 kΩ below), 2 pF load |
| IBIAS | input | 10 µA into the pin | bias current |
| CLK | input | 0 to VDD, 10.24 MHz, 50 % duty | modulator clock |
| TEST | input | 0 to VDD | high shorts the input to VCM (test mode) |
| BIT | output | 0 to VDD | bitstream, changes about 10 ns after each rising CLK, 20 fF load |

The self-test counter is synthesised from `rtl/selftest.sv` and sits in the digital domain
beside the modulator.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | modulator clock, BIT is sampled on its rising edge |
| rst_n | in | 1 | reset, active low, asserted asynchronously and released through two flip-flops |
| test | in | 1 | test mode, low holds the counter cleared; change it only while rst_n is low |
| bit_in | in | 1 | the modulator's BIT |
| window_low | in | 13 | lowest passing count, 2038 for the ±4.5 mV offset limit |
| window_high | in | 13 | highest passing count, 2058 for the ±4.5 mV offset limit |
| shift | in | 1 | after done, shifts the result out one place a clock while high |
| sdo | out | 1 | serial result, the count MSB first, then the pass flag |
| done | out | 1 | high from exactly 2 + 64 + 4096 clocks after reset release until test falls or reset |
| pass | out | 1 | window_low ≤ count ≤ window_high |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | °C |
| Clock frequency | | 10.24 | | MHz |
| Reference VREF | | 0.8 | | V |
| Reference source impedance, DC to 80 kHz | | | 100 | Ω |
| Reference decoupling at the board | 100 | | | nF |
| Bias current IBIAS | | 10 | | µA |
| Source impedance, each input | | 1 | | kΩ |
| Signal band | | | 40 | kHz |

## Reference input

VREF sets the DAC's full scale and, through the bias ladder, VCM. With no bit change the pin
draws about 13 µA at tt (9 µA through the DAC's resistors and 4 µA through the ladder), and
each DAC bit change draws a further charge of about 0.3 pC within a nanosecond. Five MIM units on chip
(11.5 pF, in the bias block) hold the pin through each change. Because the rate of bit changes
follows the signal (about 0.78 changes a clock near zero input and 0.5 at ±0.4 V), so does the
mean current, and a source impedance in the signal band turns it into distortion.

Feed VREF from a source of at most 100 Ω from DC to 80 kHz, with at least 100 nF at the board.
Bring VREF up and let the board node settle before the supply ramps. A reference that ramps with
the supply first charges the board capacitor through its source resistance (10 µs at 100 Ω and
100 nF), and the start-up time and the first conversion assume it has settled.
Every testbench feeds VREF this way: 0.8 V through 100 Ω to a board node with 100 nF to ground,
then 1 Ω of package to the pin, with the board reference up before the supply ramps.

The figures of this section and the next come from single-bench runs (`signoff sim`) on the
circuit of commit d71e882, whose first core still had its earlier layout, and from the model on
their parameters.

| Figure | tt | ff_cold | Unit | Run, netlist |
|---|---|---|---|---|
| VREF pin current, mean | 15.5 | 17.7 | µA | dc at +0.2 V, 512 clocks after 64, extracted core |
| VREF pin current, peak | 1.51 | 2.14 | mA | dc at +0.2 V, 1 ns step, extracted core |
| Charge drawn at each bit change | 0.32 | 0.28 | pC | dac, 50 ps step, schematic |
| SNDR with the stated source against a 10 Ω one | 82.0 against 82.3 | 83.0 against 83.3 | dB | model, lowest of eight seeds |

The dc bench's 1 ns step does not resolve the 0.3 ns current spikes, so the peak is a lower
bound. The dac bench at a 50 ps step reads 1.57 mA at tt and 2.25 mA at ff_cold.

## Supply sensitivity

The DAC switches that connect VREF are lvt PMOS devices with their n-well at VREF beside small
lvt NMOS devices, so their resistance hardly depends on VDD. The table gives the change of each
DAC's full scale with VDD, from operating points at VDD ± 50 mV with the DAC holding each bit
(dac bench, schematic). A supply ripple modulates the full scale and puts sidebands around the
signal. The sideband that 10 mV of ripple makes on a -6 dBFS tone is from the model with each corner's
DAC1 sensitivity (`python3 model/model.py tests/cases/model_parameters_tt.txt --supply-ripple 10
SENSITIVITY`, ripple at 937.5 Hz, no device noise), and follows 20 log(s × 10 mV / 2).

| Corner | DAC1 full scale | DAC2 full scale | Sideband, 10 mV ripple at -6 dBFS |
|---|---|---|---|
| tt | 0.055 %/V | 0.024 %/V | -110.0 dBc |
| ss_cold | 0.19 %/V | 0.066 %/V | -99.9 dBc |
| ss_hot | 0.087 %/V | 0.039 %/V | -107.8 dBc |
| ff_cold | 0.029 %/V | 0.009 %/V | -115.6 dBc |

## Electrical characteristics

Unless a row says otherwise, each figure comes from `bash .ci/run` on a clean clone of commit
2897ad4, which runs the sign-off over four corners: tt (1.8 V, 27 °C), ss_cold (1.62 V,
-40 °C), ss_hot (1.62 V, 85 °C) and ff_cold (1.98 V, -40 °C), with the passives at their
matching corners. "Extracted" means the first-integrator core simulated from its drawn layout
with the other blocks on their schematics. "Model" means `model/model.py` run on the block
parameters that the model or agreement bench measured on the extracted core at that corner.

| Parameter | Conditions | Min | Typ (tt) | Max | Unit | Run, netlist |
|---|---|---|---|---|---|---|
| SNDR at -6 dBFS in 40 kHz | with device noise, 2^16 clocks, lowest of eight noise seeds | 80.2 (ss_hot) | 82.5 | 83.0 (ff_cold) | dB | model bench, model |
| SNDR at -6 dBFS in 40 kHz | no device noise, 4096 clocks, before the VREF switch and the balanced core | 81.0 (ff_cold) | 84.5 | | dB | `make sine` on commit e7121f6, extracted |
| HD3 at -6 dBFS | with device noise, highest over the eight seeds | | -91.5 | -87.2 (ss_hot) | dBc | model bench, model |
| HD2 at -6 dBFS | with device noise, highest over the eight seeds | | -99.6 | -99.2 (ff_cold) | dBc | model bench, model |
| Ones-density error | ±0.2 V DC, 512 clocks after 64 | | 0 | 0 | mV | dc, extracted |
| Model against transistors, DC error | +0.2 V, both counted over 512 clocks after 64 | | 0 | 0 | mV | agreement, model and extracted |
| Input-referred noise, 100 Hz to 40 kHz | .noise estimate | 12.3 (ff_cold) | 14.6 | 16.6 (ss_hot) | µVrms | noise, extracted |
| Input offset before trim | mean ± 3σ, 40 samples | -2.80 | | 2.49 | mV | offset1, extracted |
| Test-mode offset against normal-mode offset | mean ± 3σ, 40 samples | -0.029 | | 0.026 | mV | offset_test, extracted |
| Offset read in test mode | from the ramp and switched after 100 clocks | | 0 | 3.1 (tt, switched) | mV | dc, extracted (one count is 3.1 mV) |
| Input-to-feedback ratio error | mean ± 3σ, 40 samples | -0.12 | | 0.09 | % | ratio1, extracted |
| Supply current | reference and input excluded | | 0.483 | | mA | dc, extracted |
| Start-up from the supply ramp | output common modes within 20 mV, VREF settled at the board before the supply ramps | | | 2.12 (ss_hot) | µs | dc, extracted |
| First-integrator loop phase margin | both DAC states | 65.6 (ff_cold) | | | deg | loop1, extracted |
| First-integrator common-mode margin | both DAC states | 51.8 (ff_cold) | | | deg | loop1, extracted |
| Second-integrator loop phase margin | both DAC states | 61.0 (ff_cold) | | | deg | loop2, extracted stage 1, OTA2 schematic |
| Second-integrator common-mode margin | both DAC states | 62.1 (ff_cold) | | | deg | loop2, extracted stage 1, OTA2 schematic |
| Lowest OTA1 output | converting ±0.2 V | 0.387 (ff_cold) | | | V | dc, extracted |
| Lowest OTA1 output | -6 dBFS sine, no noise | 0.327 (ff_cold) | 0.402 | | V | `make sine` on commit e7121f6, extracted |
| DAC error per bit change | input-referred, 50 ps step | | 0.0036 | 0.0088 (ff_cold) | mV | dac, schematic, single-bench runs |
| Clocks in which BIT differs from the decision | every corner, both modes | | 0 | 0 | clocks | dc, extracted |

## Gain error over the corners

The input-to-feedback resistor ratio sets the modulator's gain. Each corner moves both arrays
together, but not the 1 kΩ source, so the gain moves slightly with the corner. The figures
below are the mean of the 40 mismatch samples of ratio1 at each corner (extracted core,
`signoff sim signoff/molvex.toml ratio1 --corner tt,ss_cold,ss_hot,ff_cold` on commit 8c7e9fb). A positive ratio error means less gain.

| Corner | Ratio error, mean | Ratio error, mean ± 3σ |
|---|---|---|
| tt | -0.06 % | -0.16 to +0.04 % |
| ss_cold | -0.29 % | -0.39 to -0.19 % |
| ss_hot | -0.40 % | -0.50 to -0.31 % |
| ff_cold | +0.39 % | +0.29 to +0.49 % |

## Test mode and self-test

In test mode the input switches short both integrator inputs to VCM, so the modulator
converts its own offset. Raise TEST and hold the counter's rst_n low with test high, then
release rst_n. The counter waits 64 clocks for the loop to settle, counts the ones of BIT over
the next 4096 clocks and compares the count with window_low and window_high. Zero offset counts
2048, and each millivolt of input-referred offset moves the count by 2.56, so one count is
0.39 mV. done rises exactly 4162 clocks after rst_n is released, and pass is valid from then on.
Raise shift for 14 clocks to read the 13-bit count, MSB first, followed by the pass flag on sdo.
shift has no effect before done. If test falls, the counter clears at the next clock and done
and pass stay low. If test then rises without a reset, the settle restarts at the first rising
clock edge that sees it high, and done rises at the 4160th such edge.

Set the window to 2038 to 2058 for the ±4.5 mV offset limit. It passes counts within ±10 of
2048, which are offsets within ±3.91 mV, since one count is 0.39 mV and 4.5 mV is 11.52 counts.
Each edge keeps a full count of guard band inside the limit, because the count of a given offset
spreads by up to about one count (the model at tt counts up to 0.93 counts away from
2048 + 2.56 × offset near the edges, see the design notes). So every part that this window
passes is inside ±4.5 mV. The parts that it fails inside the limit lie beyond 3.9 mV, about six
standard deviations of the offset sample run (σ about 0.65 mV, offset1 in the CI run of commit 800e804), so the guard band costs no
measurable yield. The wider window 2037 to 2059 passes nominal offsets within ±4.30 mV, and in
the same model sweep it passed a part at -4.525 mV. The window 2036 to 2060 passes every part
inside ±4.5 mV and also counts that read up to 4.69 mV.

At zero input the loop settles into short limit cycles, so a part with less offset than one
count reads nearly the same count in every window. The modulator's own test-mode offset is
0 mV at worst over the corners (dc bench, extracted core, 512 counted clocks, one
count is 3.1 mV). A switch from normal to test mode settles within the 64 clocks.

The counter is placed and routed on sky130hd by the stock OpenROAD flow with no routing violation, a worst setup slack of 68.5 ns and a worst hold slack of 0.13 ns over its slow and fast corners with a 5 % derate (flow bench, clean-clone CI run of commit 800e804).

## Plots

The plots are made by `make plots` (`doc/plots.py`) from the output of the runs named in each
caption.

![Output spectrum](plots/model_spectrum.png)

Output spectrum at -6 dBFS from the model with the block parameters of tt and of the corner
with the lowest SNDR (parameters from the model bench in the clean-clone CI run of commit 2897ad4).

![SNDR against input level](plots/model_sndr_level.png)

SNDR against input level up to full scale from the model at tt and at the corner with the lowest SNDR (parameters from the model bench in the clean-clone CI run of commit 2897ad4). A single-bit loop overloads near full scale, so the SNDR falls to 43 dB at 0 dBFS.

![Input-referred noise density](plots/noise_density.png)

Input-referred noise density of both integrators in cascade at each corner. This is a .noise
estimate of the loop filter with its DC points held (noise bench, extracted core), because
ngspice has no periodic noise analysis of the clocked circuit.

![Loop gain](plots/loop1_gain.png)

First-integrator differential loop gain and phase in place, with the DAC holding a one (loop1
bench, extracted core). The grey line marks the 55° margin.

## Schematics and layout

![OTA1](schematics/ota1.png)

![OTA2](schematics/ota2.png)

![Comparator](schematics/comparator.png)

![DAC](schematics/dac.png)

![Input switch](schematics/input_switch.png)

The first-integrator core (OTA1, Rin and Rdac1 arrays, C1 and the input switches) is drawn in
Magic and measures 411.0 µm × 344.7 µm.

![integrator1 layout](integrator1_layout.png)
