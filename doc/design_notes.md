# Design notes

Each entry is a failure met while designing, with its cause and the fix now in the design.
Figures name the run that made them and come from the schematic unless they say otherwise.
A "block bench" is a block's own scratch testbench, run at design time on the xschem netlist
and not kept in the repository, so CI does not reproduce those figures. "Sign-off run" means
`signoff run signoff/molvex.toml` on the commit named in the README.

## Loop and sizing

**Stage 2 swung to ±0.68 V a side at the low-RC corner.** The first coefficient run scaled
stage 2 to 0.5 V differential at nominal RC. Its peak grows 2.7 times at RC 0.72 (`python3
model/loop.py`), which would take OTA2's outputs to 0.12 V at ff_cold. The nominal target is
now 0.25 V differential, so the low-RC peak is 0.68 V differential (±0.34 V a side).

**The noise-optimal stage 2 was too slow.** With C2 at its 0.5 pF floor the allocation chose
R2 = 538 kΩ and Rdac2 = 1.56 MΩ. Drawn 0.35 µm wide, Rdac2 is 1.6 mm long, and its body
capacitance delays its current by RC/6, about 0.14 T, on top of the 0.1 T retiming delay.
model/allocate.py now raises C2 until the longest stage-2 resistor stays within 0.02 T
(`stage2_delay` in model/allocation.toml). C2 is 1.35 pF, R2 200 kΩ and Rdac2 581 kΩ. Each
is simulated as ten sections, so the kit's own body capacitance is spread along it.

**Matched resistors at a width the layout generator cannot draw.** Rin and Rdac1 were 4 µm
wide and OTA1's nulling resistors 1 µm, but Magic draws res_high_po only at 0.35, 0.69, 1.41,
2.85 and 5.73 µm, so the core as simulated could not be drawn. model/allocate.py now takes the
drawable widths as an input (`drawn_widths`) and picks the narrowest one at or above the
matched minimum that meets the ratio budget. At 2.85 µm the expected ratio 3σ is 0.27 %,
over the 0.25 % budget, so Rin and Rdac1 are 5.73 µm wide (0.131 % expected). The nulling
resistors are 1.41 µm wide with the same resistance (L = 3.97 µm in OTA1, 8.9 µm in OTA2).
ratio1 on the schematic at tt, 40 samples, then read -0.047 to 0.144 % (mean ± 3σ).

**The coefficient search ignored the OTAs' own delay.** OTA1's loop crosses over at 15.6 MHz
(ss_hot) to 23.5 MHz (ff_cold) in place (loop1), which adds up to 0.1 T of delay to the
stage-1 path that does not follow the RC product. With a first-order lag for each OTA in the
loop model (`model/loop.py`, `simulate_lagged`), the first coefficients (k2 = 1.65,
k3 = 0.225) fall to 80.4 dB SQNR at RC 0.72 with the slow OTAs (2^15 clocks), and to 78.1 dB
with two tones over 2^16 clocks. The search now runs over RC 0.72 to 1.34, the delay spread
and both OTA speeds, with stage 1 (the drawn core) and R2 C2 held, and moves only Rdac2 and
Rz2. It chose k2 = 1.775 and k3 = 0.45, with a worst SQNR of 82.57 dB at RC 1.34
(`python3 model/loop.py`). That is 0.4 dB under the plan's 83 dB SQNR budget. The single-bit
loop cannot serve both ends of the RC spread better with one coefficient set, so the C1 and
C2 trim that centres the RC product stays the route to more. Rz2 doubled to 21.8 kΩ, which
raises OTA2's high-frequency feedback factor: loop2's margin fell from 71.2 to 60.9 degrees at
ff_cold (loop2 bench, schematic), still above the 55 degree limit. The new OTA2 crossovers
(36.0 MHz at ss_hot, 56.1 MHz at ff_cold) are the ones the search uses.

**Coefficients over the extracted RC and the measured delay.** The extracted first core's RC
product is 0.78 (ff_cold) to 1.38 (ss_hot) of the design value, and the loop delay, measured
from the clock edge to the DAC1 current's half-way change, is 0.095 T at ff_cold, 0.136 T at tt
and 0.186 T at ss_hot, which is 0.13 T times the RC ratio within 5 % (model benches of the
clean-clone CI run of 2a69930). The grid of `model/loop.py` was 0.1 T times the RC ratio over
RC 0.72 to 1.34. On the grid that covers the measurements (0.13 T, RC 0.72 to 1.40, the slow
OTA pair at the extracted 14.5 and 36.0 MHz), k2 = 1.775 and k3 = 0.45 read a worst SQNR of
81.3 dB at RC 1.40 and 0.182 T, and at RC 0.72 and 0.108 T they take OTA1 to 0.359 V a side and
stage 2 to 0.86 V differential, past the search's 0.35 V and 0.75 V limits. The search on that
grid picks k2 = 2.0 and k3 = 0.35 (worst 81.9 dB, swings 0.326 V and 0.606 V). The loop model
on each corner's measured parameters from that CI run, lowest of the eight seeds, reads the two
sets as follows:

| Corner | k2 1.775, k3 0.45 | k2 2.0, k3 0.35 |
|---|---|---|
| tt | 82.22 dB | 81.67 dB |
| ss_cold | 81.50 dB | 80.64 dB |
| ss_hot | 80.14 dB | 80.18 dB |
| ff_cold | 82.96 dB | 83.09 dB |

The new pair gains nothing at the worst corner and loses up to 0.9 dB elsewhere, so the
coefficients stay. The three ideal-loop figures stand as listed misses in `tests/test_loop.py`
and in `signoff/pending`. The transistor swing rows hold at every corner and crossing.

**MIM units read 1 % high.** `model/allocate.py` gave C1 and C2 as capacitances, and the
schematic drew each unit as the square root of its share at 2 fF/µm². The kit's
cap_mim_m3_1 adds 0.15 µm to each drawn side at typical, so a 33.80 µm unit is 2.305 pF
rather than 2.285 pF, and an 18.54 µm C2 unit is 1.6 % high. The allocation now prints each
unit's drawn side with that growth: 33.65 µm for C1 and 18.39 µm for C2.

**Fixed-width resistor models.** Magic extracts drawn res_high_po as the fixed-width models
(res_high_po_5p73, _1p41, _0p35), while the schematics used the generic model with W. Every
schematic and SPICE file now names the fixed-width model of its width, and the bias ladder
moved from 4 µm to the drawable 2.85 µm (441.3 µm long for the same 50.4 kΩ, a one-resistor
ngspice run on the sign-off's typical models). The sign-off's model set defines each
fixed-width model as the generic model at that width, so under `signoff` the two give the
same resistance and the same thermal noise. The kit's standard ngspice library does not: there
the fixed-width models are behavioural resistors, whose value differs by 2 % (5.73 µm) to 15 %
(0.35 µm), and which ngspice gives no noise in .noise (a one-resistor .noise run of
res_high_po_5p73 read 0.05 nV/√Hz against 13.7 nV/√Hz for the generic model). Run every deck
through `signoff sim`, not on the standard library.

**Switch resistance over the whole input range.** The model's Ron table stopped at 0.6 V a pin,
so a large input was extrapolated from a parabola. The input_path deck now measures the series
switch every 0.1 V from 0 to 0.8 V, and the model takes a not-a-knot cubic spline through the
nine points. At ss_cold the switch reads 3.5 Ω at 0.4 V, 11.1 Ω at 0.6 V, 35 Ω at 0.7 V and
256 Ω at 0.8 V, where its NMOS is nearly off (model bench, `signoff sim` at ss_cold). A first
try with a quartic through five points (0 to 0.8 V in 0.2 V steps) bent the curve between 0.2
and 0.6 V under the steep 0.8 V point and read the ss_cold SNDR 1.3 dB low. With the nine
points the model reads 81.00 dB at ss_cold and 82.79 dB at tt, lowest of the eight seeds, with
HD3 at -95.6 and -96.3 dBc.

## OTAs

**Load flicker noise.** With 4 µm long NMOS loads, OTA1's noise from 100 Hz to 40 kHz was
9.4 µVrms at its input, mostly load flicker (block bench, .noise at 85 C). The loads are now 12 µm long (4.4 µVrms at
85 C, block bench).

**OTA1 gain at ff, 1.62 V, 85 C.** With a standard-threshold output NMOS the first-stage
output sat low enough to push the input pair towards triode, and the gain fell to 58.6 dB
(block bench). The output devices are now nfet_01v8_lvt (70.5 dB there, block bench).

**OTA2 CMFB headroom at ss_cold.** A narrow CMFB pair left its tail out of saturation and the
output common mode fell to 0.715 V (block bench). The pair was widened, and later given L = 0.35 µm for a
lower source-gate voltage. The tail margin at ss_cold is 135 mV (block bench).

**OTA2 added a sixth of a clock of loop delay.** The first OTA2 crossed over at about 10 MHz in
place, roughly the clock rate. The direct path through Rz2 needs OTA2 to follow each DAC step
within a small part of a period, so its bandwidth added about 0.15 T to the 0.1 T retiming
delay. In the first sign-off run (whole modulator, ff_cold, -0.2 V) the stage-2 outputs swung
from 0 V to 1.17 V and clipped, and the common modes were still moving at 52 µs. The
behavioural loop (`model/loop.py`, RC 0.72) shows the same swings with a total delay of
0.25 T. OTA2 now has twice the input-pair and output currents and a 0.59 pF Miller capacitor.
Its loop crossed over at 42 MHz at ss_hot with 75 degrees of margin (loop2 bench, before
the coefficients were chosen again), and the modulator draws 0.48 mA at tt. OTA1's own
bandwidth still adds delay to the stage-1 path, which the coefficient search now takes.

**CMFB loop could not be probed.** The sense resistors sat on the output pins inside the OTA,
so a probe at the pins broke only the differential loop. Each OTA now has SENSEP and SENSEN
ports. The integrators tie them to the load side of the outputs, and the loop benches put
their Tian probes between the OTA's outputs and everything they drive, sense resistors
included.

## Comparator and DAC

**Latch load gave offset.** The SR latch's state-dependent gate load on the StrongARM outputs
gave several millivolts of offset, and every ±1 mV decision came out low (block bench). A pair of
inverters on each StrongARM output now isolates the latch.

**Delay detector drift.** With both devices of the detector inverter at L = 1 µm, its
switching point drifted so that the retiming delay ran 15 to 20 % slow against the RC
product at ss_cold (block bench). A short PMOS and a narrow long NMOS keep the switching
point at 0.51 to 0.58 VDD, and the delay follows the RC product within 11 % at every corner
and crossing (block bench).

**The retiming flip-flop dropped and flipped bits.** The transmission-gate flip-flop took ck
and ckb from two inverters in series. Around the delayed clock's falling edge both gates were
briefly open, so the slave latch followed the master and BIT carried half-period pulses. In
the whole modulator at tt (-0.2 V, trap at 1 ns, 100 clocks) BIT differed from the comparator
in 3 clocks, while the flip-flop alone showed no error, because the failure needs the loop's own
data timing. The DAC now retimes with a sense-amplifier flip-flop (StrongARM stage and NAND
latch) on the one delayed clock, with matched inverters on its data inputs. Counting BIT with
XSPICE registers was tried and dropped: it forces trtol to 1, which hid the failure and made
each clock four times slower. The dc bench samples BIT and the comparator's Q 0.5 ns before each
rising CLK after the run.

**Trap flipped the latch at its precharge edge.** With trap at a 1 ns step the whole modulator
showed 1 decision error in 512 clocks at ss_hot (both inputs), and 2 at the ss_cold crossing with
fast passives at 85 C (sign-off and crossings runs before the fix). Saved waveforms at ss_hot
showed no charge sharing in the sense amplifier. The NAND latch's stack node sat at -0.22 V, and
when the sense output rose at precharge, the high latch output fell from 1.62 to 0.64 V within
the one 1 ns trap step, which flipped the latch. Swapping the stack order removed that dip but
gave 9 and 10 such flips at tt and ss_cold on trap, and none on gear. The latch keepers are now
2 µm wide, and every transient bench with clocked logic runs gear at a 1 ns step: dc at ss_hot
(±0.2 V), ss_cold (+0.2 V) and tt (-0.2 V) then read no decision error, in 4.5 to 4.6 minutes
a run on a loaded machine (`signoff sim signoff/molvex.toml dc --at mode=0`, extracted core).
Gear at 0.1 ns had given the same bits as trap at 1 ns over 66 clocks at tt before this fix.

**Bit changes left a charge in the DAC.** sel and selb came from the two latch nodes through
chains of unequal length, so a side floated longer for one bit direction (L8). Each latch
output now drives an equal three-inverter chain whose last stage falls fast and rises slowly,
so each switch pair breaks before it makes with the same gap for both directions. BIT is tapped
after the predriver with a matched spare load on the other side. The dac bench (schematic,
gear at 50 ps, reltol 1e-4) first read -0.089 mV per bit change at ff_cold, over its
0.08 mV row. The cause was the bench: its three DACs shared one 10 Ω reference, and every bit
change of the 1100 and 11110000 DACs landed while the 1010 DAC held its P side on VREF, which
the rate fit read as an error of the DAC. With a reference branch for each DAC the same circuit
reads 0.0055 mV at ff_cold and 0.0004 mV at tt (dac bench), and the sel and selb edges agree
within 1 ps. At reltol 1e-3 the three patterns were not linear in the change rate, so the bench
keeps 1e-4. The delay resistor RD is now 1.41 µm wide and 102 µm long, a width Magic can draw,
with the same resistance. The retiming delay is 9.53 ns at tt and 6.74 ns at ff_cold (9.44 and
6.70 ns before), so it still follows the RC product.

**Kit model fault.** nfet_01v8_lvt with W = 4 µm in two fingers stops ngspice at ff with
"Pclm is not positive" (bin 24, comparator block bench). The comparator uses single fingers of 2 µm there.

**VREF switch nearly off at ss_cold.** The DAC's VREF switches were lvt NMOS with their body at
VSS, which have about 19 mV of overdrive at 1.62 V and -40 C, so DAC1's full scale moved 1.50 %/V
with VDD at ss_cold (dac bench on the old schematic). A PMOS beside the full 160 µm NMOS only
halved that, because the NMOS's conductance change still dominated. Each VREF switch is now an
lvt PMOS with its n-well at VREF (280/0.35 µm for DAC1, 42/0.35 µm for DAC2), whose Vsg is VREF
at any supply, beside a smaller lvt NMOS (20/0.15 and 3/0.15 µm). The PMOS gate takes the
opposite select, so sel and selb each drive one side's NMOS and the other side's PMOS. DAC1's
full scale now moves 0.19 %/V at ss_cold, and 10 mV of supply ripple gives a -99.9 dBc sideband
at -6 dBFS there, against -82.5 dBc before (model, `--supply-ripple`). pfet_01v8_lvt has no
model bin at 0.15 µm, so the PMOS is 0.35 µm long. The PMOS gates raise the charge that each bit
change draws from VREF from about 0.2 to 0.32 pC, and the model's HD3 at tt from -96.6 to
-91.3 dBc.

**Benches latched behind the board reference.** With VREF fed through 100 Ω, 100 nF and 1 Ω,
the comparator and dac benches whose operating point has the DAC clock low could settle at the
latch's balance point, with sel and selb both high, 5.8 mA through both switches and VREF at
0.22 V, from which the 10 µs reference never recovered within the run. `.nodeset` did not
prevent it. Those benches now set the latch nodes with `.ic`.

**The VREF charge was reported a third low.** The datasheet and a note here said that the dac
bench's 50 ps step read the VREF charge per bit change a third low (0.35 pC against 0.52 pC at
25 and 10 ps at ss_cold). Scratch copies of `benches/dac.sp` with only the step changed (circuit
of commit 69c6e4b, schematic, `signoff sim`) read 0.345 pC at 50 ps and 0.346 pC at 25 ps at
ss_cold, and 0.2835 and 0.2839 pC at ff_cold, so the 50 ps figures stand and that claim, its
model run at 0.46 pC and its open item are withdrawn. The same runs read bit_change at 0.0002
and 0.0106 mV at ss_cold and 0.0088 and 0.0013 mV at ff_cold (50 and 25 ps), so the bench
resolves it to about 0.01 mV, an eighth of its 0.08 mV row.

**Allocation inputs behind the new switches.** `model/allocation.toml` still takes 25 Ω for the
DAC1 switch and 160 Ω for DAC2, while the new switches average 36.9 Ω and 237 Ω at tt. That is
0.026 % of Rdac1 (the ratio error at tt moved from +0.005 % to -0.019 %), so the drawn lengths
were not changed.

## Benches

**Latched operating point.** The inductor holds of the loop and noise benches also allow a
state with both virtual grounds near VDD and the input pairs cut off. The op found it at tt
first, and at ff_cold even from nodesets at the running levels. Diode clamps did not help:
weak ones left the latch in place at ff_cold, and strong ones leaked enough at 85 C to raise
the ss_hot noise estimate from 16.7 to 21.2 µVrms (noise bench). The benches now have
square-law current clamps that draw nothing within 80 mV above each running level, together
with the nodesets.

**DAC state in the loop benches.** The loop benches measure both loops with the DAC holding a
one and then a zero. With its clock stopped low, the DAC's latch took its state from nodesets
alone, and at tt and ff_cold the op landed on a one both times. The benches now hold the DAC's
own clock high with its data set, so the sense amplifier keeps evaluating the data, and both
states are reached at every corner (loop1 and loop2, extracted core). The comparator keeps its
own clock low, so it loads OTA2 in its reset phase.

**Start-up read as 49.6 µs** (first dc run, tt, +0.2 V). The comparator's kickback puts spikes of about 30 mV, a few
nanoseconds long, on OTA2's outputs at every clock, so the common-mode error crossed 20 mV
until the end of the run. The dc bench now averages each common-mode error over about a
clock period before the 20 mV test. At tt the start-up is 2.0 µs (sign-off run).

**Start-up held only behind a settled reference.** Every bench starts the 100 nF board node
charged, and the datasheet gave that as the benches' feed rather than as a condition of
start-up. A scratch copy of the dc bench (tt, +0.2 V, extracted first core, circuit of commit
69c6e4b, `signoff sim` at the deck's 1 ns step, not rerun finer) with the 0.8 V source ramped
from 0 V with VDD in 1 µs and the board node empty read start-up 8.37 µs against the 6.25 µs
row, 332 ones in the first count (37.5 mV from ideal, against 16 mV), OTA1's output down to 6 mV
and one clock in which BIT differed from the decision. Its run deck, extended to 80 µs and run
by hand in ngspice, shows the cause: VREF came within 1 % of 0.8 V only after 51 µs, since the
100 nF charges through 100 Ω (10 µs), and VCM and both output common modes follow it; 512 clocks
from 27.4 µs counted 321 ones (3.1 mV). The circuit cannot shorten the board's time constant, so
the datasheet and the README now make a VREF settled before the supply ramps a condition of
start-up.

**Offset bench moved the VCM ladder.** Tying the DAC2 nodes to VCM drew stage 2's DC current
from the ladder and lifted the first virtual ground by 43 mV (offset1, tt). The DAC2 nodes now sit at the
DAC's mean level from a bench source.

**OTA1's tail lost its name in the extracted core.** Magic's netlist is flat, so the tail
that the loop benches print is xota_tail inside the extracted integrator1, not xota.tail. The
loop benches read the flat name, since every configuration simulates the drawn core.

**Extracted core too slow for the dc bench.** Magic extracts every finger as a device of its own
(432 MOS fingers in the core against 37 schematic devices), and the whole-modulator dc run at tt
took over 18 minutes before it was stopped. `layout/merge_fingers.py` merges parallel fingers
with equal terminals, width and length into one device with nf, and keeps every resistor,
capacitor and wiring capacitance. The merged netlist (32 devices) gave loop1 margins within
0.2 degrees of the per-finger netlist at tt and ff_cold, the same noise estimate to 0.01 µVrms,
and ran the same dc point in 4 min 24 s. With the per-finger netlist, offset1 left 1 of 40
samples (3 of 40 on the first layout cut) at a wrong operating point of its servo. The merged
netlist left none, with the offset at -1.89 to 1.98 mV (mean ± 3σ, tt).

**ratio1 could not see a shared ratio error.** The ratio bench added the two held virtual
grounds' currents. INP's path ends at SUMN and DAC1P's at SUMP, so an error that Rin and Rdac1
share cancels between the sides, and the bench read only the side-to-side mismatch (about
1.000 at every corner). It now takes the DAC's differential current. At the corners' means
(ratio1, 40 samples each, extracted core) the error reads -0.06 % at tt, -0.29 % at ss_cold,
-0.40 % at ss_hot and +0.39 % at ff_cold, because the 1 kohm source does not move with the
kit's resistors. The row itself runs at tt, where mean ± 3σ is -0.16 to +0.04 %. The model's
input-path deck takes each path's own current and agrees in sign.

**Retiming delay longer than planned.** The loop's excess delay, from the clock edge to the
DAC1 branch current's half-way change, reads 13.2 ns (0.136 T) at tt and 18.1 ns (0.186 T) at
ss_hot in the model's comparator deck, against about 0.1 T in the plan. About 2.9 ns of it is
Rdac1's own distributed body capacitance. The extracted C1 is 9.62 pF against 9.14 pF
allocated, so rc1 is 1.05 times nominal at tt and 1.38 times at ss_hot, outside the 0.72 to
1.34 range that the coefficient search covered. The model takes both from the decks, so its
SNDR at each corner includes them.

**Series switch above its target.** The series input switch reads 11.1 ohm at ss_cold and
13.5 ohm at ss_hot at 0.6 V (input path deck), over the 10 ohm aim of the plan. The model takes
Ron at 0.2, 0.4 and 0.6 V, and its HD3 stays under -94 dBc at every corner run.

**Comparator decisions inside ±2 mV.** With a 1 kohm source, +0.5 mV decided 0 and -0.5 mV
decided 1 (comparator deck, tt). The kickback moves the input by about ±2 mV while the latch
regenerates, so an input that small is decided by the race of the SR latch. The loop shapes
such an error like quantisation noise. The comparator deck counts ones over rising and falling
ramps instead of running a servo, which locked near +2.2 mV.

**Model gain table clipped.** OTA1's incremental gain at 1.2 V differential output reads
-14.1 dB at tt and -14.9 dB at ss_hot (gain deck), because its outputs are past their swing.
The model first refused such a table. It now clamps the gain at its 6 dB floor, where the
input error grows by half the output, which the loop never reaches (OTA1 peaks near 0.4 V at
-6 dBFS).

**Bits move with the step, counts do not.** The dc deck at tt, -0.2 V, 200 counted clocks,
gave 76 ones at a 1 ns step and 75 at 0.1 ns, with no decision error in either and the same
start-up, supply current and swings within 10 mV. The bit sequences differ from the first
counted clock. Sampled at each comparator edge, OTA2's differential output differed by 7 to
12 mV between the two runs well before the first differing decision, which came at an input
of +4.7 mV in one run and -7.0 mV in the other. The cosim deck (tt, 0.13 V) differed in 150 of
592 bits between 1 ns and 0.5 ns and in 104 between 0.5 and 0.2 ns, with BIT equal to every
decision and 297 ones in all three. The loop is chaotic, so a small numerical difference
reorders decisions near threshold. The counts and figures that the rows judge agree, and BIT
equals the comparator's decision at every step size tried, which is the flip-flop's own check.

**SNDR row on the best seed.** The model bench printed the SNDR of one noise record, and over
eight seeds at ss_hot the same parameters gave 80.2 to 81.4 dB, so the row read near the top of
that spread. The model bench now runs eight named seeds and reports the lowest as sndr_db, with
its seed and the mean. At tt (`signoff sim signoff/molvex.toml model --corner tt`, commit
2272e53, model on the extracted core's block parameters) the seeds gave 82.44 to 83.42 dB, the
lowest 82.44 dB and the mean 83.03 dB.

**Agreement over different windows.** The agreement figure compared the model's 2^17-clock mean
with the transistors' 512-clock window, which moves in 3.125 mV steps, so its small value at tt
said where the window fell, not how well the model agreed. The agreement bench now counts the
model's bits over the dc bench's own window (64 settling and 512 counted clocks from empty
integrators) and prints the long-record mean beside it. At tt (commit 2272e53) both sides
counted 320 ones, a difference of 0 mV, and the model's long-record error was -0.024 mV.

**The model fault waited for a transistor run.** The DAC-driver fault aims at the SNDR row, and
its rerun of the old model bench carried a whole-modulator conversion at each corner, about
10 of the faults' 14 minutes. The split model bench runs no transistor transient and runs the
dac deck beside the other block decks, so it takes about 2 minutes a corner (125 to 132 s at
tt). On a patched copy of commit 2272e53 it read 62.1 dB at tt and 56.1 dB at ss_cold, against
the 78 dB limit.

**Offset servo at positive feedback.** offset1's servo drove the input pins from X1N - X1P, which
is positive feedback at DC because INP ends at SUMN, whose output is X1P. An operating point
does not care, and every sample converged, but the first test-mode servo built the same way
through the DAC1 nodes left 13 of 40 samples with OTA1's outputs at the rails. Both servos now
close with negative feedback. offset1 gives the same 40 offsets within a microvolt (`signoff
sim` at tt before and after), and the test-mode difference is -0.024 to +0.025 mV, mean ± 3σ. In a
scratch copy with a resistor between the INP-side shunt switch and VCM in the extracted netlist,
the row read -0.075 to +0.071 mV with 10 kΩ and -0.399 to +0.380 mV with 100 kΩ, a miss.

**ratio1 read the reference's droop.** Once every bench fed VREF through the board reference's
100 Ω, the resistor_ratio row read -0.73 to -0.53 %, mean ± 3σ, against its ±0.5 % limit (clean
clone CI run of b4ec00f). The bench's own 10 kΩ VCM divider draws 40 µA through that 100 Ω and
lowers the VREF pin by about 0.7 %, while its input source stays at 0.8 V, so the bench took the
droop for a resistor ratio. ratio1 now compares conductances, each path's current over its own
drive, and reads -0.116 to +0.089 % (`signoff sim` at tt, 40 samples). In a scratch copy with
200 Ω more source resistance on the INP side the nominal run read +0.195 % against -0.019 %,
the 0.215 % that half of 200 Ω in 46.5 kΩ gives. The reference's droop
itself is the model's, from the reference's resistance and the pin's current.

**Offset samples moved with the layout.** The offset row read -1.89 to 1.98 mV on the first
layout and -2.31 to 2.46 mV on the balanced one (offset1, 40 samples, tt), with the same 32
merged devices and sizes. Each seed draws every device's mismatch in the extracted netlist's
device order, and the new layout orders them differently, so the 40 samples are a different
draw of the same spread. Both are inside the ±3 mV stretch row.

## Layout

**First cut was loose.** The first script placed OTA1, the resistor array and C1 in three fields
joined by metal3 spines, 546 x 416 µm, with each row of the input pair in its own guard ring and
no dummies on the load or CMFB rows. The second cut puts the whole input pair with its dummies in
one n-well and guard ring, adds tied-off end dummies to the load and CMFB rows, and moves C1 beside
the resistor array and OTA1. The core is 382.6 x 341.9 µm (130,810 µm²), and the extracted loop
margin moved from 65.8 to 65.9 degrees at ff_cold (integrator1 bench). cap_mim_m3_1 units over
30 µm need `wmax 40 lmax 40` in `magic::gencell`, or the generator clamps them to 30 µm.

**Unbalanced virtual grounds.** The C1 array's row buses ran SUMN, SUMP, SUMN, SUMP, SUMN, so
SUMN carried 7.2 % more wiring capacitance than SUMP (MIM plate overlap taken out), OUTP 16 %
more than OUTN and DAC1P 23 % more than DAC1N (`benches/balance.py` on the extraction before
the change). A moving input common mode turns such an imbalance into a differential error. The
C1 array, the spines, the lanes and the switch rows are now mirror-symmetric with supply shields
between pairs, and every pair balances within 0.09 % (the balance bench in the integrator1
sign-off of the clean-clone CI run of 2897ad4). Magic here paints `obsm5` as real metal5, so no keep-out can be drawn
over C1. A metal5 VSS shield is drawn instead, which adds about 0.4 pF from each virtual ground
to VSS and lowers OTA1's crossover by about 4 %.

**CMFB margin fell with clean routing.** The old OUT lanes ran beside the SENSE lanes and put
about 27 fF across each sense capacitor, a phase lead that the CMFB loop had relied on. With the
lanes apart, loop1's common-mode margin fell to 48.3 degrees at tt and 44.5 degrees at ff_cold,
under the 45 degree limit (loop1 bench, extracted). The metal5 shield was not the cause (44.7
degrees without it). The sense capacitors grew from 7 µm to 10 µm squares in the schematic and
the layout, which gives 51.9 degrees at ff_cold (8 µm gave 47.4, 9 µm 49.8).

**Plate overlap of one MIM unit.** `make mim-unit` draws one cap_mim_m3_1 unit of each drawn
size and extracts it as the core is extracted. A 33.8 µm unit extracts as the kit device (2.307
pF at tt) plus 99.8 fF between its plates, 4.3 % high, and a 33.65 µm unit adds 98.9 fF. Every
extracted stage-1 figure is therefore a little pessimistic (C1 high, so the RC product and the
loop delay in periods read high), and the sign-off keeps the extraction as it is. The balance
bench takes the overlap out of each pair's wiring capacitance.

**Schematic pictures.** The render recipe of xschem's SVG through ImageMagick stopped with
"vector graphics nested too deeply" after about 400 style references and drew no text without
a named font. `make schematics` copies the layer styles into each element and names the font.

## Crossings

`make crossings` runs `sweeps/crossings.toml` on the extracted core: slow transistors with fast
passives at 1.62 V and -40 °C (ss_fastrc_cold) and 85 °C (ss_fastrc_hot), and fast transistors
with slow passives at 1.62 V and 85 °C (ff_slowrc_hot) and 1.98 V and -40 °C (ff_slowrc_cold).
On commit 743ff01 it ended SIGNOFF PASS in 2608 s of spec time on two cores. The worst figures
were the loop1 margin 60.2° and its common-mode margin 48.9° (ss_fastrc_hot), the loop2 margin
60.1° (ss_fastrc_hot), noise 16.8 µVrms (ff_slowrc_hot), start-up 2.77 µs (ff_slowrc_hot), the
lowest OTA1 and OTA2 outputs 0.383 V and 0.642 V (ss_fastrc_cold, -0.2 V), no decision error and
no density error at -0.2 V. The same configuration on trap at 1 ns, before the latch keepers,
counted 2 decision errors at ss_fastrc_hot. The crossings stay outside CI because the four dc
runs would take the whole sign-off past 30 minutes.

## Sine run on transistors

`make sine` converts a -6 dBFS tone (bin 5 of 4096 counted clocks, 12.5 kHz) at tt and ff_cold
on the extracted core with no device noise, and `benches/sine_spectrum.py` reads SNDR, HD2, HD3
and decision errors from BIT sampled once a clock.

**SNDR of 57 dB from a simulator tolerance.** The first complete run (tt, commit 9f68863, gear
at a 1 ns step, default reltol) gave an SNDR of 57.3 dB with HD2 at -57.8 dBc and HD3 at
-73.8 dBc, where the ideal loop gives 83 dB on the same record. The second harmonic pointed at
a fixed charge at each DAC bit change (L8). The dac bench, which runs a 50 ps step at
reltol=1e-4 and reads 0.0055 mV a change, was rerun at the modulator's settings: 1.28 mV a
change at a 1 ns step with the default reltol. Other settings gave 9.9 mV (reltol=3e-4),
-0.12 mV (reltol=2e-4), 0.026 mV (trtol=1), 0.23 mV (0.2 ns step, default reltol) and
0.0011 mV (1 ns step, reltol=1e-4), all at tt. The error does not fall steadily as the tolerance
tightens, so it is the Newton tolerance around each switching edge, not the circuit. The sine
deck now runs reltol=1e-4. On the dc deck (tt, +0.2 V, 512 counted clocks, one core each on a
loaded machine) reltol=1e-4 took 15.7 min against 15.0 min for the default, with the same count
(320 ones) and swings within 11 mV.

**Transistors against the model.** With reltol=1e-4 (`make sine`, commit e7121f6, extracted
core, no device noise) the tt run gave an SNDR of 84.5 dB, HD2 at -98.0 dBc and HD3 at
-85.9 dBc, no decision error, and lowest outputs of 0.402 V (OTA1) and 0.679 V (OTA2), which
are differential peaks of about 0.40 V and 0.24 V. The model without noise, on the same record
(4096 clocks, bin 5) with the block parameters that the model bench measured at tt, gives
84.5 dB, HD2 at -92.9 dBc, HD3 at -86.3 dBc and OTA peaks of 0.37 V and 0.24 V
(`python3 model/model.py PARAMS --no-noise --clocks 4096 --signal-bin 5`). On a record this
short a harmonic holds little more than the noise in its three bins, and the loop is chaotic, so
single records of the same loop spread by a few dB. At ff_cold the transistors gave
81.0 dB, HD2 at -91.3 dBc and HD3 at -81.6 dBc, no decision error, and lowest outputs of
0.327 V and 0.590 V (differential peaks of about 0.55 V and 0.42 V), against 81.6 dB, -97.5 dBc,
-81.9 dBc and 0.53 V and 0.42 V from the model on the same record. Both corners agree within
0.6 dB, so the model needs no further term for the circuit as it stands. On its own 2^16-clock
record without noise the model gives 86.5 dB at tt and 85.3 dB at ff_cold. The two runs took 98
and 117 minutes on a machine loaded with about eight other simulations.

**The transistor sine fell 12 dB under the model.** `make sine` at ff_cold on the circuit of
commit eed8196 (the PMOS VREF switches, the balanced first core, C1 and C2 at their new sides and
the stated board reference), run with `signoff sim sweeps/sine.toml sine --corner ff_cold`, read
72.5 dB (HD2 -81.2 dBc, HD3 -78.6 dBc), and a scratch copy with a 10 Ω reference read 71.3 dB.
The loop model on the same record, with the ff_cold parameters of the clean-clone CI run of
2897ad4 and no noise, reads 84.8 dB, and the transistors read 81.0 dB on the same record at
commit e7121f6. The two references read alike, so the reference source is not the cause. The in-band
floor rose by about 10 dB in every bin rather than in a few tones. The dac bench at the
modulator's 1 ns step reads 0.0032 mV a bit change (0.00065 mV with the old switches), too little
to explain it. The figure rises with a finer step and a tighter truncation tolerance (trtol),
so `make sine` at its 1 ns step is not converged at ff_cold. Those step and trtol runs were made
outside the project's record and have not been repeated here. `signoff/pending` lists it, and
the model's SNDR rows hold.

## Self-test logic

**Reset test hidden by test low.** The selftest bench ran its reset test with test low, and the
test-low branch clears every register at each clock, so a reset branch that cleared only done and
pass still passed. The bench now holds rst_n low and test high from time zero, counts unknown
outputs through the settle, count and read, and adds test falling mid-count, shift held high
before done, reset during the read, a reversed window and an all-ones count to every case. The
RTL passed all of them unchanged. `tests/faults/selftest_reset_partial.patch` plants that reset
branch. On patched copies of commit 10a9176 (`make -B logic`, then `python3 benches/selftest.py`)
it gave 495 failures, 29,232 unknown outputs and a count error of 2060.00, and the settle count
of 63 gave 152 failures, no unknown output and 0.52 counts. The clean design gives 0, 0 and
0.48 counts.

**Cases from the ideal loop.** The seven bitstreams came from the ideal loop. They now come from
`model.test_mode_bits` on the model bench's parameters at tt (commit 3037df1). The offsets and
counts at ±4.5 mV and zero stayed the same (2060, 2036 and 2048), and the bits changed.

**Window edge.** A scratch sweep of `model.test_mode_bits` at tt on the same parameters, not
kept in the repository, took offsets from 4.2 to 4.8 mV of both signs in 0.005 mV steps
(commit 3037df1). Each count lay between 0.85 counts below and 0.93 counts above
2048 + 2.56 × offset, so the window 2037 to 2059 (whole counts inside ±4.5 mV) passed a part at
-4.525 mV, and no offset inside ±4.5 mV fell outside 2036 to 2060. The tester window is now
2038 to 2058, one count of guard band inside the limit, and the cases one count either side of
its edges sit at ±3.906 mV (2038 and 2058) and ±4.297 mV (2037 and 2059).

**Co-simulation passed a dead bitstream.** With BIT stuck low, the software count and the
logic's count were both 0, and count_mismatch was 0. It now also adds the software count's
distance beyond 3 counts from 298 and one for each pass output (pin and serial flag) that differs
from the pass of 298 in the 290 to 305 window. `signoff sim signoff/molvex.toml cosim --corner tt`
on commit 10a9176 gave a software count, logic count and register count of 298, no count, done,
step, software-count or pass error, no decision error, both pass outputs high and a
count_mismatch of 0, in 661 s. A scratch copy of that run's deck, with the modulator's output
moved to its own node and the BIT node that the counter and the software count read held at 0 V
by a source, gave counts of 0, a software-count error of 295, 2 pass errors, 297 decision errors
and a count_mismatch of 297, where the terms that existed before give 0. That copy is not a
bench and is not kept.

**Co-simulation at a finer step.** Scratch copies of the cosim run deck (commit 10a9176, tt,
run by hand without signoff's ngspice start-up file) at a 1 ns and a 0.5 ns maximum step both
counted 297, with count_mismatch 0, no decision error, both pass outputs high and no
time-reversal error. Their sampled bits were identical for the first 154 clocks and differed in
36 of the 592 after that, as a chaotic loop amplifies a small numerical difference, while the
count stayed the same. signoff's own run of the same deck at 1 ns counts 298 (commit 10a9176 and
the CI run of f002801). 0.13 V gives 297.6 over 512 clocks, so the loop lands on either
neighbour, and the row's ±3 count window holds both. The waveforms of the 0.5 ns copy, looked at
once and not kept, show the count register stepping once for each BIT that is high from edge 67,
done rising at edge 578, and the serial result 0000100101001 and a pass flag of 1 on sdo.

**Time reversal in d_cosim.** At reltol=1e-4 the first cosim run (tt, commit cc919f8) printed
612 "time reversal" errors from the Icarus shim, from the first count change on, and signoff
voided it, although its counts agreed (297 in both). With a 10 ps output delay d_cosim cuts an
accepted step back to each output change, and ngspice then stepped behind the Icarus time. The
counter's outputs now have a 1 ns delay, the deck's longest step, so every output is sent from
the step in which it arose. Shortened scratch runs of 130 clocks gave no such error at 1 ns, and
none with the earlier trtol=0.5. Note that ngspice sets trtol to 1 in any deck with XSPICE
devices, so "the default trtol" is 1 in this deck.

## Run time

**One transient setting.** Every whole-modulator transient (dc, the agreement bench's
conversion, cosim and sine) runs gear at a 1 ns maximum step with reltol=1e-4 and the default
trtol. trtol=0.5, which the dc and cosim decks used before, also removes the charge error at each
DAC bit change, and costs the same: over the first 150 clocks at tt (extracted core, +0.2 V, one
core each, side by side) reltol=1e-4 took 92.9 s for 63,668 timepoints, trtol=0.5 took 99.9 s for
70,138, and the default tolerances 46.8 s for 29,077. Raising itl4 to 30 changed nothing, since
every rejected step is rejected on truncation error, not on Newton convergence. The whole dc run
at tt and +0.2 V gave the same figures at both settings (320 ones, no decision error, supply
0.479 mA, start-up 2.04 µs against 2.03 µs, lowest OTA1 output 0.461 V against 0.460 V). The same
run at a 0.5 ns maximum step again counted 320 ones with no decision error, start-up 2.04 µs,
supply 0.479 mA and lowest outputs within 1 mV, and a -0.2 V run counted 192 ones, with BIT
equal to the comparator's decision at every sampled edge and both output common modes settled
2.0 µs after the ramp (waveforms looked at once, not kept).

**Where a clock goes.** One dc run at tt, +0.2 V (commit 328a800's deck, extracted first core
with merged fingers, ngspice `rusage all`, one core on an otherwise quiet machine) took 370 s for
the 1 µs ramp and 577 clocks: 241,959 timepoints, of which 56,409 (23 %) were rejected, and
903,270 Newton iterations, 3.7 a timepoint. The circuit has 989 equations, 146 MOSFETs and
80 kit resistors and capacitors. Device evaluation (matrix load) took 264 s (71 %), LU
factorisation 62 s (17 %), the solve 18 s (5 %) and truncation-error control 13 s (3.5 %).
Netlist parsing and subcircuit expansion took under 2 s. A clock therefore costs about 0.63 s,
413 timepoints and 1,540 iterations, and each iteration loads every device once (about
0.29 ms). The cost of a block still to come is roughly proportional to the devices it adds, at
about 2 µs a MOSFET an iteration, or 1.8 s a MOSFET in each dc run at tt, as long as it adds no
faster edges that shorten the steps. Fifty more switches would add about 90 s, or a quarter, to
every dc run.

**CI over its 30 minutes.** Three attempts were made to bring `bash .ci/run` inside the 30
minutes that the specification aims at, each on a clean clone with an empty HOME and 8 otherwise
idle cores, and no row, corner, input point or tolerance was given up in any of them.

1. Transient settings. No setting is both faster and right (above): trtol=0.5 costs what
   reltol=1e-4 costs, the default tolerances leave a charge error at each bit change, and a
   larger itl4 changes nothing.
2. The model bench split (commit f002801). The run took 2022 s: the molvex spec check 1721 s,
   its four faults 254 s (about 14 minutes before the split), integrator1 35 s after it, and the
   build and set-up about 12 s, with the Python tests (123 s) beside the sign-off. The 16 dc
   runs took 389 to 599 s each, the agreement runs 447 to 561 s, the co-simulation 709 s
   (ngspice lowers trtol to 1 in a deck with XSPICE devices), the model runs 171 to 199 s and
   the dac runs about 150 s each. signoff starts the runs in the order of the rows, locked rows
   first, so the eight test-mode dc runs of the project's own rows started last, between 10 and
   19 minutes in, and the ff_cold one ended the spec check at 28.7 minutes.
3. integrator1 beside molvex, and signoff/pending printed (commit 800e804). The run took 1851 s
   (30.9 minutes): the spec check 1610 s, the faults 233 s, integrator1 65 s beside them, and
   the Python tests 139 s beside the sign-off. Its runs added up to 11,128 s, 364 to 683 s for
   each transient, against 11,614 s in the run before on the same code paths, so about two
   minutes of the difference is the machine, not the change.

The spec check's runs need about 24 minutes of the 8 cores even if every core were busy to the
end, and the faults about four more, so the CI time stays listed in signoff/pending.

**The main command in CI, and two cores.** `make` on a clean clone converted both inputs and then
exited 2, because `signoff sim` of the whole configuration fails the test-mode rows that a
normal-mode conversion does not measure. `make` now runs `sweeps/convert.toml`, which holds only
the conversion's rows. A clean clone's `make` exited 0 in 6.2 minutes and printed both
conversions (192 and 320 ones), and a scratch copy with the supply row's limit set to 0.1 mA
exited 2 and printed `fail supply_current: 0.478945 mA (at most 0.1)` with the verdict. CI now
runs `make` itself, and takes its job count from `nproc`, which follows the CPU affinity. On 8
cores or more `make` runs beside the sign-off, and on fewer it runs first. It first ran beside
at nice 19, to take only the cores that the spec check's last runs leave idle, but in a clean
clone run of b4ec00f with two sine runs on the same machine its conversions got no CPU and hit
their 30-minute time-out, so it now runs at normal priority. Clean-clone runs of commit
2a69930 and of the final commit 2897ad4 were measured:

| Cores | Wall time | CPU time | Spec check | `make` |
|---|---|---|---|---|
| 8 (with this session's own model and test runs beside it for part of the time) | 1990 s | 12,452 s | 1746 s | 1688 s, beside, ending inside the spec check's tail |
| 2 (`taskset -c 0,1`, nothing else on those cores) | 6844 s | 13,185 s | 5914 s | 439 s, first |
| 8, commit 2897ad4, the final circuit of this work | 2163 s | 13,909 s | 1898 s | 609 s, beside |

The two-core run landed inside the 120 minutes that CI allows, with 6 minutes to spare, and its
CPU time is over the 13,000 CPU-seconds that keep a 2-core CI inside its 120 minutes, so every block added to the whole-modulator
transients must be paid for elsewhere. The eight test-mode dc runs of the project's own rows
take about a third of the CPU time, and the agreement bench's four conversions repeat the dc
bench's +0.2 V point. The test that compared the model bench's child processes by file stamps
failed under load. It now reads the order from the bench's own progress lines.

**Earlier measurements.** The dc bench (the whole modulator from the supply ramp to 64 settling and 512 counted clocks)
ran gear at a 1 ns maximum step with trtol=0.5 then, on the extracted core with merged fingers. Most
of its time goes into device evaluation (about 70 %), and the linear solver takes about a fifth,
so KLU gave nothing. With 200 counted clocks one run took 296 s of CPU at tt and 462 s at ff_cold
on a loaded machine, against 190 s and 350 s at the default trtol, which was wrong at each DAC
bit change (see the sine run).

In the clean-clone CI run of commit 83d2830 (`bash .ci/run`, 8 cores shared with two sine runs
for its first half hour) the spec check took 3111 s. Its runs added up to 15,480 s for the 16 dc
runs (968 s on average, 1248 s at most at ff_cold), 4296 s for the four model bench runs, 1134 s
for the co-simulation, 606 s for the four dac runs, 415 s for the flow, and seconds for the loop,
noise, offset, ratio and selftest runs. The planted faults then run after the spec check, and
signoff gives each of them two cores: the DAC driver fault reruns the model bench at all four
corners, two at a time, which adds about 25 minutes. That run was stopped after it had caught
the fault at tt and ss_cold (56.7 and 62.2 dB), to free the machine for the CI run of the final
commit. That run, `bash .ci/run` on a clean clone of commit 12bda73 with the machine shared with
the end of the first, exited 0 in 5026 s (84 min): the molvex spec check in 3422 s, its three
faults in 1535 s, both configurations SIGNOFF PASS and 188 Python tests passed beside them. The
whole CI therefore takes well over an hour on this machine, and an estimated 50 minutes or more
on an idle one, against the 30 minutes that the specification aims at (the
plan's limit is 120 minutes). The 21 whole-modulator transients that the rows need (16 dc runs,
four model runs and the co-simulation) and the model fault's four more set this, and no row was
dropped to shorten it. `make test` runs the Python tests (about three
minutes on one core) beside the sign-off and prints every run's time.
