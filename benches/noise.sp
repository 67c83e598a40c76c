* Molvex input-referred noise, .noise estimate
.include held_filter.spice
.include reference.spice

* running virtual-ground levels: VCM for stage 1; for stage 2, VOCM1 and the
* DAC's mid level weighted by the conductances of R2 and Rdac2 (R2/Rdac2 = 0.3371)
.param sum1_design={0.5*vref} sum2_design={vref*(0.75+0.5*0.3371)/(1+0.3371)}
.param hold1={0.75*vref-sum1_design} hold2={vref-sum2_design} dacbit=1

VSUPPLY VDD 0 {vdd}
XREFERENCE VREF 0 board_reference
BLEVELS LEVELS 0 V={sum2_design}
IBIAS 0 IBIAS {ibias}

* bridge and gain source, the differential signal on the INP side
VSOURCEP SRCPDC 0 {0.5*vref}
VSIGNAL SRCP SRCPDC DC 0 AC 1
VSOURCEN SRCN 0 {0.5*vref}
RSOURCEP SRCP INP 1k
RSOURCEN SRCN INN 1k

XF VDD 0 VREF IBIAS INP INN X1P X1N X1P X1N X2P X2N X2P X2N held_filter
+ hold1={hold1} hold2={hold2} dacbit={dacbit} sum2_design={sum2_design} v_ref_design={vref}

* KLU gives no resistor noise, so the deck runs the sparse solver
.option sparse
.control
set num_threads=1

* operating point against the running modulator's levels
op
let sum1_level = (v(xf.sum1p)+v(xf.sum1n))/2
let sum2_level = (v(xf.sum2p)+v(xf.sum2n))/2
print sum1_level sum2_level
let point_error = max(abs(sum1_level-0.5*v(vref)), abs(sum2_level-v(levels)))

* stage 2 output, referred to the input through the whole filter
noise v(x2p,x2n) vsignal dec 40 100 40k
setplot noise1
wrdata input_density.txt inoise_spectrum
setplot noise2
let noise_uvrms = inoise_total*1e6
if op1.point_error < 0.02
  let input_uvrms = noise_uvrms
  print input_uvrms
else
  print noise_uvrms
  echo "operating point off by more than 20 mV from the modulator's levels"
end
.endc

.end
