* Molvex first-integrator resistor ratio
.include ../spice/integrator1.spice
.include ../spice/wires/dac.spice
.include reference.spice

VSUPPLY VDD 0 {vdd}
XREFERENCE VREF 0 board_reference
RVCM1 VREF VCM 10k
RVCM2 VCM 0 10k
VOCM VOCM1 0 {0.75*vref}
IBIAS IB 0 10u

* summing nodes held at VCM by the bench
VSUMP SUMP 0 {0.5*vref}
VSUMN SUMN 0 {0.5*vref}

* full-scale input through the 1 kohm source, against the DAC holding a one
VSOURCEP SRCP 0 {vref}
VSOURCEN SRCN 0 0
RSOURCEP SRCP INP 1k
RSOURCEN SRCN INN 1k

* DAC with its clock held high, so it keeps evaluating a one
XDAC VDD 0 VREF CLK D BIT DAC1P DAC1N DAC2P DAC2N dac
XDACW VDD 0 VREF CLK D BIT DAC1P DAC1N DAC2P DAC2N dac_wires
VCLOCK CLKRAW 0 {vdd}
RCLOCK CLKRAW CLK 50
VDATA DATARAW 0 {vdd}
RDATA DATARAW D 1k
.nodeset v(xdac.q)={vdd} v(xdac.qb)=0
RDAC2P DAC2P VCM 580k
RDAC2N DAC2N VCM 580k

VTEST TESTRAW 0 0
RTEST TESTRAW TEST 1k

XINT1 VDD 0 INP INN DAC1P DAC1N X1P X1N VOCM1 VCM TEST IB X1P X1N SUMP SUMN integrator1

.control
set num_threads=1
save i(vsourcep) i(vsourcen) i(vsump) i(vsumn) v(bit) v(vref) v(srcp) v(srcn)
op
print v(bit)
* input path (source, switch and Rin) over DAC path (switch and Rdac1), designed as 1.
* INP's path ends at SUMN and DAC1P's at SUMP, so the DAC's differential current is the
* held virtual grounds' difference less input_current, the sources' own differential
* current. Their sum would cancel any error that both sides share.
let input_current = i(vsourcep)-i(vsourcen)
let feedback_current = i(vsump)-i(vsumn)-input_current

* Compare conductances, each path's current over its own drive. The bench's VCM divider
* draws 40 uA through the board reference's 100 ohm, which lowers the VREF pin by about
* 0.7 % and is no part of the resistor ratio.
let ratio = abs(feedback_current/input_current)*(v(srcp)-v(srcn))/v(vref)
let error_pct = (ratio-1)*100
print ratio error_pct
.endc

.end
