* Molvex sine conversion at -6 dBFS
.include ../spice/modulator.spice
.include reference.spice

.param clocks=4096
.param signal_bin=5
.param amplitude=0.4
.param step=1n
.param vcm_source=0.4
.param tclk={1/10.24e6}
.param tramp=1u
.param tstart={tramp+64*tclk-1n}
.param tend={tstart+clocks*tclk}
.param fsignal={signal_bin/(clocks*tclk)}

* supply and bias ramps, the board reference already up
VSUPPLY VDDRAW 0 PWL(0 0 {tramp} {vdd})
RSUPPLY VDDRAW VDD 0.5
XREFERENCE VREF 0 board_reference
IBIAS 0 IBIAS PWL(0 0 {tramp} {ibias})

* bridge and gain source, 1 kohm a side, tone from the end of the ramp
VSOURCEP SRCP 0 DC {vcm_source} SIN({vcm_source} {amplitude/2} {fsignal} {tramp})
VSOURCEN SRCN 0 DC {vcm_source} SIN({vcm_source} {-amplitude/2} {fsignal} {tramp})
RSOURCEP SRCP INP 1k
RSOURCEN SRCN INN 1k

* clock from the first edge after the ramp, 1 ns edges through 50 ohm
VCLOCK CLKRAW 0 PULSE(0 {vdd} {tramp} 1n 1n {tclk/2-1n} {tclk})
RCLOCK CLKRAW CLK 50

* normal mode
VTEST TESTRAW 0 0
RTEST TESTRAW TEST 1k

XMOD VDD 0 INP INN VREF VCM IBIAS CLK TEST BIT modulator

* next stages: self-test logic input and the front end's VCM input
CBIT BIT 0 20f
CVCM VCM 0 2p

* Every whole-modulator transient runs gear at reltol=1e-4 and the default trtol. The
* default reltol leaves a charge error at every DAC bit change (the dac bench at a 1 ns
* step reads 1.28 mV a change with it, 0.001 mV with reltol=1e-4), which makes a second
* harmonic as large as the signal's noise floor.
.option method=gear reltol=1e-4
.save v(bit) v(xmod.q) v(vdd) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n)
.tran {tclk} {tend} {tstart} {step} uic

* lowest OTA outputs over the record
.meas tran out1p_min min v(xmod.x1p)
.meas tran out1n_min min v(xmod.x1n)
.meas tran out2p_min min v(xmod.x2p)
.meas tran out2n_min min v(xmod.x2n)
.meas tran out1_min param='min(out1p_min,out1n_min)'
.meas tran out2_min param='min(out2p_min,out2n_min)'

* BIT and the comparator's decision 1 ns before each rising clock edge. The deck
* quits at the end of the block, or batch mode would run the transient again.
.control
set num_threads=1
run
linearize v(bit) v(xmod.q) v(vdd)
wrdata bits.txt v(bit)/v(vdd) v(xmod.q)/v(vdd)
quit
.endc

.end
