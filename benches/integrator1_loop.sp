* Molvex first-integrator core loop stability
.include reference.spice

* running levels: VOCM1 and VCM from the VREF ladder, stage 2's virtual ground
* from VOCM1 and the DAC mid level weighted by R2/Rdac2 = 0.3443
.param vocm_level={0.75*vref} vcm_level={0.5*vref}
.param sum2_level={vref*(0.75+0.5*0.3443)/(1+0.3443)}
.param hold={vocm_level-vcm_level} dacbit=1
.param vprobep=0 vproben=0 iprobep=0 iproben=0

VSUPPLY VDD 0 {vdd}
IBIAS IB 0 {ibias}
VVOCM VOCMRAW 0 {vocm_level}
RVOCM VOCMRAW VOCM 1k
VVCM VCMRAW 0 {vcm_level}
RVCM VCMRAW VCM 1k
VTEST TESTRAW 0 0
RTEST TESTRAW TEST 1k

* bridge and gain source at zero input
VSOURCEP SRCP 0 {vcm_level}
VSOURCEN SRCN 0 {vcm_level}
RSOURCEP SRCP INP 1k
RSOURCEN SRCN INN 1k

* DAC1 outputs at the levels of one bit, each through the switch resistance to the
* board reference or to ground, the other path open
XREFERENCE VREF 0 board_reference
RDACPH VREF DAC1P {dacbit > 0.5 ? 25 : 1e12}
RDACPL DAC1P 0 {dacbit > 0.5 ? 1e12 : 25}
RDACNH VREF DAC1N {dacbit > 0.5 ? 1e12 : 25}
RDACNL DAC1N 0 {dacbit > 0.5 ? 25 : 1e12}

XDUT VDD 0 INP INN DAC1P DAC1N OUTP OUTN VOCM VCM TEST IB OTAP OTAN SUMP SUMN integrator1

* Hold the DC point with a 1 GH inductor and a VOCM - VCM source across
* each C1 side, so OTA1 sits where it runs and keeps its 1/(sRC) gain
VHOLDP OUTP HOLDP {hold}
LHOLDP HOLDP SUMN 1e9
VHOLDN OUTN HOLDN {hold}
LHOLDN HOLDN SUMP 1e9
.nodeset v(SUMP)={vcm_level} v(SUMN)={vcm_level} v(OUTP)={vocm_level} v(OUTN)={vocm_level}

* The holds also allow a latched state with both virtual grounds near VDD and
* the input pair cut off. Bench clamps, which draw nothing up to 80 mV above
* the running level and milliamperes beyond, rule it out.
BCLAMPP SUMP 0 I={0.01*pow(max(v(SUMP)-vcm_level-0.08,0),2)}
BCLAMPN SUMN 0 I={0.01*pow(max(v(SUMN)-vcm_level-0.08,0),2)}

* stage-2 load: R2, ten 0.35 um sections a side into its virtual ground
VSUM2 SUM2 0 {sum2_level}
XR2P1 OUTP R2P1 0 sky130_fd_pr__res_high_po_0p35 L=19.10 mult=1 m=1
XR2P2 R2P1 R2P2 0 sky130_fd_pr__res_high_po_0p35 L=19.10 mult=1 m=1
XR2P3 R2P2 R2P3 0 sky130_fd_pr__res_high_po_0p35 L=19.10 mult=1 m=1
XR2P4 R2P3 R2P4 0 sky130_fd_pr__res_high_po_0p35 L=19.10 mult=1 m=1
XR2P5 R2P4 R2P5 0 sky130_fd_pr__res_high_po_0p35 L=19.10 mult=1 m=1
XR2P6 R2P5 R2P6 0 sky130_fd_pr__res_high_po_0p35 L=19.10 mult=1 m=1
XR2P7 R2P6 R2P7 0 sky130_fd_pr__res_high_po_0p35 L=19.10 mult=1 m=1
XR2P8 R2P7 R2P8 0 sky130_fd_pr__res_high_po_0p35 L=19.10 mult=1 m=1
XR2P9 R2P8 R2P9 0 sky130_fd_pr__res_high_po_0p35 L=19.10 mult=1 m=1
XR2P10 R2P9 SUM2 0 sky130_fd_pr__res_high_po_0p35 L=19.10 mult=1 m=1
XR2N1 OUTN R2N1 0 sky130_fd_pr__res_high_po_0p35 L=19.10 mult=1 m=1
XR2N2 R2N1 R2N2 0 sky130_fd_pr__res_high_po_0p35 L=19.10 mult=1 m=1
XR2N3 R2N2 R2N3 0 sky130_fd_pr__res_high_po_0p35 L=19.10 mult=1 m=1
XR2N4 R2N3 R2N4 0 sky130_fd_pr__res_high_po_0p35 L=19.10 mult=1 m=1
XR2N5 R2N4 R2N5 0 sky130_fd_pr__res_high_po_0p35 L=19.10 mult=1 m=1
XR2N6 R2N5 R2N6 0 sky130_fd_pr__res_high_po_0p35 L=19.10 mult=1 m=1
XR2N7 R2N6 R2N7 0 sky130_fd_pr__res_high_po_0p35 L=19.10 mult=1 m=1
XR2N8 R2N7 R2N8 0 sky130_fd_pr__res_high_po_0p35 L=19.10 mult=1 m=1
XR2N9 R2N8 R2N9 0 sky130_fd_pr__res_high_po_0p35 L=19.10 mult=1 m=1
XR2N10 R2N9 SUM2 0 sky130_fd_pr__res_high_po_0p35 L=19.10 mult=1 m=1

* Tian probes between OTA1's outputs and all they drive
VPROBEP OUTP OTAP DC 0 AC {vprobep}
VPROBEN OUTN OTAN DC 0 AC {vproben}
IPROBEP 0 OUTP DC 0 AC {iprobep}
IPROBEN 0 OUTN DC 0 AC {iproben}

.control
set num_threads=1
save v(OTAP) v(OTAN) v(OUTP) v(OUTN) v(SUMP) v(SUMN) i(vprobep) i(vproben)
let worst_dm = 180
let worst_cm = 180
let worst_gain = 1000
let worst_point = 0

* each DAC state in turn
foreach bit 1 0
  alterparam dacbit=$bit

  * operating point against the running levels
  alterparam vprobep=0
  alterparam vproben=0
  alterparam iprobep=0
  alterparam iproben=0
  reset
  op
  let sum_level = (v(SUMP)+v(SUMN))/2
  let out_level = (v(OTAP)+v(OTAN))/2
  print sum_level out_level
  let point_error = max(abs(sum_level-@vvcm[dc]), abs(out_level-@vvocm[dc]))
  let worst_point = max(worst_point, point_error)

  * differential: voltage, then current injection
  alterparam vprobep=0.5
  alterparam vproben=-0.5
  reset
  ac dec 20 10 1g
  set voltage_plot = $curplot
  alterparam vprobep=0
  alterparam vproben=0
  alterparam iprobep=0.5
  alterparam iproben=-0.5
  reset
  ac dec 20 10 1g
  let tv = -({$voltage_plot}.v(OTAP)-{$voltage_plot}.v(OTAN))/({$voltage_plot}.v(OUTP)-{$voltage_plot}.v(OUTN))
  let ix = -(i(vprobep)-i(vproben))
  let ti = -ix/(ix+1)
  let tdm = (tv*ti-1)/(tv+ti+2)
  let tdm_db = db(tdm)
  let tdm_phase = 180/pi*cph(tdm)
  meas ac dm_crossover when tdm_db=0 fall=last
  meas ac dm_phase find tdm_phase when tdm_db=0 fall=last
  meas ac dm_gain_1k find tdm_db at=1e3
  let worst_dm = min(worst_dm, 180+dm_phase)
  let worst_gain = min(worst_gain, dm_gain_1k)

  * common mode: voltage, then current injection
  alterparam iprobep=0
  alterparam iproben=0
  alterparam vprobep=0.5
  alterparam vproben=0.5
  reset
  ac dec 20 10 1g
  set voltage_plot = $curplot
  alterparam vprobep=0
  alterparam vproben=0
  alterparam iprobep=0.5
  alterparam iproben=0.5
  reset
  ac dec 20 10 1g
  let tv = -({$voltage_plot}.v(OTAP)+{$voltage_plot}.v(OTAN))/({$voltage_plot}.v(OUTP)+{$voltage_plot}.v(OUTN))
  let ix = -(i(vprobep)+i(vproben))
  let ti = -ix/(ix+1)
  let tcm = (tv*ti-1)/(tv+ti+2)
  let tcm_db = db(tcm)
  let tcm_phase = 180/pi*cph(tcm)
  meas ac cm_crossover when tcm_db=0 fall=last
  meas ac cm_phase find tcm_phase when tcm_db=0 fall=last
  let worst_cm = min(worst_cm, 180+cm_phase)
end

* margins of both states, only from good operating points
if worst_point < 0.02
  let phase_margin_deg = worst_dm
  let cm_phase_margin_deg = worst_cm
  let loop_gain_1k_db = worst_gain
  print phase_margin_deg cm_phase_margin_deg loop_gain_1k_db
else
  echo "operating point off by more than 20 mV from the running levels"
end
.endc

.end
