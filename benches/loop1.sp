* Molvex first-integrator loop stability
.include held_filter.spice

* running virtual-ground levels: VCM for stage 1; for stage 2, VOCM1 and the
* DAC's mid level weighted by the conductances of R2 and Rdac2 (R2/Rdac2 = 0.3443)
.param sum1_design={0.5*vref} sum2_design={vref*(0.75+0.5*0.3443)/(1+0.3443)}
.param hold1={0.75*vref-sum1_design} hold2={vref-sum2_design} dacbit=1
.param vprobep=0 vproben=0 iprobep=0 iproben=0

VSUPPLY VDD 0 {vdd}
VREFERENCE VREFRAW 0 {vref}
RREFERENCE VREFRAW VREF 10
BLEVELS LEVELS 0 V={sum2_design}
IBIAS 0 IBIAS {ibias}

* bridge and gain source at zero input
VSOURCEP SRCP 0 {0.5*vref}
VSOURCEN SRCN 0 {0.5*vref}
RSOURCEP SRCP INP 1k
RSOURCEN SRCN INN 1k

XF VDD 0 VREF IBIAS INP INN O1P O1N X1P X1N X2P X2N X2P X2N held_filter
+ hold1={hold1} hold2={hold2} dacbit={dacbit} sum2_design={sum2_design} v_ref_design={vref}

* Tian probes between OTA1's outputs and all they drive
VPROBEP X1P O1P DC 0 AC {vprobep}
VPROBEN X1N O1N DC 0 AC {vproben}
IPROBEP 0 X1P DC 0 AC {iprobep}
IPROBEN 0 X1N DC 0 AC {iproben}

.control
set num_threads=1
save v(o1p) v(o1n) v(x1p) v(x1n) i(vprobep) i(vproben) v(xf.sum1p) v(xf.sum1n) v(xf.sum2p) v(xf.sum2n) v(xf.bit) v(vref) v(levels)

* operating point against the running modulator's levels
op
let sum1_level = (v(xf.sum1p)+v(xf.sum1n))/2
let sum2_level = (v(xf.sum2p)+v(xf.sum2n))/2
let bit_level = v(xf.bit)
print sum1_level sum2_level bit_level
let point_error = max(abs(sum1_level-0.5*v(vref)), abs(sum2_level-v(levels)))

* differential, then common mode
alterparam vprobep=0.5
alterparam vproben=-0.5
reset
ac dec 20 10 1g
alterparam vprobep=0
alterparam vproben=0
alterparam iprobep=0.5
alterparam iproben=-0.5
reset
ac dec 20 10 1g
let tv = -(ac1.v(o1p)-ac1.v(o1n))/(ac1.v(x1p)-ac1.v(x1n))
let ix = -(i(vprobep)-i(vproben))
let ti = -ix/(ix+1)
let tdm = (tv*ti-1)/(tv+ti+2)
let tdm_db = db(tdm)
let tdm_phase = 180/pi*cph(tdm)
meas ac dm_crossover when tdm_db=0 fall=last
meas ac dm_phase find tdm_phase when tdm_db=0 fall=last
meas ac dm_gain_1k find tdm_db at=1e3
let dm_margin = 180+dm_phase

alterparam iprobep=0
alterparam iproben=0
alterparam vprobep=0.5
alterparam vproben=0.5
reset
ac dec 20 10 1g
alterparam vprobep=0
alterparam vproben=0
alterparam iprobep=0.5
alterparam iproben=0.5
reset
ac dec 20 10 1g
let tv = -(ac3.v(o1p)+ac3.v(o1n))/(ac3.v(x1p)+ac3.v(x1n))
let ix = -(i(vprobep)+i(vproben))
let ti = -ix/(ix+1)
let tcm = (tv*ti-1)/(tv+ti+2)
let tcm_db = db(tcm)
let tcm_phase = 180/pi*cph(tcm)
meas ac cm_crossover when tcm_db=0 fall=last
meas ac cm_phase find tcm_phase when tcm_db=0 fall=last
meas ac cm_gain_1k find tcm_db at=1e3
let cm_margin = 180+cm_phase

* margins, only from a good operating point
if op1.point_error < 0.02
  let phase_margin_deg = ac2.dm_margin
  let cm_phase_margin_deg = cm_margin
  print phase_margin_deg cm_phase_margin_deg
else
  echo "operating point off by more than 20 mV from the modulator's levels"
end
.endc

.end
