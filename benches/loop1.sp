* Molvex first-integrator loop stability
.include held_filter.spice
.include reference.spice

* running virtual-ground levels: VCM for stage 1; for stage 2, VOCM1 and the
* DAC's mid level weighted by the conductances of R2 and Rdac2 (R2/Rdac2 = 0.3371)
.param sum1_design={0.5*vref} sum2_design={vref*(0.75+0.5*0.3371)/(1+0.3371)}
.param hold1={0.75*vref-sum1_design} hold2={vref-sum2_design} dacbit=1
.param vprobep=0 vproben=0 iprobep=0 iproben=0

VSUPPLY VDD 0 {vdd}
XREFERENCE VREF 0 board_reference
BLEVELS LEVELS 0 V={sum2_design}
IBIAS 0 IBIAS {ibias}

* bridge and gain source at zero input
VSOURCEP SRCP 0 {0.5*vref}
VSOURCEN SRCN 0 {0.5*vref}
RSOURCEP SRCP INP 1k
RSOURCEN SRCN INN 1k

XF VDD 0 VREF IBIAS INP INN OUTP OUTN LOADP LOADN X2P X2N X2P X2N held_filter
+ hold1={hold1} hold2={hold2} dacbit={dacbit} sum2_design={sum2_design} v_ref_design={vref}

* Tian probes between OTA1's outputs and all they drive
VPROBEP LOADP OUTP DC 0 AC {vprobep}
VPROBEN LOADN OUTN DC 0 AC {vproben}
IPROBEP 0 LOADP DC 0 AC {iprobep}
IPROBEN 0 LOADN DC 0 AC {iproben}

* margins of both DAC states
.include tian_margins.spice

.end
