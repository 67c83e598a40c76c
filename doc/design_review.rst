Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who read only the
specification and the plan. Each finding below is a case they could show to fail, with the fix that
is now in the design and the run that covers it. A second reading of the plan, done without
simulation, added S1 and S2.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Standard pfet_01v8 input pairs need about 1.2 V of source-gate voltage at ss_cold. At a 0.4 V
       input common mode the tail has no headroom at 1.62 V, and OTA2 has none even at tt.
     - high
     - pfet_01v8_lvt input pairs. OTA1's output common mode is 0.6 V, so OTA2's virtual ground sits
       near 0.5 V.
     - loop1, loop2 and dc at every corner (operating point printed)
   * - R2
     - A half-period retiming delay leaves the direct-path compensation (a resistor ratio) untracked
       over the kit's RC spread. SQNR at -6 dBFS falls to 74 dB at the low-RC corner.
     - high
     - Retiming delay of about 0.1 T from a res_high_po and MIM RC. Coefficients chosen for the best
       worst case over RC 0.72 to 1.34 with the delay spread.
     - model/loop.py sweep test; dc at ff_cold records OTA1's swing; model.sndr_db at every corner,
       with the measured retiming delay and RC products
   * - R3
     - A loop-gain probe at the OTA input finds no crossing because the integrators have no DC
       feedback, and a common-mode probe there misses the CMFB loop.
     - high
     - The DC point is held by bench inductors. Tian probes sit between each OTA's outputs and all
       they drive, including its CMFB sense resistors, which have their own ports for this. The
       1 kHz loop gain and the operating point are printed.
     - loop1 and loop2 at every corner, both DAC states at ss_cold and ss_hot (one state elsewhere, see
       the design notes)
   * - R4
     - Inductors across the integration capacitors alone drag both virtual grounds to VOCM, and
       .noise then linearises a starved OTA.
     - high
     - A DC source in series with each inductor equal to VOCM minus that virtual ground's running
       level. The operating point is printed and no figure is given when it is more than 20 mV off.
     - noise and loop benches at every corner
   * - R5
     - Signed figures judged against a lone maximum fail by their sign alone.
     - high
     - Judged names carry magnitudes. Signed values are printed under other names.
     - dc (error_mv, supply_ma); selftest count_error with its -4.5 mV case, whose count is below
       the expected one
   * - R6
     - At zero input the loop settles into short limit cycles, so a test-mode co-simulation cannot see
       a settle or window count that is off by an even number of clocks.
     - high
     - The co-simulation converts 0.13 V in normal mode, and done is checked at its exact clock.
     - cosim (done at its exact clock, count_mismatch) and selftest; the planted settle count of 63
       is caught by selftest_bench
   * - R7
     - The offset bench nulls through the input pins, so the integrator's input offset is twice
       OTA1's. A large low-offset pair loads C1 and lowers the feedback factor.
     - medium
     - Offset budgeted at OTA1 (about 2.2 mV 3 sigma). The allocation includes the pair's capacitance.
     - offset1 at 40 samples; loop1 at ss_hot
   * - R8
     - res_high_po at 2 um width gives a ratio 3 sigma of 0.42 to 0.50 %.
     - medium
     - Matched resistors at least 4 um wide in few long units. model/allocate.py prints the expected 3
       sigma.
     - ratio1 at 40 samples
   * - R9
     - A 100 ohm series input switch gives HD3 of about -76 dBc at ss_cold.
     - medium
     - Series NMOS sized for at most 10 ohm at ss_cold.
     - the model bench's input-path deck (Ron at 0.2, 0.4 and 0.6 V at every corner); model HD3
   * - R10
     - The whole-modulator transients and mismatch runs overrun the CI time.
     - medium
     - The tt dc run was timed first (1 min 45 s on one core) and budgets count runs. The sign-off
       prints the time of its rows, and the design notes keep each bench's time from the last run.
     - the recorded time of the whole sign-off run (design notes)
   * - S1
     - At ff_cold OTA1's outputs swing to about 0.15 V, where the NMOS output device leaves saturation
       and the gain collapses at each peak. A model with one DC gain cannot see it.
     - high
     - Stage 1 is scaled so its outputs peak at no more than 0.35 V a side at the low-RC corner (above
       0.25 V). OTA1's output devices are low-threshold and keep over 70 dB of gain at 0.245 V. The
       model will take gain against output voltage.
     - the project's rows stage1_swing and stage2_swing (lowest OTA output while converting, at
       least 0.2 V at every corner); the model's gain deck, which reads each OTA's gain against its
       output up to 1.2 V at every corner
   * - S2
     - Stage-2 resistors of a few hundred kilohm drawn 4 um wide carry about 2 pF to substrate, which
       delays their current by about a clock period. End-lumped capacitance shows none of it.
     - high
     - R2 and Rdac2 are 0.35 um wide and simulated as ten series sections, each with the kit's own
       body capacitance.
     - model/allocate.py test of the delay limit; dc and loop2 at every corner; the model's
       stage2_delay_ns from the integrator_rc deck at every corner

Review of the first landing
---------------------------

The first whole modulator on its schematics was reviewed by reading its netlists and benches and by
rerunning its benches with their waveforms saved. A second reading ran the DAC alone at ss_cold.
Each finding below names the fix now in the design and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The retiming flip-flop did not pass every decision. At a 1 ns step 5 to 8 % of the clocks
       carried a dropped or flipped bit, which the averaged density hid.
     - high
     - The flip-flop is a sense amplifier and NAND latch on the one delayed clock, so no ck and ckb
       skew exists, and its latch has 2 um keepers. The dc bench counts BIT one instant a clock and
       prints the clocks in which BIT differs from the comparator's decision. Clocked benches run
       gear at a 1 ns step, because trap at that step flipped the latch at its precharge edge.
     - dc rows decisions and decisions_test, dac row dac_retiming, at every corner
   * - L2
     - The swing rows were read through the failing flip-flop and in normal mode only.
     - medium
     - Swing rows raised to 0.25 V and run in both test-mode cases. The loop model prints each
       OTA's swing with the OTA lags.
     - dc rows stage1_swing, stage2_swing and their test-mode rows; ``make sine``
   * - L3
     - Test mode was never simulated on transistors.
     - medium
     - The dc bench runs in test mode from the ramp and with TEST raised after 100 clocks, the
       source left at +0.2 V.
     - dc row test_offset at every corner
   * - L4
     - The matched resistors and OTA1's nulling resistor had widths that Magic's generator cannot
       draw.
     - high
     - The drawable widths are an input of model/allocate.py. Rin and Rdac1 are 5.73 um wide and the
       nulling resistors 1.41 um.
     - model/allocate.py tests; LVS of the drawn core; ratio1 at 40 samples
   * - L5
     - The schematics were grids of devices joined by labels.
     - medium
     - Every block is redrawn with wires, mirrored halves and sizing notes. The netlists were
       compared device for device before and after. ``make schematics`` renders them.
     - doc/schematics/*.png; the netlist comparison in the design notes
   * - L6
     - At tt and ff_cold the loop benches reached one DAC state only.
     - low
     - The loop benches hold the DAC's own clock high with the data set, so its sense amplifier
       keeps the requested state at every corner.
     - loop1 and loop2 at every corner (bit_level reads both rails)
   * - L7
     - Block figures in the design notes came from scratch testbenches outside the repository.
     - low
     - The model's block decks replace them and run at every corner.
     - the block decks in benches/ (ota_gain, ota_crossover, integrator_offset, integrator_noise,
       integrator_rc, input_path, comparator, dac) run by the model bench at every corner
   * - L8
     - The DAC lost a fixed charge at every bit change, because sel and selb reached the switches
       through chains of unequal length.
     - high
     - Each latch output drives an equal three-inverter chain, whose last stage breaks before it
       makes with the same gap for a rising and a falling bit. A dac bench fits the stage-1 current
       of three patterns against their rate of bit changes.
     - dac row bit_change at every corner
   * - L9
     - OTA1's in-place crossover adds delay that does not follow the RC product, and the
       coefficient search ignored it.
     - medium
     - model/loop.py models each OTA as a first-order lag at its measured crossover and searches
       the stage-2 coefficients over the RC spread, the delay spread and both OTA speeds.
     - model/loop.py tests and ``make coefficients``; model.sndr_db at every corner with the
       measured crossovers
   * - L10
     - ratio1 counts the 1 kohm source in the input path, so the resistor corners move the gain by
       about +0.42 % and -0.32 %.
     - low
     - The gain error over the corners goes into the datasheet. ratio1 now takes the DAC's
       differential current, because the sum of both sides, which it took before, cancelled any
       error that Rin and Rdac1 share and read only the side-to-side mismatch.
     - ratio1 at every corner (design notes and the datasheet's gain-error table)
   * - L11
     - The whole modulator on transistors read about 77 dB SNDR at -6 dBFS without device noise.
     - high
     - L8 and L9 are mended and a sine run on transistors is kept as a make target. Its first run
       read 57 dB, from a charge error that the simulator's default step control left at each
       bit change; the sine deck runs reltol=1e-4 and the whole-modulator benches trtol=0.5.
     - ``make sine``: 84.5 dB at tt and 81.0 dB at ff_cold without device noise, within 0.6 dB of
       the model on the same record (design notes); model.sndr_db at every corner

Second and third landings
-------------------------

The drawn first core, the model, the self-test logic, the flow and the datasheet were reviewed
by reading the layout, the extraction, the five blocks, the model and the logic, and by rerunning
the benches with more nodes saved. Findings M1 to M15 and M17 are mended, M16 in part (the DAC
schematic is still one long row), and M18 waits for the C1 and C2 trim that follows the offset
trim.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - CI took 42 minutes on 8 cores. The model fault reran the model bench, with its transistor
       conversion, at four corners, and each whole-modulator transient costs about 0.6 s a clock
       at tt, set by the accuracy that the DAC's bit changes need.
     - high
     - The model bench is split into ``model`` (block decks and SNDR) and ``agreement`` (block
       decks, one conversion at +0.2 V and the DC density). The model fault aims at ``model``.
       Every whole-modulator transient runs gear at reltol=1e-4 with the default trtol, and one
       dc run at tt is profiled in the design notes.
     - the clean-clone CI time, with each run's time printed by ``make test``
   * - M2
     - The self-test reset test ran with test low, which clears every register, so a design whose
       reset clears only done and pass passed it.
     - high
     - test is high from time zero through the first reset, unknown outputs are counted through
       the settle and count phases, and sequences for test falling mid-count, shift before done,
       reset during shift, an inverted window and an all-ones count are added.
     - selftest bench (rows selftest_reset and selftest_bench); the planted fault
       selftest_reset_partial.patch must fail it
   * - M3
     - The cosim row passed when nothing was counted, because a BIT stuck low gives a software
       count and a logic count of zero.
     - high
     - count_mismatch also counts a software count more than 3 from 298 and every pass pin or
       serial pass flag that differs from the expected one.
     - cosim at tt; a scratch run with BIT held low (design notes)
   * - M4
     - The model's 2^17-clock mean was compared with the transistors' 512-clock window, which
       moves in 3.125 mV steps.
     - medium
     - The model counts over the dc bench's own window (64 settling and 512 counted clocks from
       empty integrators). Its long-record mean is printed beside it.
     - agreement bench at every corner (row model_agreement)
   * - M5
     - The self-test bitstreams came from the ideal loop, so count_error was decided before the
       logic ran.
     - medium
     - ``model/selftest_cases.py`` writes them with the model's test-mode bits on the model bench's
       tt parameters, committed with their generator.
     - selftest bench (row selftest_model_count)
   * - M6
     - The datasheet said the window 2037 to 2059 passes parts within ±4.5 mV, while whole-count
       edges pass only ±4.30 mV.
     - medium
     - The datasheet gives ±4.30 mV and the reason for the window.
     - the datasheet; the selftest cases at ±4.5 mV, which fail the window
   * - M7
     - Each DAC bit change draws about 0.2 pC from VREF, and the mean current follows the signal.
       A 300 ohm reference with memory took a sine on transistors from 85.6 to 82.7 dB.
     - high
     - 11.5 pF of MIM decoupling at the VREF pin in the bias block. The datasheet states the
       source (at most 100 ohm from DC to 80 kHz, at least 100 nF at the board), every bench feeds
       VREF through 100 ohm, 100 nF and 1 ohm of package, and the model takes the reference's
       resistance and capacitances.
     - every bench; model bench; `make sine` at ff_cold with the stated source and with 10 ohm
   * - M8
     - The DAC's VREF switch has 19 mV of overdrive at ss_cold, so full scale moves about 1.4 %/V
       with VDD.
     - medium
     - An lvt PMOS with its n-well at VREF beside each lvt NMOS VREF switch, driven from the
       opposite select so both chains carry the same load. The dac bench prints each switch's
       resistance and the full scale's supply sensitivity at every corner.
     - dac bench (bit_change, dac_retiming); the datasheet's supply figures
   * - M9
     - Nothing shows that test mode reads the offset of a mismatched part, and leaving test mode
       is never simulated.
     - medium
     - The offset_test bench nulls each of offset1's 40 samples in normal mode and with TEST
       high through the DAC1 nodes, and an own row holds the difference within ±0.3 mV. dc mode 3
       leaves test mode after 100 clocks.
     - offset_test (row test_offset_match); `make leave-test`, recorded
   * - M10
     - The model's SNDR row read one noise seed, which at ss_hot was the best of eight.
     - medium
     - The model bench runs eight named seeds and reports the lowest.
     - model bench at every corner (row sndr)
   * - M11
     - The VCM pin's source impedance is 50 kohm, not 37.5 kohm.
     - low
     - The datasheet gives 50 kohm.
     - the datasheet
   * - M12
     - Magic counts the metal4 over metal3 overlap of every MIM unit on top of the kit's model,
       and the schematics use the generic resistor model while the extraction uses the
       fixed-width ones.
     - high
     - Fixed-width models in every schematic and SPICE file (the sign-off's model set makes them
       the generic model at that width). The allocation gives each MIM unit's drawn side with
       the kit's 0.15 µm edge growth (C1 33.65 µm, C2 18.39 µm). The plate overlap stays in the
       extraction as a pessimism, shown on one unit by `make mim-unit`. The coefficient search
       covers RC 0.72 to 1.40 and a delay of 0.13 T times the RC ratio. It prefers k2 = 2.0 and
       k3 = 0.35, which the model on the corners' parameters reads no better, so the
       coefficients stay and the ideal loop's misses on that grid are listed.
     - allocate tests; `make mim-unit`; `make coefficients`; signoff/pending (coefficients)
   * - M13
     - The virtual-ground routing of the C1 array is unbalanced (SUMN carries 7 % more wiring
       capacitance than SUMP).
     - medium
     - Mirror-symmetric C1 array, spines, lanes and switch rows with shields between pairs. The
       balance bench prints each pair's imbalance (plate overlap taken out), every pair within
       0.09 %.
     - integrator1 balance rows (at most 2 %)
   * - M14
     - No substrate tap near the input pair, no shield over C1, the DAC1N pin beside the SUMP
       spine, and no dummies on the small resistors or the CMFB mirror row.
     - medium
     - A tap ring round the input pair's well, a metal5 VSS shield over C1 and a metal4 shield
       over the SUM spines (Magic here cannot draw a keep-out), the DAC1 spines 15 µm from the
       SUM spines with shields between, and dummies on the sense and nulling resistors and the
       CMFB mirror row.
     - DRC, LVS and the extracted rows of integrator1 and molvex
   * - M15
     - ``layout/merge_fingers.py`` dropped any instance parameter other than W, L and the areas.
     - low
     - It fails on any MOS parameter it does not handle.
     - tests/test_merge_fingers.py (m, mult and sa cases)
   * - M16
     - The README opened with sizing and blocks before its results, ``make`` printed test-mode
       rows for a normal-mode conversion, and the DAC's schematic is one row 3000 pixels wide.
     - low
     - The README opens with the IP, its diagram and its results, and ``make`` prints only the
       conversion's figures. The DAC sheet is still one long row.
     - reading
   * - M17
     - The model's Ron table stops at 0.6 V, and the series switch reads 39 ohm at 0.8 V a pin at
       ss_cold.
     - low
     - The input_path deck measures the switch every 0.1 V from 0 to 0.8 V a pin (256 ohm at
       0.8 V at ss_cold, where its NMOS is nearly off), the model takes a cubic spline through
       the nine points, and `make plots` draws SNDR against level to 0 dBFS at tt and the worst
       corner.
     - model bench; `make plots`
   * - M18
     - The stretch SNDR row is missed at every corner. At ss_hot the model is limited by
       quantisation noise, because the RC product is 1.31 of typical.
     - medium
     - Open. A C1 and C2 trim to centre the RC product, planned after the offset trim.
     - model bench (row sndr_stretch, printed)

Offset-trim plan
----------------

The plan of the offset trim was reviewed by arithmetic before any of it was built. Its fixes are
in the plan, and none of the trim is built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Keeping a bit while the count stays on the offset's side truncates, so the residual over 40
       samples is near uniform over one LSB and a ±0.3 mV row fails.
     - high
     - One more step at the kept code plus one LSB, keeping the code whose count is nearer
       mid-scale.
     - not yet built (trim search bench)
   * - T2
     - Two 127-tap multiplexers add about 500 MOSFETs to the 146 of the modulator, and the
       transient's time follows the device count.
     - high
     - An R-2R ladder a side whose legs switch between VCM and a rail, with one dc run timed at tt
       before it lands.
     - not yet built (CI time)
   * - T3
     - test may change only while rst_n is low and reset clears the code, so a searched code is
       lost on leaving test mode.
     - medium
     - A two-flop synchroniser on test, and trim_load to reload a kept code.
     - not yet built (selftest bench sequences)
   * - T4
     - INP's Rin ends at SUMN, so the ladder into SUMP acts as a rise of INN. A wrong sign in the
       logic ends at +17.7 mV with the range flag and no check would see it.
     - medium
     - The Icarus loop takes each code's step and sign from a table written by the transfer bench,
       and the cosim runs test mode at a loaded code.
     - not yet built (selftest bench, cosim)
   * - T5
     - A residual-over-temperature row on the model cannot fail, because the model holds one
       systematic offset a corner.
     - medium
     - The 40 samples with their 27 C codes rerun at -40 C, 85 C, 1.62 V and 1.98 V.
     - not yet built (trim drift bench)

Fourth landing
--------------

A clean clone was run as CI runs it, on 8 cores and held to two, and its main command was run as
a new user would run it. Five slips of the self-test logic that no bench was tuned on each failed
the selftest bench, and ±0.6 V and a bias current of 8 and 12 µA converted within one count.
H1 came from held-out -6 dBFS sines on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - `make` exits 2 on a clean clone although it converts -0.2 V and +0.2 V exactly (192 and 320
       ones), because `signoff sim` on the whole configuration fails the test-mode rows that a
       normal-mode conversion does not measure.
     - high
     - `make` runs `sweeps/convert.toml`, which holds only the rows a conversion measures (density,
       start-up, supply current, swings, decisions) at their specification or own limits, and
       prints the failed rows when one is missed or missing.
     - CI runs `make` on its clean clone
   * - N2
     - signoff/pending gave the CI time as 30.9 minutes "at best", while a clean clone of the same
       code took 28.0.
     - low
     - The ci_time row names each measured clean-clone run with its commit and cores, and stays
       only while the aim is missed.
     - signoff/pending
   * - N3
     - CI takes 10,639 CPU-seconds, about 89 of the 120 minutes that CI allows on 2 cores, and each
       block added to the whole-modulator transients adds to every one of them.
     - medium
     - CI prints its CPU time (user and system of every process it waited for) beside its wall
       time, and each added block is timed in one dc run before it lands.
     - CI output
   * - N4
     - Held to two cores, CI failed after 93.5 minutes. `make test` started signoff with 8 jobs,
       so every whole-modulator run had a quarter of a core and 10 of the 29 spec items hit their
       bench's time-out.
     - high
     - The job count is the machine's core count (`nproc`, which follows the CPU affinity). Below 8
       cores the main command runs before the sign-off rather than beside it.
     - CI on the machine it runs on
   * - N5
     - test_block_decks_collect_every_parameter judged the order of two child processes from file
       time stamps and failed under load.
     - medium
     - The model bench prints a line as each block deck starts and ends, and the test judges the
       order from those lines.
     - the test itself
   * - N6
     - Start-up omitted that VREF must settle first, the dac bench's VREF charge was called a
       third low, and an unconverged 1 ns sine stood for ff_cold.
     - medium
     - The condition is stated; both other claims are withdrawn.
     - the datasheet
   * - H1
     - Held-out sines at ss_cold read 0.1 to 2.7 dB below the model on the same records (1.7 dB
       on average over three tones), while tt, ss_hot and ff_cold read at or above it.
     - medium
     - Open. `make sine` is to cover ss_cold with the model run on the same record beside it, and
       the mechanism is to be found and put in the model.
     - not yet built (make sine, recorded)

Clocked-core and 84 dB plans
----------------------------

The plans for the drawn comparator and DAC and for a tuned loop toward the 84 dB stretch row
were reviewed with the corner parameters and an ideal loop before either was built. Only the
drawn clocked core is ordered so far.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Tuning logic live in every whole-modulator transient adds 300 to 500 MOSFETs, and a d_cosim
       device lowers trtol to 1, so CI would take about 50 minutes on 8 cores.
     - high
     - A short tuning step at each bench's corner, then the conversion with the code held as
       static levels. Only the tt co-simulation runs the sequence live.
     - planned
   * - P2
     - Coefficients chosen only for the tuned window read 37 dB at code 0 at ff_cold and 67.6 dB
       at RC 0.72, and a replica comparator the size of the StrongARM's pair has about 42 mV 3σ of
       offset, a ±14 % RC error.
     - high
     - Coefficients best over the window and at least 80 dB untuned, a mid-code reset, a larger
       or auto-zeroed replica, and tuning rows over mismatch with one forced failure.
     - planned
   * - P3
     - Bank units that are off and tied to VCM put 6 pF on each OTA1 output at code 0, so loop1's
       margin falls to about 49 to 53 degrees at ss_hot.
     - high
     - An off unit's virtual-ground plate goes to its own OTA output, and loop1 and loop2 run at
       each corner's code and at code 0.
     - planned
   * - P4
     - The dac and model decks instantiate the comparator and DAC schematics. A driver route 15 fF
       heavier on one side moves a switch edge by about 50 ps, 0.2 mV a bit change, which no row
       would see.
     - high
     - The dac deck and the model's comparator and dac decks instantiate the drawn clocked core.
     - not yet built (dac bench, model bench)
   * - P5
     - Halving R1 and doubling C1 gives 83.0 dB at ss_hot before the seed spread, short of 84 dB.
     - medium
     - A budget that sums SQNR, noise, HD3 and the seed spread, with the series switch scaled by
       1/R1, and current and area estimated first.
     - planned
   * - P6
     - rc2 is 1.011 to 1.060 of rc1, a C2 bank at the second virtual ground would bypass Rz2, and
       NMOS-only delay switches stop passing near 0.9 V at ss_cold.
     - low
     - C2's fixed part 4 % larger with its units between C2 and Rz2, and transmission gates in the
       delay bank.
     - planned

Macro plan
----------

The plan of one drawn macro that holds every core was reviewed against the CI run's times. Every
coupling between cores that could be computed was linear or a few microvolts.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - Four more whole-modulator runs on the macro (1,601 CPU-seconds) take CI to about 31.5
       minutes on 8 cores, and with the trim's switches in every run to 120 to 132 minutes on 2.
     - high
     - The macro with its layout in the whole-modulator configuration, adding no run, checked in
       one dc and one loop1 run's netlist, or else one macro row at every corner.
     - planned
   * - Q2
     - Once integrator2 or the clocked core has its layout key, the OTA2 Miller and DAC driver
       faults, which patch schematics alone, are no longer simulated or fail LVS.
     - high
     - Each circuit fault moves into its block's layout script and schematic together, built with
       the layout and extraction, before the key lands.
     - not yet built (faults, with the second and clocked cores)
   * - Q3
     - The macro's configuration has no locked limits file.
     - low
     - A locked limits file with the corners and the macro's row once the macro is ordered.
     - planned
   * - Q4
     - RT drawn in integrator1 but kept in the trim's schematic would appear twice or fail LVS, and
       integrator1 gains two ports that every bench of it must take.
     - low
     - RT moves between the schematics in the same commit as the layout.
     - planned
   * - Q5
     - The trim takes its code and the complements, and the logic drives the code only.
     - low
     - Inverters in the bias core, or both polarities from the logic.
     - planned
