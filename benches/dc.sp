* Molvex DC conversion, start-up and supply current
.include ../spice/modulator.spice
.include reference.spice

* mode 0 converts vin, mode 1 is test mode from the ramp, mode 2 switches to
* test mode after 100 clocks, and mode 3 leaves test mode after 100 clocks and
* converts vin
.param vin=0.2
.param mode=0
.param vcm_source=0.4
.param tclk={1/10.24e6}
.param tramp=1u
.param tswitch={tramp+100.25*tclk}
.param tshift={101*tclk*(mode>1.5)}
.param tcount={tramp+tshift+65*tclk+2n}
.param tend={tcount+512*tclk}
.param tsample={tramp+tshift+65*tclk-0.5n}

* supply and bias ramps, the board reference already up
VSUPPLY VDDRAW 0 PWL(0 0 {tramp} {vdd})
RSUPPLY VDDRAW VDD 0.5
XREFERENCE VREF 0 board_reference
IBIAS 0 IBIAS PWL(0 0 {tramp} {ibias})

* bridge and gain source, 1 kohm a side
VSOURCEP SRCP 0 PWL(0 0 {tramp} {vcm_source+vin/2})
VSOURCEN SRCN 0 PWL(0 0 {tramp} {vcm_source-vin/2})
RSOURCEP SRCP INP 1k
RSOURCEN SRCN INN 1k

* clock from the first edge after the ramp, 1 ns edges through 50 ohm
VCLOCK CLKRAW 0 PULSE(0 {vdd} {tramp} 1n 1n {tclk/2-1n} {tclk})
RCLOCK CLKRAW CLK 50

* test input, 1 ns edge through 1 kohm
.param test_first={vdd*((mode>0.5)*(mode<1.5)+(mode>2.5))}
.param test_last={vdd*(mode>0.5)*(mode<2.5)}
VTEST TESTRAW 0 PWL(0 0 {tramp} {test_first} {tswitch} {test_first} {tswitch+1n} {test_last})
RTEST TESTRAW TEST 1k

XMOD VDD 0 INP INN VREF VCM IBIAS CLK TEST BIT modulator

* Output common-mode errors, averaged over about a clock period: the comparator's
* kickback puts 30 mV spikes of a few ns on OTA2's outputs, which are no part of
* settling. The filter can only delay the settled time it reports.
BCMERROR1 CMRAW1 0 V={abs((v(xmod.x1p)+v(xmod.x1n))/2-v(xmod.vocm1))}
RCMERROR1 CMRAW1 CMERROR1 100k
CCMERROR1 CMERROR1 0 1p
BCMERROR2 CMRAW2 0 V={abs((v(xmod.x2p)+v(xmod.x2n))/2-v(vref))}
RCMERROR2 CMRAW2 CMERROR2 100k
CCMERROR2 CMERROR2 0 1p

* next stages: self-test logic input and the front end's VCM input
CBIT BIT 0 20f
CVCM VCM 0 2p

* Every whole-modulator transient runs gear at reltol=1e-4 and the default trtol. The
* default reltol leaves a charge error at every DAC bit change (the dac bench at a 1 ns
* step reads 1.28 mV a change with it, 0.001 mV with reltol=1e-4). trtol=0.5 removes
* it too, at the same cost.
.option method=gear reltol=1e-4
.save v(bit) v(vdd) i(vsupply) v(cmerror1) v(cmerror2) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n)
+ v(xmod.vocm1) v(vref) v(xmod.sum1p) v(xmod.sum1n) v(xmod.sum2p) v(xmod.sum2n) v(xmod.q)
+ i(v.xreference.vpin)

* supply current over the counted clocks
.meas tran supply_signed_ma avg i(vsupply) from={tcount} to={tend}
.meas tran supply_ma param='abs(supply_signed_ma)*1000'

* VREF pin current over the counted clocks
.meas tran vref_mean avg i(v.xreference.vpin) from={tcount} to={tend}
.meas tran vref_peak max i(v.xreference.vpin) from={tcount} to={tend}
.meas tran vref_mean_ua param='vref_mean*1e6'
.meas tran vref_peak_ua param='vref_peak*1e6'

* start-up, output common modes within 20 mV for good
.meas tran settle1 when v(cmerror1)=0.02 fall=last
.meas tran settle2 when v(cmerror2)=0.02 fall=last
.meas tran startup_us param='max(settle1,settle2)*1e6'

* swings
.meas tran out1p_min min v(xmod.x1p) from={tcount} to={tend}
.meas tran out1n_min min v(xmod.x1n) from={tcount} to={tend}
.meas tran out1p_max max v(xmod.x1p) from={tcount} to={tend}
.meas tran out1n_max max v(xmod.x1n) from={tcount} to={tend}
.meas tran out2p_min min v(xmod.x2p) from={tcount} to={tend}
.meas tran out2n_min min v(xmod.x2n) from={tcount} to={tend}
.meas tran out2p_max max v(xmod.x2p) from={tcount} to={tend}
.meas tran out2n_max max v(xmod.x2n) from={tcount} to={tend}
.meas tran out1_min param='min(out1p_min,out1n_min)'
.meas tran out2_min param='min(out2p_min,out2n_min)'

* The count and its figures are worked out in the control block, because test
* mode must print its offset under names of its own.
.csparam mode={mode}
.csparam vin={vin}
.csparam vdd={vdd}
.csparam tclk={tclk}
.csparam tsample={tsample}
.csparam tcount={tcount}
.csparam tend={tend}
.csparam tstop={tend+20n}
.control
set num_threads=1
tran 1n $&tstop 0 1n uic

* virtual-ground levels, for the noise and loop benches
let sum1 = (v(xmod.sum1p)+v(xmod.sum1n))/2
let sum2 = (v(xmod.sum2p)+v(xmod.sum2n))/2
meas tran sum1_level avg sum1 from=$&tcount to=$&tend
meas tran sum2_level avg sum2 from=$&tcount to=$&tend

* Sample BIT and the comparator's Q 0.5 ns before each rising CLK, which is
* what a register on CLK takes, since BIT moves only 0.1 T after the edge and
* Q a nanosecond after it. Sampling leaves the simulation's steps alone.
setplot new
let threshold = vdd/2
let stamps = tsample+tclk*vector(512)
setscale stamps
let bits = interpolate(tran1.v(bit)) gt threshold
let decided = interpolate(tran1.v(xmod.q)) gt threshold
let ones = floor(mean(bits)*512+0.5)
let decision_errors = floor(mean(abs(bits-decided))*512+0.5)
let density = ones/512
let converted_mv = (2*density-1)*800
print ones density decision_errors

* converted input against the source, or the offset in test mode
let converting = (mode lt 0.5)+(mode gt 2.5)
if converting > 0.5
  let error_signed_mv = converted_mv-vin*1000
  let error_mv = abs(error_signed_mv)
  print error_signed_mv error_mv
else
  let test_offset_signed_mv = converted_mv
  let test_offset_mv = abs(converted_mv)
  print test_offset_signed_mv test_offset_mv
end
quit
.endc

.end
