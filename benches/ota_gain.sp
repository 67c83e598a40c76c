* Molvex OTA gain against output swing
.include held_filter.spice
.include reference.spice

* running virtual-ground levels: VCM for stage 1; for stage 2, VOCM1 and the
* DAC's mid level weighted by the conductances of R2 and Rdac2 (R2/Rdac2 = 0.3371)
.param sum1_design={0.5*vref} sum2_design={vref*(0.75+0.5*0.3371)/(1+0.3371)}
.param hold1={0.75*vref-sum1_design} hold2={vref-sum2_design} dacbit=1
.param out1_diff=0 out2_diff=0

VSUPPLY VDD 0 {vdd}
XREFERENCE VREF 0 board_reference
BLEVELS LEVELS 0 V={sum2_design}
IBIAS 0 IBIAS {ibias}

* bridge and gain source at zero input, with a differential AC signal
VSOURCEP SRCP 0 DC {0.5*vref} AC 0.5
VSOURCEN SRCN 0 DC {0.5*vref} AC -0.5
RSOURCEP SRCP INP 1k
RSOURCEN SRCN INN 1k

XF VDD 0 VREF IBIAS INP INN X1P X1N X1P X1N X2P X2N X2P X2N held_filter
+ hold1={hold1} hold2={hold2} dacbit={dacbit} sum2_design={sum2_design} v_ref_design={vref}
+ out1_diff={out1_diff} out2_diff={out2_diff}

.control
set num_threads=1
save v(x1p) v(x1n) v(x2p) v(x2n) v(xf.sum1p) v(xf.sum1n) v(xf.sum2p) v(xf.sum2n) v(vref) v(levels)
let worst_point = 0
let steps = 0

* keep results in the constants plot, which later analyses leave alone
foreach ota 1 2
  foreach level 0p0 0p2 0p4 0p6 0p8 1p0 1p2
    let ota{$ota}_gain_db_{$level} = -1000
  end
end

* Each OTA's outputs are pulled apart by its hold sources while the other OTA
* sits at zero. The gain is the ratio of output to input at 3 Hz. Below about
* 1 Hz the 1 GH holds load OTA1's outputs (0.9 dB at 10 mHz), and the gain is
* flat from 1 to 10 Hz at every corner.
foreach ota 1 2
  foreach level 0p0 0p2 0p4 0p6 0p8 1p0 1p2
    let diff = steps*0.2
    alterparam out1_diff=0
    alterparam out2_diff=0
    if $ota = 1
      alterparam out1_diff=$&diff
    else
      alterparam out2_diff=$&diff
    end
    reset
    op
    let sum1_level = (v(xf.sum1p)+v(xf.sum1n))/2
    let sum2_level = (v(xf.sum2p)+v(xf.sum2n))/2
    let out_diff = v(x{$ota}p)-v(x{$ota}n)
    print sum1_level sum2_level out_diff
    let point_error = max(abs(sum1_level-0.5*v(vref)), abs(sum2_level-v(levels)))
    let worst_point = max(worst_point, point_error)
    ac lin 1 3 3
    let gain = (v(x{$ota}p)-v(x{$ota}n))/(v(xf.sum{$ota}p)-v(xf.sum{$ota}n))
    let ota{$ota}_gain_db_{$level} = db(gain)
    let steps = steps+1
  end
  let steps = 0
end

* print gains only from good operating points, every one measured
let lowest = 1000
foreach ota 1 2
  foreach level 0p0 0p2 0p4 0p6 0p8 1p0 1p2
    let lowest = min(lowest, ota{$ota}_gain_db_{$level})
  end
end
if worst_point < 0.02 & lowest > -999
  print ota1_gain_db_0p0 ota1_gain_db_0p2 ota1_gain_db_0p4 ota1_gain_db_0p6 ota1_gain_db_0p8 ota1_gain_db_1p0 ota1_gain_db_1p2
  print ota2_gain_db_0p0 ota2_gain_db_0p2 ota2_gain_db_0p4 ota2_gain_db_0p6 ota2_gain_db_0p8 ota2_gain_db_1p0 ota2_gain_db_1p2
else
  print worst_point lowest
  echo "a gain was not measured or an operating point is off by more than 20 mV from the modulator's levels"
end
quit
.endc

.end
