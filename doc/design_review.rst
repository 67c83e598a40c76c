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
