* Molvex OTA loop crossovers in place
.include held_filter.spice
.include reference.spice

* running virtual-ground levels: VCM for stage 1; for stage 2, VOCM1 and the
* DAC's mid level weighted by the conductances of R2 and Rdac2 (R2/Rdac2 = 0.3371)
.param sum1_design={0.5*vref} sum2_design={vref*(0.75+0.5*0.3371)/(1+0.3371)}
.param hold1={0.75*vref-sum1_design} hold2={vref-sum2_design} dacbit=1
.param vprobe1=0 iprobe1=0 vprobe2=0 iprobe2=0

VSUPPLY VDD 0 {vdd}
XREFERENCE VREF 0 board_reference
BLEVELS LEVELS 0 V={sum2_design}
IBIAS 0 IBIAS {ibias}

* bridge and gain source at zero input
VSOURCEP SRCP 0 {0.5*vref}
VSOURCEN SRCN 0 {0.5*vref}
RSOURCEP SRCP INP 1k
RSOURCEN SRCN INN 1k

XF VDD 0 VREF IBIAS INP INN O1P O1N X1P X1N O2P O2N X2P X2N held_filter
+ hold1={hold1} hold2={hold2} dacbit={dacbit} sum2_design={sum2_design} v_ref_design={vref}

* Tian probes between each OTA's outputs and all they drive, as in loop1 and loop2
VPROBE1P X1P O1P DC 0 AC {vprobe1}
VPROBE1N X1N O1N DC 0 AC {-vprobe1}
IPROBE1P 0 X1P DC 0 AC {iprobe1}
IPROBE1N 0 X1N DC 0 AC {-iprobe1}
VPROBE2P X2P O2P DC 0 AC {vprobe2}
VPROBE2N X2N O2N DC 0 AC {-vprobe2}
IPROBE2P 0 X2P DC 0 AC {iprobe2}
IPROBE2N 0 X2N DC 0 AC {-iprobe2}

.control
set num_threads=1
save v(o1p) v(o1n) v(x1p) v(x1n) v(o2p) v(o2n) v(x2p) v(x2n) i(vprobe1p) i(vprobe1n) i(vprobe2p) i(vprobe2n)
+ v(xf.sum1p) v(xf.sum1n) v(xf.sum2p) v(xf.sum2n) v(vref) v(levels)
let worst_point = 0

* keep results in the constants plot, which later analyses leave alone
let ota1_crossover_mhz = 1e6
let ota2_crossover_mhz = 1e6

* probe each OTA's differential loop in each DAC state
foreach bit 1 0
  alterparam dacbit=$bit
  foreach ota 1 2

    * compare the operating point with the running modulator's levels
    alterparam vprobe{$ota}=0
    alterparam iprobe{$ota}=0
    reset
    op
    let sum1_level = (v(xf.sum1p)+v(xf.sum1n))/2
    let sum2_level = (v(xf.sum2p)+v(xf.sum2n))/2
    print sum1_level sum2_level
    let point_error = max(abs(sum1_level-0.5*v(vref)), abs(sum2_level-v(levels)))
    let worst_point = max(worst_point, point_error)

    * voltage injection, then current injection
    alterparam vprobe{$ota}=0.5
    reset
    ac dec 20 10 1g
    set voltage_plot = $curplot
    alterparam vprobe{$ota}=0
    alterparam iprobe{$ota}=0.5
    reset
    ac dec 20 10 1g
    alterparam iprobe{$ota}=0
    let tv = -({$voltage_plot}.v(o{$ota}p)-{$voltage_plot}.v(o{$ota}n))/({$voltage_plot}.v(x{$ota}p)-{$voltage_plot}.v(x{$ota}n))
    let ix = -(i(vprobe{$ota}p)-i(vprobe{$ota}n))
    let ti = -ix/(ix+1)
    let loop_db = db((tv*ti-1)/(tv+ti+2))
    meas ac crossover_ota{$ota}_bit{$bit} when loop_db=0 fall=last
    let ota{$ota}_crossover_mhz = min(ota{$ota}_crossover_mhz, crossover_ota{$ota}_bit{$bit}/1e6)
  end
end

* The slower DAC state is taken, because its lag sets the loop's excess delay.
if worst_point < 0.02 & ota1_crossover_mhz < 1e5 & ota2_crossover_mhz < 1e5
  print ota1_crossover_mhz ota2_crossover_mhz
else
  print worst_point
  echo "a crossover was not found or an operating point is off by more than 20 mV from the modulator's levels"
end
quit
.endc

.end
