* Molvex first-integrator offset in test mode against normal mode
.include ../spice/bias.spice
.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include reference.spice

* testmode 0 nulls through the input pins as offset1 does, 1 through the DAC1 nodes
.param testmode=0

VSUPPLY VDD 0 {vdd}
XREFERENCE VREF 0 board_reference
IBIAS 0 IBIAS {ibias}

XBIAS VDD 0 IBIAS VREF VCM VOCM1 IB1 IB2 bias

* stage 2's running virtual-ground level (R2/Rdac2 = 0.3371)
.param sum2_design={vref*(0.75+0.5*0.3371)/(1+0.3371)}

* DAC1 nodes at VCM through the switch resistance, with the test-mode servo in series.
* DAC2 nodes sit at the DAC's mean level from the bench, because their current would pull
* the VCM ladder.
EDRIVEP DRIVEP VCM SERVO 0 {-0.5*testmode}
EDRIVEN DRIVEN VCM SERVO 0 {0.5*testmode}
RDAC1P DRIVEP DAC1P 50
RDAC1N DRIVEN DAC1N 50
VDAC2 DAC2MID 0 {0.5*vref}
RDAC2P DAC2MID DAC2P 500
RDAC2N DAC2MID DAC2N 500

* bench servo: nulls stage 1's differential output through the input pins in normal mode.
* In test mode the series switches are open, so it drives DAC1P and DAC1N instead. Both
* paths are wired for negative feedback at DC: with the DAC path positive, 13 of 40 samples
* settled with OTA1's outputs at the rails.
ESERVO SERVO 0 X1P X1N 1e4
VSOURCEP SRCP SERVOMID {0.5*vref}
ESPLITP SERVOMID 0 SERVO 0 {0.5*(1-testmode)}
VSOURCEN SRCN SERVOMIDN {0.5*vref}
ESPLITN SERVOMIDN 0 SERVO 0 {-0.5*(1-testmode)}
RSOURCEP SRCP INP 1k
RSOURCEN SRCN INN 1k

VTEST TESTRAW 0 {vdd*testmode}
RTEST TESTRAW TEST 1k

XINT1 VDD 0 INP INN DAC1P DAC1N X1P X1N VOCM1 VCM TEST IB1 X1P X1N SUM1P SUM1N integrator1

* stage 2 as the load, its DC point held
XINT2 VDD 0 X1P X1N DAC2P DAC2N X2P X2N VREF IB2 X2P X2N SUM2P SUM2N integrator2
VHOLD2P X2P HOLD2P {vref-sum2_design}
LHOLD2P HOLD2P SUM2N 1e9
VHOLD2N X2N HOLD2N {vref-sum2_design}
LHOLD2N HOLD2N SUM2P 1e9

* A count reads the DAC1 level times R1/Rdac1, the full scale of a normal-mode
* conversion. R1 holds the drawn Rin, the 1 kohm source and the series switch (46.542
* kohm), and Rdac1 the drawn Rdac1 and the DAC switch (46.517 + 0.025 kohm). The bench's
* 50 ohm drive, as in offset1, reads the test-mode offset 0.05 % high.
.csparam count_ratio={(45.538+1+0.0037)/(46.517+0.025)}

.control
set num_threads=1
save v(servo) v(x1p) v(x1n) v(sum1p) v(sum1n) v(vcm) v(drivep) v(driven)

* null in normal mode through the input pins
op
let normal_out1_diff = v(x1p)-v(x1n)
let normal_sum1_level = (v(sum1p)+v(sum1n))/2
print normal_out1_diff normal_sum1_level
let normal_null = (abs(normal_out1_diff) lt 1e-3)*(abs(normal_sum1_level-v(vcm)) lt 0.02)
let normal_mv = -v(servo)*1000
set normal_null = "$&normal_null"
set normal_mv = "$&normal_mv"

* null the same sample in test mode through the DAC1 nodes
alterparam testmode=1
reset
op
let test_out1_diff = v(x1p)-v(x1n)
let test_sum1_level = (v(sum1p)+v(sum1n))/2
print test_out1_diff test_sum1_level
let test_null = (abs(test_out1_diff) lt 1e-3)*(abs(test_sum1_level-v(vcm)) lt 0.02)
let both_null = test_null*$normal_null

* The normal-mode offset is the input that nulls the output, with its sign reversed. The
* test-mode offset is the DAC1 drive that nulls it, referred to the input, and keeps its
* sign because DAC1P ends at the sum that INN feeds. A sample whose servo missed its null
* in either mode prints no offset, so the run fails.
if both_null > 0.5
  let normal_offset_mv = $normal_mv
  let test_offset_mv = (v(drivep)-v(driven))*count_ratio*1000
  let difference_mv = test_offset_mv-normal_offset_mv
  print normal_offset_mv test_offset_mv difference_mv
else
  echo "servo missed its null"
  print both_null
end
.endc

.end
