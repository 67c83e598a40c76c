* Tian loop margins of both DAC states
* Expects probes VPROBEP/VPROBEN from OUTP/OUTN to LOADP/LOADN and IPROBEP/IPROBEN into LOADP/LOADN.

.control
* OTA1's tail carries the extracted core's flat name, as every configuration
* simulates the drawn first integrator
set num_threads=1
save v(OUTP) v(OUTN) v(LOADP) v(LOADN) i(vprobep) i(vproben) v(xf.sum1p) v(xf.sum1n) v(xf.sum2p) v(xf.sum2n) v(xf.bit) v(vref) v(levels) v(vdd) v(xf.xint1.xota_tail) v(xf.xint2.xota.tail)
let worst_dm = 180
let worst_cm = 180
let worst_point = 0

* each DAC state in turn
foreach bit 1 0
  alterparam dacbit=$bit

  * operating point against the running modulator's levels
  alterparam vprobep=0
  alterparam vproben=0
  alterparam iprobep=0
  alterparam iproben=0
  reset
  op
  let sum1_level = (v(xf.sum1p)+v(xf.sum1n))/2
  let sum2_level = (v(xf.sum2p)+v(xf.sum2n))/2
  let bit_level = v(xf.bit)
  let tail1_vsd = v(vdd)-v(xf.xint1.xota_tail)
  let tail2_vsd = v(vdd)-v(xf.xint2.xota.tail)
  print sum1_level sum2_level bit_level tail1_vsd tail2_vsd
  let point_error = max(abs(sum1_level-0.5*v(vref)), abs(sum2_level-v(levels)))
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
  let tv = -({$voltage_plot}.v(OUTP)-{$voltage_plot}.v(OUTN))/({$voltage_plot}.v(LOADP)-{$voltage_plot}.v(LOADN))
  let ix = -(i(vprobep)-i(vproben))
  let ti = -ix/(ix+1)
  let tdm = (tv*ti-1)/(tv+ti+2)
  let tdm_db = db(tdm)
  let tdm_phase = 180/pi*cph(tdm)
  meas ac dm_crossover when tdm_db=0 fall=last
  meas ac dm_phase find tdm_phase when tdm_db=0 fall=last
  meas ac dm_gain_1k find tdm_db at=1e3
  wrdata loop_gain_dm_$bit tdm_db tdm_phase
  let worst_dm = min(worst_dm, 180+dm_phase)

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
  let tv = -({$voltage_plot}.v(OUTP)+{$voltage_plot}.v(OUTN))/({$voltage_plot}.v(LOADP)+{$voltage_plot}.v(LOADN))
  let ix = -(i(vprobep)+i(vproben))
  let ti = -ix/(ix+1)
  let tcm = (tv*ti-1)/(tv+ti+2)
  let tcm_db = db(tcm)
  let tcm_phase = 180/pi*cph(tcm)
  meas ac cm_crossover when tcm_db=0 fall=last
  meas ac cm_phase find tcm_phase when tcm_db=0 fall=last
  meas ac cm_gain_1k find tcm_db at=1e3
  let worst_cm = min(worst_cm, 180+cm_phase)
end

* worst margins of both states, only from good operating points
if worst_point < 0.02
  let phase_margin_deg = worst_dm
  let cm_phase_margin_deg = worst_cm
  print phase_margin_deg cm_phase_margin_deg
else
  echo "operating point off by more than 20 mV from the modulator's levels"
end
.endc
