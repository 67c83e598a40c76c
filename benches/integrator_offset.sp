* Molvex integrator offsets in place
.include ../spice/bias.spice
.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include ../spice/wires/comparator.spice
.include reference.spice

* stage 2's running virtual-ground level (R2/Rdac2 = 0.3371)
.param sum2_design={vref*(0.75+0.5*0.3371)/(1+0.3371)}

VSUPPLY VDD 0 {vdd}
XREFERENCE VREF 0 board_reference

* Stage 1 as in offset1: DAC1 nodes at VCM, stage 2 held, and a bench servo
* that nulls stage 1's differential output through the input pins
IBIASA 0 IBIASA {ibias}
XBIASA VDD 0 IBIASA VREF VCMA VOCM1A IB1A IB2A bias
RDAC1PA VCMA DAC1PA 50
RDAC1NA VCMA DAC1NA 50
VDAC2A DAC2MIDA 0 {0.5*vref}
RDAC2PA DAC2MIDA DAC2PA 500
RDAC2NA DAC2MIDA DAC2NA 500
ESERVOA SERVOA 0 X1NA X1PA 1e4
VSOURCEPA SRCPA SERVOMIDPA {0.5*vref}
ESPLITPA SERVOMIDPA 0 SERVOA 0 0.5
VSOURCENA SRCNA SERVOMIDNA {0.5*vref}
ESPLITNA SERVOMIDNA 0 SERVOA 0 -0.5
RSOURCEPA SRCPA INPA 1k
RSOURCENA SRCNA INNA 1k
VTESTA TESTRAWA 0 0
RTESTA TESTRAWA TESTA 1k
XINT1A VDD 0 INPA INNA DAC1PA DAC1NA X1PA X1NA VOCM1A VCMA TESTA IB1A X1PA X1NA SUM1PA SUM1NA integrator1
XINT2A VDD 0 X1PA X1NA DAC2PA DAC2NA X2PA X2NA VREF IB2A X2PA X2NA SUM2PA SUM2NA integrator2
VHOLD2PA X2PA HOLD2PA {vref-sum2_design}
LHOLD2PA HOLD2PA SUM2NA 1e9
VHOLD2NA X2NA HOLD2NA {vref-sum2_design}
LHOLD2NA HOLD2NA SUM2PA 1e9

* Stage 2: stage 1 held by its inductors, with the hold sources split by a
* bench servo that nulls stage 2's differential output through OTA1's outputs
IBIASB 0 IBIASB {ibias}
XBIASB VDD 0 IBIASB VREF VCMB VOCM1B IB1B IB2B bias
RDAC1PB VCMB DAC1PB 50
RDAC1NB VCMB DAC1NB 50
VDAC2B DAC2MIDB 0 {0.5*vref}
RDAC2PB DAC2MIDB DAC2PB 500
RDAC2NB DAC2MIDB DAC2NB 500
VSOURCEPB SRCPB 0 {0.5*vref}
VSOURCENB SRCNB 0 {0.5*vref}
RSOURCEPB SRCPB INPB 1k
RSOURCENB SRCNB INNB 1k
VTESTB TESTRAWB 0 0
RTESTB TESTRAWB TESTB 1k
XINT1B VDD 0 INPB INNB DAC1PB DAC1NB X1PB X1NB VOCM1B VCMB TESTB IB1B X1PB X1NB SUM1PB SUM1NB integrator1
VHOLD1PB X1PB SPLIT1PB {0.25*vref}
ESPLIT1PB SPLIT1PB HOLD1PB SERVOB 0 0.5
LHOLD1PB HOLD1PB SUM1NB 1e9
VHOLD1NB X1NB SPLIT1NB {0.25*vref}
ESPLIT1NB SPLIT1NB HOLD1NB SERVOB 0 -0.5
LHOLD1NB HOLD1NB SUM1PB 1e9
ESERVOB SERVOB 0 X2PB X2NB 1e4
XINT2B VDD 0 X1PB X1NB DAC2PB DAC2NB X2PB X2NB VREF IB2B X2PB X2NB SUM2PB SUM2NB integrator2

* Bench clamps and nodesets rule out the latched state with the virtual
* grounds near VDD, as in the loop benches.
BCLAMP1PB SUM1PB 0 I={0.01*pow(max(v(SUM1PB)-0.5*vref-0.08,0),2)}
BCLAMP1NB SUM1NB 0 I={0.01*pow(max(v(SUM1NB)-0.5*vref-0.08,0),2)}
BCLAMP2PB SUM2PB 0 I={0.01*pow(max(v(SUM2PB)-sum2_design-0.08,0),2)}
BCLAMP2NB SUM2NB 0 I={0.01*pow(max(v(SUM2NB)-sum2_design-0.08,0),2)}
.nodeset v(SUM2PB)={sum2_design} v(SUM2NB)={sum2_design} v(X2PB)={vref} v(X2NB)={vref}
.nodeset v(SUM1PB)={0.5*vref} v(SUM1NB)={0.5*vref} v(X1PB)={0.75*vref} v(X1NB)={0.75*vref}

* comparator load in its reset phase, clock stopped low
XCMPB VDD 0 X2PB X2NB CLKB QB QBB comparator
XCMPWB VDD 0 X2PB X2NB CLKB QB QBB comparator_wires
VCLOCKB CLKRAWB 0 0
RCLOCKB CLKRAWB CLKB 50

.control
set num_threads=1
save v(servoa) v(x1pa) v(x1na) v(sum1pa) v(sum1na) v(x1pb) v(x1nb) v(x2pb) v(x2nb) v(sum2pb) v(sum2nb) v(vref)
op

* compare the virtual grounds with the running modulator's levels
let sum1_level = (v(sum1pa)+v(sum1na))/2
let sum2_level = (v(sum2pb)+v(sum2nb))/2
let sum2_target = v(vref)*(0.75+0.5*0.3371)/(1+0.3371)
let out1_diff = v(x1pa)-v(x1na)
let out2_diff = v(x2pb)-v(x2nb)
print sum1_level sum2_level out1_diff out2_diff
let point_error = max(abs(sum1_level-0.5*v(vref)), abs(sum2_level-sum2_target))

* Each offset is the input that nulls its stage's output, with its sign reversed.
if point_error < 0.02
  let ota1_offset_mv = -v(servoa)*1000
  let ota2_offset_mv = -(v(x1pb)-v(x1nb))*1000
  print ota1_offset_mv ota2_offset_mv
else
  echo "operating point off by more than 20 mV from the modulator's levels"
end
quit
.endc

.end
