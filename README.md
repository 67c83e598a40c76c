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
comparator decides on the rising clock edge, and a sense-amplifier flip-flop in the DAC block
retimes the bit about 0.1 T later from an RC delay made of the same resistor and capacitor types
as the loop, so the excess loop delay follows the loop's own RC spread. Each latch output drives
its switch pair through an equal inverter chain, so a DAC side floats for the same short gap on a
rising and on a falling bit. Rz2 in series with C2 is the direct
path that compensates that delay. Input, first virtual ground and DAC all sit at
VCM = VREF/2 = 0.4 V, so resistor mismatch adds no offset through common-mode current.

VREF needs a source of at most 100 Ω from DC to 80 kHz with at least 100 nF at the board,
because each DAC bit change draws about 0.3 pC from it and the mean current follows the signal.
The bias block holds 11.5 pF of MIM decoupling at the pin, and every testbench feeds VREF through
100 Ω to a 100 nF board node and 1 Ω of package (`benches/reference.spice`). The DAC's VREF
switches are lvt PMOS devices with their n-well at VREF beside small lvt NMOS devices, so the
full scale barely moves with the supply (0.19 %/V at ss_cold). The datasheet gives the pin's
current and the supply sensitivity.

## Results

All figures below come from `bash .ci/run` on a clean clone of commit 2897ad4 with an empty
HOME, on 8 cores, which runs `make` and `signoff run` on both configurations. Both ended
`SIGNOFF PASS`. Each figure is the worst over the four sign-off corners, tt (1.8 V, 27 °C),
ss_cold (1.62 V, -40 °C), ss_hot (1.62 V, 85 °C) and ff_cold (1.98 V, -40 °C), with the passives
at their matching corners, and over the row's inputs. The mismatch rows use 40 fixed-seed
samples at tt. "Extracted" means that the first-integrator core was simulated from its drawn
layout (Magic's extraction, capacitance only, fingers merged) with the other blocks on their
schematics, which signoff reports as "met on the schematic" because those blocks are not drawn.
"Model" means `model/model.py` on the block parameters that the model or agreement bench
measured on that netlist at the same corner. The noise figure is a .noise estimate of the loop
filter with its DC points held, because ngspice has no periodic noise analysis. Every bench
feeds VREF from the stated board reference.

| Row | Limit | Worst figure | Where | From |
|---|---|---|---|---|
| Ones-density error at ±0.2 V, typical | at most 16 mV | 0 mV | tt | extracted |
| Ones-density error at ±0.2 V, every corner | at most 16 mV | 0 mV | every corner | extracted |
| Start-up from the supply ramp, VREF settled first | at most 6.25 µs | 2.12 µs | ss_hot, +0.2 V | extracted |
| Supply current | at most 1.0 mA | 0.483 mA | tt | extracted |
| First-integrator loop phase margin | at least 55° | 65.6° | ff_cold | extracted |
| First-integrator common-mode phase margin | at least 45° | 51.8° | ff_cold | extracted |
| First-integrator loop phase margin, core alone (integrator1) | at least 55° | 65.4° | ff_cold | extracted |
| Second-integrator loop phase margin | at least 55° | 61.0° | ff_cold | extracted stage 1, OTA2 schematic |
| Second-integrator common-mode phase margin | at least 45° | 62.1° | ff_cold | extracted stage 1, OTA2 schematic |
| First-integrator input offset, 3σ | at most ±4.5 mV (stretch ±3 mV) | -2.80 to 2.49 mV | tt, 40 samples | extracted |
| Rin/Rdac1 ratio error, 3σ | at most ±0.5 % | -0.12 to 0.09 % | tt, 40 samples | extracted |
| Input-referred noise, 100 Hz to 40 kHz (estimate) | at most 25 µVrms | 16.6 µVrms | ss_hot | extracted |
| SNDR at -6 dBFS in 40 kHz, lowest of eight noise seeds | at least 78 dB (stretch 84 dB) | 80.2 dB | ss_hot | model |
| Model against transistors, DC error at +0.2 V over the same 512 clocks | at most 12 mV | 0 mV | every corner | model and extracted |
| Self-test bench failures, unknown outputs | 0 | 0, 0 | Icarus | logic |
| Self-test count against the model's offset | at most 3 counts | 0.48 counts | Icarus | logic |
| Co-simulated count against a software count and the expected 298 (512 clocks) | 0 | 0 | tt, 0.13 V | extracted and logic |
| Self-test flow: violations, setup and hold slack | 0, at least 0 ns | 0, 68.5 ns, 0.13 ns | slow and fast, 5 % derate | routed |
| Lowest OTA1 output while converting (own row) | at least 0.25 V | 0.387 V | ff_cold, +0.2 V | extracted |
| Lowest OTA2 output while converting (own row) | at least 0.25 V | 0.650 V | ff_cold, -0.2 V | extracted |
| Lowest OTA1 and OTA2 outputs in test mode (own rows) | at least 0.25 V | 0.418 V and 0.667 V | ff_cold | extracted |
| Offset read in test mode (own row) | at most 4.5 mV | 3.1 mV (one count) | tt, switched into test mode | extracted |
| Test-mode offset against the normal-mode offset, 3σ (own row) | at most ±0.3 mV | -0.029 to 0.026 mV | tt, 40 samples | extracted |
| Wiring imbalance of each integrator1 net pair (own rows) | at most 2 % | 0.086 % (INP/INN) | extraction | extracted |
| Clocks in which BIT differs from the decision (own rows) | 0 | 0 | every corner, both modes | extracted |
| Retimed bits that differ from the data, DAC alone (own row) | 0 | 0 | every corner | schematic |
| DAC error per bit change, input-referred (own row) | at most 0.08 mV | 0.0088 mV | ff_cold | schematic |

The dc bench counts 512 clocks, so its density and test-mode offsets resolve one count, 3.125
mV, and so does the model's count over the same window. The model's SNDR over the eight seeds
is 80.2 dB at ss_hot, 80.9 dB at ss_cold, 82.5 dB at tt and 83.0 dB at ff_cold, so the stretch
row (84 dB) is missed at every corner. The stretch offset row (±3 mV) is met. The rows marked
as own are the project's. They keep each OTA's output devices out of triode, show that the
bitstream equals the comparator's decisions, that test mode reads the offset that the
conversion carries, that the drawn core's differential nets balance, and hold the DAC's charge
per bit change small.

Five planted faults are caught. One C1 unit on the wrong side of the drawn core fails LVS, and
OTA2's Miller capacitors at a quarter take loop2's margin to 17.1° (ff_cold). The DAC's selb
driver sized as an ordinary inverter takes the model's SNDR to 52.7 to 57.1 dB. A settle count
of 63 in the self-test logic gives 61 selftest bench failures, and a reset that clears only
done and pass gives 29,232 unknown outputs. The drawn core passes DRC in Magic and KLayout and
LVS. `signoff/pending` lists the second integrator and the clocked core, which are not drawn yet.

The whole `.ci/run` took 2163 s (36.1 minutes) and 13,909 CPU-seconds, over the 30 minutes that
the specification aims at. The molvex spec check took 1898 s and its four faults 256 s, the
integrator1 configuration ran beside it (57 s, with its LVS fault), and `make` (609 s) and the
Python tests (177 s) ran beside the sign-off. On two cores a clean clone of the earlier commit
2a69930 took 114 minutes. No row, corner, input point or tolerance was given up to shorten it,
and `signoff/pending` keeps the CI time as open. The design notes give the profile of one
transient and where the time goes.

## Sizing

The resistors and capacitors come from noise-shaping-aware sizing after L. de Lamarre,
M.-M. Louërat and A. Kaiser, *Optimizing Resistances and Capacitances of a Continuous-Time ΣΔ
ADC* (Sections II to IV). Each integrator's resistor noise is weighted by its transfer ratio to
the input, stage 2 by 2πf/(a1·fs), and the budget is split for the smallest C1 + C2. The
capacitor floor follows D. Strle, *Capacitor-Area and Power-Consumption Optimization of High
Order Δ-Σ Modulators* (Section 2). `model/loop.py` chooses the loop coefficients for the best
worst-case SQNR over the RC spread (0.72 to 1.40 of nominal), the delay spread and both
OTA speeds, with each OTA's in-place loop crossover as a first-order lag. Stage 1 and R2 C2 are
held, so the search moves only Rdac2 and Rz2. `model/allocate.py` turns the coefficients into
component values, and picks each matched resistor's width from the widths that the layout
generator draws.

The values below are the ones `make allocation` prints.

| Element | Value | Drawn as |
|---|---|---|
| Rin (with the 1 kΩ source and the switch) | 46.54 kΩ | 4 units a side, 5.73 µm × 199.40 µm |
| Rdac1 (with the DAC switch) | 46.54 kΩ | 4 units a side, 5.73 µm × 203.71 µm |
| C1 | 9.14 pF | 4 MIM units a side, 33.65 µm square |
| R2 | 195.7 kΩ | 10 sections, 0.35 µm × 18.68 µm |
| Rdac2 | 580.6 kΩ | 10 sections, 0.35 µm × 57.29 µm |
| Rz2 | 21.77 kΩ | 0.35 µm × 20.88 µm |
| C2 | 1.37 pF | 2 MIM units a side, 18.39 µm square |

The coefficients are k2 = 1.775 and k3 = 0.45 (k1 = 1), chosen on the kit's RC spread with a
0.1 T loop delay, where they gave a worst SQNR of 82.6 dB at -6 dBFS. `make coefficients` now
searches the grid of the extracted core's RC (0.72 to 1.40) and its measured loop delay (0.13 T
at nominal RC, growing with the RC product). There the coefficients read 81.3 dB at worst, and
the search prefers k2 = 2.0 and k3 = 0.35 (81.9 dB). The loop model on each corner's measured
parameters reads the new pair no better at the worst corner and up to 0.9 dB lower elsewhere,
so the coefficients stay. The design notes give the comparison, and `signoff/pending` lists
the ideal loop's swing and SQNR misses on that grid. C2 is set by the delay of the narrow
stage-2 resistors, not by noise. Their body capacitance would otherwise delay the current they
deliver by RC/6, so C2 is raised until Rdac2 stays within 0.02 T. Each MIM unit's drawn side
allows for the 0.15 µm that the kit adds to every side.

## Blocks

| Block | Source | Ports |
|---|---|---|
| ota1, ota2 | xschem | VDD VSS INP INN OUTP OUTN VOCM IB SENSEP SENSEN |
| comparator | xschem | VDD VSS INP INN CLK Q QB |
| dac | xschem | VDD VSS VREF CLK D BIT DAC1P DAC1N DAC2P DAC2N |
| input_switch | xschem | VDD VSS INP INN OUTP OUTN VCM TEST |
| bias | SPICE | VDD VSS IBIAS VREF VCM VOCM1 IB1 IB2 |
| integrator1 | SPICE, drawn in Magic | VDD VSS INP INN DAC1P DAC1N OUTP OUTN VOCM VCM TEST IB OTAP OTAN SUMP SUMN |
| integrator2 | SPICE | VDD VSS INP INN DAC2P DAC2N OUTP OUTN VOCM IB OTAP OTAN SUMP SUMN |
| modulator | SPICE | VDD VSS INP INN VREF VCM IBIAS CLK TEST BIT |

SENSEP and SENSEN are the ends of each OTA's common-mode sense resistors, and OTAP and OTAN are
each OTA's own outputs. The modulator ties them to the load side of the outputs. They are
separate ports so that a stability bench can break both the differential and the common-mode
loop between an OTA and everything it drives. SUMP and SUMN are the virtual grounds, brought
out for the benches that hold the DAC and DC points. The schematics in `xschem/` are the design
source, and `make schematics` renders them to `doc/schematics/`. Estimated wire loads of the
blocks not yet drawn live in `spice/wires/`, one file a block.

## Layout

The first-integrator core (OTA1, the Rin and Rdac1 arrays, C1 and the input switches) is drawn
by `layout/integrator1.tcl`, which places the kit's devices through Magic's generators and names
every wire. The core measures 411.0 µm × 344.7 µm.

| Group | How it is drawn |
|---|---|
| Input pair | common-centroid array in two rows with a dummy at each end, in one guard ring, inside a ring of substrate taps to VSS |
| Loads, CMFB pair, CMFB mirror | interdigitated, a dummy at each end of every row |
| Rin and Rdac1 | the 16 units interleaved in one array, a dummy at each end |
| Sense and nulling resistors | a dummy at each end of each row |
| C1 | 4 × 2 common-centroid array inside a ring of dummies |
| Virtual grounds | metal5 shield to VSS over C1, metal4 shield to VSS over the two spines |

Every differential pair (SUMP and SUMN, OUTP and OUTN, OTAP and OTAN, DAC1P and DAC1N, INP and
INN) is routed mirror-symmetrically. The C1 array is mirrored about its middle column gap, and
each unit reaches the gap on one side of it, where its bottom plate's metal3 bus runs under its
top plate's metal4 bus. The OTA1 passives are mirrored about the middle of their row. Each net
rises on its own metal3 spine in a field beside OTA1, where the two spines of a pair sit side by
side between VSS shield spines, and the two tracks of a pair in each row or lane group have the
same length and neighbours. In the input switch rows the input tracks lie between shields on the
row's supply, and each input has one track at the outer edge of a row.

![integrator1 layout](doc/integrator1_layout.png)

`signoff/integrator1.toml` judges the drawn core alone: DRC in Magic and KLayout, LVS, its loop
phase margin on the extracted netlist at every corner, and the balance of each pair's wiring
capacitance. The balance bench (`benches/balance.py`) sums every capacitor on each net of the
extraction and prints |Cp − Cn| over their mean, which must be at most 2 %. Magic counts the
metal4 over metal3 overlap inside every cap_mim_m3_1 unit as a capacitor between its plates, on
top of the kit's model (99.8 fF for a 33.8 µm unit, whose model is 2.307 pF), so the bench takes
that overlap out of both plate nets first. It holds the overlap of each drawn unit size and fails
on any other size. The balance bench read these imbalances in the integrator1 sign-off of the
clean-clone CI run of 2897ad4, with C1 at its 33.65 µm units:

| Pair | Imbalance, extracted |
|---|---|
| SUMP, SUMN | 0.051 % |
| OUTP, OUTN | 0.060 % |
| OTAP, OTAN | 0.008 % |
| DAC1P, DAC1N | 0.057 % |
| INP, INN | 0.086 % |

The whole-modulator configuration simulates the same extraction wherever a deck instantiates
integrator1. Magic extracts each MOS finger as a device of its own, so `make extracted` merges
parallel fingers into one device with nf (`layout/merge_fingers.py`), which keeps every wiring
capacitance and runs the dc bench about four times faster.

## Model

`model/model.py` runs the loop clock by clock from its state equations with each corner's block
figures: every OTA's DC gain against its output voltage, its in-place crossover as a first-order
lag, both integrators' offsets and RC products, the input path's ratio error and the series
switch's Ron against voltage (every 0.1 V over the whole input range, as a cubic spline), the
comparator's delay and offset, the retiming delay, the
stage-2 resistors' distributed delay, the DAC's charge per bit change, and each stage's white
and 1/f noise as seeded sequences. SNDR at -6 dBFS uses 2^16 clocks and a Hann window over the
40 kHz band. One record's SNDR moves by about a decibel with the noise seed, so the model takes
it at eight fixed seeds (`SNDR_NOISE_SEEDS` in `model/model.py`) and reports the lowest as
sndr_db, with the seed that gave it and the mean.

`benches/model_bench.py` serves two benches, which share no results:

| Bench | Runs | Time at tt |
|---|---|---|
| model | the block decks, with the dac deck in the background beside the others, then the model's SNDR over the eight seeds | 2.1 min |
| agreement | the block decks beside one transistor dc conversion at +0.2 V, then the model's DC count over the dc bench's window | 6.6 min |

The SNDR rows read the model bench, which runs no transistor transient. The agreement bench
counts the model's bits as `benches/dc.sp` counts BIT, 512 clocks after 64 settling clocks from
empty integrators, with the noise on and a fixed seed. Both sides therefore move in steps of
3.125 mV. The model_agreement row reads density_difference_mv, the magnitude of the model's
window error minus the transistors' error, and the signed difference is printed as
density_difference_signed_mv. The model's mean error over 2^17 clocks is printed beside it as
model_error_mv. The times above are the benches' own, from `signoff sim` at tt on commit
2272e53. Each bench writes the parameters it measured to parameters.txt in its run folder, and
`make model-parameters` copies the one from a model bench run at tt to
`tests/cases/model_parameters_tt.txt`.

You can also run the model on one corner's parameter file:

| Command | Prints | Time |
|---|---|---|
| `python3 model/model.py PARAMS [--no-noise] [--clocks N] [--signal-bin B]` | one sine at the first seed and the 2^17-clock DC error | about 8 s |
| `python3 model/model.py PARAMS --seeds` | each seed's SNDR, then the lowest as sndr_db | about 20 s |
| `python3 model/model.py PARAMS --agreement MV` | the window count and the long-record error, against a transistor error of MV | about 5 s |

## Self-test logic

`rtl/selftest.sv` counts BIT in test mode. After reset is released through two flip-flops it
waits 64 clocks, counts ones over 4096 clocks (the parameter COUNT_LENGTH), compares the count
with a window from its pins, and raises done and pass exactly 2 + 64 + COUNT_LENGTH clocks
after release. While shift is high it sends the 13-bit count MSB first, then the pass flag.
Zero offset counts 2048, and 1 mV of offset moves the count by 2.56.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | modulator clock, BIT is sampled on its rising edge |
| rst_n | in | 1 | reset, active low, asserted asynchronously and released through two flip-flops |
| test | in | 1 | test mode, low holds the counter cleared; change it only while rst_n is low, since it has no synchroniser |
| bit_in | in | 1 | the modulator's BIT (`bit` is a SystemVerilog keyword) |
| window_low | in | 13 | lowest passing count, 2038 for the ±4.5 mV offset limit |
| window_high | in | 13 | highest passing count, 2058 for the ±4.5 mV offset limit (2038 to 2058 keeps one count of guard band inside ±4.5 mV, so it passes offsets within ±3.91 mV) |
| shift | in | 1 | after done, shifts the result one place a clock while high |
| sdo | out | 1 | serial result, the count MSB first, then the pass flag |
| done | out | 1 | high from 2 + 64 + COUNT_LENGTH clocks after release until test falls or reset |
| pass | out | 1 | window_low ≤ count ≤ window_high |

The selftest bench runs `benches/selftest_tb.sv` in Icarus on seven test-mode bitstreams that
`model/selftest_cases.py` writes into `tests/cases/` from the model at tt, on the model bench's
parameters in `tests/cases/model_parameters_tt.txt` (±4.5 mV of offset, zero, and one count
either side of each edge of the 2038 to 2058 window). Each case is counted from a reset that is
asserted at power-up with test already high, and unknown outputs are counted through the settle,
count and read. The bench then drops test mid-count and raises it again, holds shift high before
done, resets during the read, reverses the window and counts a one at every clock. The cosim
bench converts 0.13 V in normal mode on transistors with the counter in ngspice's d_cosim
(COUNT_LENGTH 512). It compares the logic's count, clock by clock, with a software count of the
same run's BIT, the software count with the 298 that 0.13 V gives, and both pass outputs with
the pass that the 290 to 305 window gives for 298. `flow/run.sh` places and routes the counter
on sky130hd with the stock OpenROAD flow at the slow (ss, 100 °C, 1.60 V) and fast (ff, -40 °C,
1.95 V) libraries with a 5 % derate, and the flow bench reads its violations and slacks from the
flow's reports.

## Running

You need the sign-off command `signoff`, ngspice 45, xschem 3.4, Magic 8.3 with netgen, KLayout,
the SKY130 PDK (`sky130A`) under `$PDK_ROOT`, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), GNU make, ImageMagick, and
Python 3.11 with numpy. `.ci/run` installs pytest from PyPI, and `make plots` installs
matplotlib. `signoff` is the project's sign-off: only a run whose last line reads `SIGNOFF PASS`
is signed off. A run that ends `SIGNOFF OPEN` has failed only on the rows listed in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the schematics, draws and extracts the core, converts -0.2 V and +0.2 V at typical on transistors with `sweeps/convert.toml`, and prints each conversion's ones count, density, error, start-up time, supply current and decision errors (about 7 minutes on two cores). It fails, and prints the missed rows, when the density, start-up, supply current, swing or decision row of that configuration is missed or has no value |
| `make test` | runs the Python tests and `signoff run` on `signoff/molvex.toml` and `signoff/integrator1.toml`, with as many jobs as the machine has cores (`JOBS=N` sets another count) |
| `make allocation` | prints the resistor and capacitor allocation |
| `make coefficients` | reruns the loop coefficient search (about a minute) |
| `make layout`, `make extracted` | draws the core in Magic, then extracts it and merges its fingers |
| `make schematics`, `make layout-png` | render the schematics and the layout to the PNGs in `doc/` |
| `make crossings` | runs `sweeps/crossings.toml`, the shortest benches at the crossings of the ranges (about 20 minutes) |
| `make sine` | converts a -6 dBFS sine on transistors at tt and ff_cold (one and a half to two hours a corner) |
| `make mim-unit` | extracts one MIM unit of each drawn size and prints the plate overlap that the balance bench takes out |
| `make leave-test` | runs `sweeps/leave_test.toml`, which converts ±0.2 V at tt and ff_cold after test mode is left at clock 100 (about 17 minutes) |
| `make logic` | compiles the self-test logic's Icarus benches |
| `make selftest-cases` | writes the test-mode bitstreams into `tests/cases/` from the model at tt |
| `make model-parameters` | runs the model bench at tt and copies its parameters to `tests/cases/model_parameters_tt.txt` |
| `make flow` | places and routes the self-test logic with the stock flow (about 5 minutes) |
| `make plots` | runs the loop1 and noise benches at every corner and the model at the corners of the last sign-off run, and draws the datasheet's plots into `doc/plots/` |

One `signoff sim signoff/molvex.toml BENCH --corner tt` runs a single bench at one corner.

`bash .ci/run` is the continuous-integration job. It installs the test packages, builds the
netlists, the layout, the extraction and the logic, and then runs `make` and `make test`. On a
machine with 8 cores or more `make` runs beside the sign-off. On fewer cores it runs first,
because beside the sign-off every transient would slow towards its bench's time-out. The
job prints its job count, each configuration's time, the time of `make`, and at the end its
wall time with the CPU time of every process it ran.

| Folder | Contents |
|---|---|
| `xschem/` | the five analog blocks |
| `spice/` | bias, integrators, modulator and wire loads |
| `layout/` | the Magic script of the first-integrator core and its finger merge |
| `benches/` | ngspice decks, one a row family, the sine run's spectrum script and the layout's capacitance balance script |
| `model/` | loop coefficients, allocation, the error and noise model, the self-test bitstream generator |
| `rtl/` | the self-test logic |
| `flow/` | the stock flow's configuration and script for the self-test logic |
| `tests/` | Python tests, their cases and the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `sweeps/` | configurations run by make targets: the conversion of `make`, the crossings, the sine run and the conversion after test mode |
| `doc/` | the datasheet, the design review, the design notes, the pictures and the plot script |
