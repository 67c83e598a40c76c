* Molvex integrator noise densities, .noise estimate
.include held_filter.spice
.include reference.spice

* running virtual-ground levels: VCM for stage 1; for stage 2, VOCM1 and the
* DAC's mid level weighted by the conductances of R2 and Rdac2 (R2/Rdac2 = 0.3371)
.param sum1_design={0.5*vref} sum2_design={vref*(0.75+0.5*0.3371)/(1+0.3371)}
.param hold1={0.75*vref-sum1_design} hold2={vref-sum2_design} dacbit=1

VSUPPLY VDD 0 {vdd}
BLEVELS LEVELS 0 V={sum2_design}

* Stage 1: the held filter as in the noise bench, the signal on the INP side
XREFERENCEA VREFA 0 board_reference
IBIASA 0 IBIASA {ibias}
VSOURCEPA SRCPDCA 0 {0.5*vref}
VSIGNAL1 SRCPA SRCPDCA DC 0 AC 1
VSOURCENA SRCNA 0 {0.5*vref}
RSOURCEPA SRCPA INPA 1k
RSOURCENA SRCNA INNA 1k
XF VDD 0 VREFA IBIASA INPA INNA X1PA X1NA X1PA X1NA X2PA X2NA X2PA X2NA held_filter
+ hold1={hold1} hold2={hold2} dacbit={dacbit} sum2_design={sum2_design} v_ref_design={vref}

* Stage 2 alone, its input held at VOCM1 by the bench so that only its own
* noise reaches its output, the signal on the INP side
XREFERENCEB VREFB 0 board_reference
IBIASB 0 IBIASB {ibias}
XBIASB VDD 0 IBIASB VREFB VCMB VOCM1B IB1B IB2B bias
VINPB INPDCB 0 {0.75*vref}
VSIGNAL2 X1PB INPDCB DC 0 AC 1
VINNB X1NB 0 {0.75*vref}
XINT2B VDD 0 X1PB X1NB DAC2PB DAC2NB X2PB X2NB VREFB IB2B X2PB X2NB SUM2PB SUM2NB integrator2
XCMPB VDD 0 X2PB X2NB CLKB QB QBB comparator
XCMPWB VDD 0 X2PB X2NB CLKB QB QBB comparator_wires
VCLOCKB CLKRAWB 0 0
RCLOCKB CLKRAWB CLKB 50
XDACB VDD 0 VREFB CLKDACB DB BITB DAC1PB DAC1NB DAC2PB DAC2NB dac
XDACWB VDD 0 VREFB CLKDACB DB BITB DAC1PB DAC1NB DAC2PB DAC2NB dac_wires
VCLOCKDACB CLKDACRAWB 0 {vdd}
RCLOCKDACB CLKDACRAWB CLKDACB 50
VDATAB DATARAWB 0 {dacbit*vdd}
RDATAB DATARAWB DB 1k
CBITB BITB 0 20f
RDAC1PB DAC1PB VCMB 46.5k
RDAC1NB DAC1NB VCMB 46.5k
.nodeset v(xdacb.q)={dacbit*vdd} v(xdacb.qb)={(1-dacbit)*vdd}
VHOLD2PB X2PB HOLD2PB {hold2}
LHOLD2PB HOLD2PB SUM2NB 1e9
VHOLD2NB X2NB HOLD2NB {hold2}
LHOLD2NB HOLD2NB SUM2PB 1e9
BCLAMP2PB SUM2PB 0 I={0.01*pow(max(v(SUM2PB)-sum2_design-0.08,0),2)}
BCLAMP2NB SUM2NB 0 I={0.01*pow(max(v(SUM2NB)-sum2_design-0.08,0),2)}
.nodeset v(SUM2PB)={sum2_design} v(SUM2NB)={sum2_design} v(X2PB)={vref} v(X2NB)={vref}

* one Rdac1 unit alone, whose noise must be its thermal noise
ICHECK 0 CHECK DC 1u AC 1
XRCHECK CHECK 0 0 sky130_fd_pr__res_high_po_5p73 L=203.71 mult=1 m=1

* KLU gives no resistor noise, so the deck runs the sparse solver. The
* analyses' own operating points need more iterations than the op command.
.option sparse itl1=500
.control
set num_threads=1

* keep results in the constants plot, which later analyses leave alone
let noise1_white_nv = 0
let noise1_flicker_nv = 0
let noise2_white_nv = 0
let noise2_flicker_nv = 0
let white = 0
let flicker = 0
let check_ratio = 0
let point_error = 1
let check_ohm = 0

* compare the operating points with the running modulator's levels
op
let sum1_level = (v(xf.sum1p)+v(xf.sum1n))/2
let sum2_level = (v(sum2pb)+v(sum2nb))/2
let check_ohm = v(check)/1e-6
print sum1_level sum2_level check_ohm
let point_error = max(abs(sum1_level-0.5*v(vrefa)), abs(sum2_level-v(levels)))

* compare a resistor's density with 4kTR at 300 K, within 0.6 to 1.6 for -40 to 85 C
noise v(check) icheck dec 1 1k 10k
setplot previous
let check_density = onoise_spectrum^2
let check_ratio = check_density[0]/(4*1.380649e-23*300*check_ohm)
print check_ratio

* Each stage's input-referred density S is fitted as a + b (1 kHz / f) from
* 100 Hz to 40 kHz with relative weights, so the white floor and the flicker
* part at 1 kHz come from the same spectrum. The normal equations take means,
* as the control language has no sum.
foreach stage 1 2
  if $stage = 1
    noise v(x1pa,x1na) vsignal1 dec 20 100 40k
  else
    noise v(x2pb,x2nb) vsignal2 dec 20 100 40k
  end
  setplot previous
  let density = inoise_spectrum^2
  let flicker_weight = 1000/frequency
  let weight = 1/density^2
  let mean_w = mean(weight)
  let mean_wu = mean(weight*flicker_weight)
  let mean_wuu = mean(weight*flicker_weight^2)
  let mean_ws = mean(weight*density)
  let mean_wsu = mean(weight*density*flicker_weight)
  let determinant = mean_w*mean_wuu-mean_wu^2
  let white = real((mean_ws*mean_wuu-mean_wu*mean_wsu)/determinant)
  let flicker = real((mean_w*mean_wsu-mean_wu*mean_ws)/determinant)
  print white flicker
  if white > 0 & flicker > 0
    let noise{$stage}_white_nv = sqrt(white)*1e9
    let noise{$stage}_flicker_nv = sqrt(flicker)*1e9
  end
end

* print densities only from good operating points with noisy resistors
if point_error < 0.02 & check_ratio > 0.6 & check_ratio < 1.6 & noise1_white_nv > 0 & noise1_flicker_nv > 0 & noise2_white_nv > 0 & noise2_flicker_nv > 0
  print noise1_white_nv noise1_flicker_nv noise2_white_nv noise2_flicker_nv
else
  print point_error check_ratio
  echo "a fit failed, a resistor made no noise, or an operating point is off by more than 20 mV"
end
quit
.endc

.end
