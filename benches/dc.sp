* Molvex DC conversion, start-up and supply current
.include ../spice/modulator.spice

.param vin=0.2
.param vcm_source=0.4
.param tclk={1/10.24e6}
.param tramp=1u
.param tcount={tramp+64.5*tclk}
.param tend={tramp+576.5*tclk}

* supply, reference and bias ramps
VSUPPLY VDDRAW 0 PWL(0 0 {tramp} {vdd})
RSUPPLY VDDRAW VDD 0.5
VREFERENCE VREFRAW 0 PWL(0 0 {tramp} {vref})
RREFERENCE VREFRAW VREF 10
IBIAS 0 IBIAS PWL(0 0 {tramp} {ibias})

* bridge and gain source, 1 kohm a side
VSOURCEP SRCP 0 PWL(0 0 {tramp} {vcm_source+vin/2})
VSOURCEN SRCN 0 PWL(0 0 {tramp} {vcm_source-vin/2})
RSOURCEP SRCP INP 1k
RSOURCEN SRCN INN 1k

* clock from the first edge after the ramp, 1 ns edges through 50 ohm
VCLOCK CLKRAW 0 PULSE(0 {vdd} {tramp} 1n 1n {tclk/2-1n} {tclk})
RCLOCK CLKRAW CLK 50

* normal mode
VTEST TESTRAW 0 0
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

.save v(bit) v(vdd) i(vsupply) v(cmerror1) v(cmerror2) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n)
+ v(xmod.vocm1) v(vref) v(xmod.sum1p) v(xmod.sum1n) v(xmod.sum2p) v(xmod.sum2n)
.tran 1n {tend+20n} uic

* ones density over 512 clocks after 64
.meas tran density avg par('v(bit)/v(vdd)') from={tcount} to={tend}
.meas tran ones param='density*512'
.meas tran error_signed_mv param='(2*density-1)*800-vin*1000'
.meas tran error_mv param='abs(error_signed_mv)'

* supply current over the same window
.meas tran supply_signed_ma avg i(vsupply) from={tcount} to={tend}
.meas tran supply_ma param='abs(supply_signed_ma)*1000'

* start-up, output common modes within 20 mV for good
.meas tran settle1 when v(cmerror1)=0.02 fall=last
.meas tran settle2 when v(cmerror2)=0.02 fall=last
.meas tran startup_us param='max(settle1,settle2)*1e6'

* operating levels and swings, for the noise and loop benches
.meas tran sum1_level avg par('(v(xmod.sum1p)+v(xmod.sum1n))/2') from={tcount} to={tend}
.meas tran sum2_level avg par('(v(xmod.sum2p)+v(xmod.sum2n))/2') from={tcount} to={tend}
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

.end
