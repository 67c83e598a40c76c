* Molvex first-integrator input offset
.include ../spice/bias.spice
.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include reference.spice

VSUPPLY VDD 0 {vdd}
XREFERENCE VREF 0 board_reference
IBIAS 0 IBIAS {ibias}

XBIAS VDD 0 IBIAS VREF VCM VOCM1 IB1 IB2 bias

* stage 2's running virtual-ground level (R2/Rdac2 = 0.3371)
.param sum2_design={vref*(0.75+0.5*0.3371)/(1+0.3371)}

* DAC1 nodes at VCM through the switch resistance. DAC2 nodes sit at the
* DAC's mean level from the bench, because their current would pull the VCM ladder.
RDAC1P VCM DAC1P 50
RDAC1N VCM DAC1N 50
VDAC2 DAC2MID 0 {0.5*vref}
RDAC2P DAC2MID DAC2P 500
RDAC2N DAC2MID DAC2N 500

* bench servo: nulls stage 1's differential output through the input pins, negative
* feedback at DC (INP ends at SUMN, whose output is X1P)
ESERVO SERVO 0 X1P X1N 1e4
VSOURCEP SRCP SERVOMID {0.5*vref}
ESPLITP SERVOMID 0 SERVO 0 0.5
VSOURCEN SRCN SERVOMIDN {0.5*vref}
ESPLITN SERVOMIDN 0 SERVO 0 -0.5
RSOURCEP SRCP INP 1k
RSOURCEN SRCN INN 1k

VTEST TESTRAW 0 0
RTEST TESTRAW TEST 1k

XINT1 VDD 0 INP INN DAC1P DAC1N X1P X1N VOCM1 VCM TEST IB1 X1P X1N SUM1P SUM1N integrator1

* stage 2 as the load, its DC point held
XINT2 VDD 0 X1P X1N DAC2P DAC2N X2P X2N VREF IB2 X2P X2N SUM2P SUM2N integrator2
VHOLD2P X2P HOLD2P {vref-sum2_design}
LHOLD2P HOLD2P SUM2N 1e9
VHOLD2N X2N HOLD2N {vref-sum2_design}
LHOLD2N HOLD2N SUM2P 1e9

.control
set num_threads=1
save v(servo) v(x1p) v(x1n) v(sum1p) v(sum1n)
op
let out1_diff = v(x1p)-v(x1n)
let sum1_level = (v(sum1p)+v(sum1n))/2
print out1_diff sum1_level
* the offset is the input that nulls the output, with its sign reversed
let offset_mv = -v(servo)*1000
print offset_mv
.endc

.end
