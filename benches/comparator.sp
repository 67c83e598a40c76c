* Molvex comparator delay and offset, retiming delay
.include ../spice/bias.spice
.include ../spice/integrator2.spice
.include ../spice/wires/comparator.spice
.include ../spice/wires/dac.spice
.include reference.spice

.param tclk={1/10.24e6}
.param tfirst=20n
.param step_mv=10
.param alternating=12
.param ramp_mv=2
.param ramp_clocks=16
.param tramp={tfirst+alternating*tclk}
.param tdown={tramp+ramp_clocks*tclk}
.param tend={tdown+ramp_clocks*tclk}
.param sum2_design={vref*(0.75+0.5*0.3371)/(1+0.3371)}

* Differential input: +-10 mV alternating each clock, then a ramp from -2 to
* +2 mV and back in 0.25 mV steps, each level set at the falling clock edge
* before the decision
.param ramp_step={2*ramp_mv/ramp_clocks}
BINPUT DIFF 0 V={time < tramp-tclk/2 ? step_mv*1e-3*(4*floor((time-tfirst+tclk/2)/(2*tclk))-2*floor((time-tfirst+tclk/2)/tclk)+1) :
+ time < tdown-tclk/2 ? 1e-3*(-ramp_mv+ramp_step*floor((time-tramp+tclk/2)/tclk)) :
+ 1e-3*(ramp_mv-ramp_step*floor((time-tdown+tclk/2)/tclk))}

* The comparator is driven by OTA2 in place, so its kickback meets OTA2's own
* output impedance. Stage 2's input sits at VOCM1 and its DAC nodes at the
* DAC's mean level. The input is set through 100 uH holds, which follow a new
* level within a few ns and are open at the kickback's frequencies.
IBIAS 0 IBIAS {ibias}
XBIAS VDD 0 IBIAS VREF VCM VOCM1 IB1 IB2 bias
VSTAGE1P X1P 0 {0.75*vref}
VSTAGE1N X1N 0 {0.75*vref}
VDAC2 DAC2MID 0 {0.5*vref}
RDAC2MIDP DAC2MID DAC2HP 500
RDAC2MIDN DAC2MID DAC2HN 500
XINT2 VDD 0 X1P X1N DAC2HP DAC2HN INP INN VREF IB2 INP INN SUM2HP SUM2HN integrator2
BHOLDP INP HOLDP V={vref-sum2_design+v(DIFF)/2}
LHOLDP HOLDP SUM2HN 100u
BHOLDN INN HOLDN V={vref-sum2_design-v(DIFF)/2}
LHOLDN HOLDN SUM2HP 100u
BCLAMPP SUM2HP 0 I={0.01*pow(max(v(SUM2HP)-sum2_design-0.08,0),2)}
BCLAMPN SUM2HN 0 I={0.01*pow(max(v(SUM2HN)-sum2_design-0.08,0),2)}
.nodeset v(SUM2HP)={sum2_design} v(SUM2HN)={sum2_design} v(INP)={vref} v(INN)={vref}

* supplies and clock, 1 ns edges through 50 ohm
VSUPPLY VDD 0 {vdd}
XREFERENCE VREF 0 board_reference
VCLOCK CLKRAW 0 PULSE(0 {vdd} {tfirst} 1n 1n {tclk/2-1n} {tclk})
RCLOCK CLKRAW CLK 50

* comparator into the DAC, as in the modulator
XCMP VDD 0 INP INN CLK Q QB comparator
XCMPW VDD 0 INP INN CLK Q QB comparator_wires
XDAC VDD 0 VREF CLK Q BIT DAC1P DAC1N DAC2P DAC2N dac
XDACW VDD 0 VREF CLK Q BIT DAC1P DAC1N DAC2P DAC2N dac_wires
CBIT BIT 0 20f

* Hold the DAC's latch at a zero for the operating point. With the clock low the op
* can land on the latch's balance point, where both switches of each side conduct
* and pull VREF to about 0.2 V behind the board reference's 100 ohm, and VREF then
* takes the reference's 10 us time constant to recover.
.ic v(xdac.q)=0 v(xdac.qb)={vdd}

* Rdac1 arrays into virtual grounds held at VCM, Rdac2 lines at stage 2's level
.subckt rdac1 DAC SUM VSS
XR1 DAC R1 VSS sky130_fd_pr__res_high_po_5p73 L=203.71 mult=1 m=1
XR2 R1 R2 VSS sky130_fd_pr__res_high_po_5p73 L=203.71 mult=1 m=1
XR3 R2 R3 VSS sky130_fd_pr__res_high_po_5p73 L=203.71 mult=1 m=1
XR4 R3 SUM VSS sky130_fd_pr__res_high_po_5p73 L=203.71 mult=1 m=1
.ends rdac1
.subckt rdac2 DAC SUM VSS
XR1 DAC R1 VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1
XR2 R1 R2 VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1
XR3 R2 R3 VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1
XR4 R3 R4 VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1
XR5 R4 R5 VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1
XR6 R5 R6 VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1
XR7 R6 R7 VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1
XR8 R7 R8 VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1
XR9 R8 R9 VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1
XR10 R9 SUM VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1
.ends rdac2
XR1P DAC1P SUM1P 0 rdac1
XR1N DAC1N SUM1N 0 rdac1
VS1P SUM1P 0 {0.5*vref}
VS1N SUM1N 0 {0.5*vref}
XR2P DAC2P SUM2P 0 rdac2
XR2N DAC2N SUM2N 0 rdac2
VS2P SUM2P 0 {sum2_design}
VS2N SUM2N 0 {sum2_design}

.option method=gear
.csparam tclk={tclk}
.csparam tfirst={tfirst}
.csparam tramp={tramp}
.csparam tend={tend}
.csparam ramp_clocks={ramp_clocks}
.csparam step_mv={step_mv}
.csparam stage2_target={sum2_design}
.csparam supply_level={vdd}
.csparam reference_level={vref}
.csparam alternating={alternating}
.control
set num_threads=1
save v(clk) v(q) v(dac1p) i(vs1p) i(vs1n) v(inp) v(inn) v(sum2hp) v(sum2hn)

* keep results in the constants plot, which later analyses leave alone
let comparator_delay_ns = 0
let comparator_offset_mv = 0
let retiming_delay_ns = 0
let half = supply_level/2
let rise_total = 0
let fall_total = 0
let current_total = 0
let node_total = 0
let edges = 0
let ones = -1
let point_error = 1
let step_input_mv = 0
let node_half = 0.5*reference_level

* At 0.5 ns the retiming delay moves by 0.6 ns, so the step is 0.2 ns.
tran 0.05n $&tend 0 0.2n
let branch_ua = (i(vs1n)-i(vs1p))*1e6
meas tran branch_high max branch_ua from=$&tfirst to=$&tramp
meas tran branch_low min branch_ua from=$&tfirst to=$&tramp
let branch_half = (branch_high+branch_low)/2

* time Q and the DAC1 current after each of the last eight alternating edges,
* each measure under a name of its own
let clock = alternating-8
while clock < alternating
  let start = tfirst+clock*tclk-2n
  meas tran clock_{$&clock} when v(clk)=$&half rise=1 from=$&start
  meas tran q_{$&clock} when v(q)=$&half cross=1 from=$&start
  meas tran branch_{$&clock} when branch_ua=$&branch_half cross=1 from=$&start
  meas tran node_{$&clock} when v(dac1p)=$&node_half cross=1 from=$&start
  let delay = q_{$&clock}-clock_{$&clock}
  if clock-2*floor(clock/2) = 0
    let rise_total = rise_total+delay
  else
    let fall_total = fall_total+delay
  end
  let current_total = current_total+branch_{$&clock}-clock_{$&clock}
  let node_total = node_total+node_{$&clock}-clock_{$&clock}
  let edges = edges+1
  let clock = clock+1
end

* The slower Q edge is the comparator's delay. The retiming delay is the mean
* of both directions, as their difference is the DAC's bit-change error.
let comparator_delay_ns = max(rise_total, fall_total)/(edges/2)*1e9
let retiming_delay_ns = current_total/edges*1e9
let dac1_node_delay_ns = node_total/edges*1e9
print dac1_node_delay_ns

* read the input at the timed decisions
setplot new
let timed = tfirst+tclk*(alternating-8+vector(8))-0.5n
setscale timed
let step_input_mv = minimum(abs(interpolate(tran1.v(inp))-interpolate(tran1.v(inn))))*1e3
print step_input_mv

* Near zero the decision depends on the SR latch's race as well as on the
* input, so no single trip point exists. The offset is taken from the ones
* counted over both ramps, with the inputs read at each decision: it is the
* trip point that gives the same count, with its sign reversed. It moves by
* about 0.2 mV with the time step, far inside what the loop suppresses.
setplot new
let later = tramp+tclk*vector(2*ramp_clocks)+tclk-0.5n
setscale later
let decided = interpolate(tran1.v(q)) gt half
let ones = mean(decided)*2*ramp_clocks
setplot new
let stamps = tramp+tclk*vector(2*ramp_clocks)-0.5n
setscale stamps
let decision_input = (interpolate(tran1.v(inp))-interpolate(tran1.v(inn)))*1e3
let stage2_level = (interpolate(tran1.v(sum2hp))+interpolate(tran1.v(sum2hn)))/2
let ramp_centre_mv = mean(decision_input)
let ramp_step_mv = (maximum(decision_input)-minimum(decision_input))/ramp_clocks
let comparator_offset_mv = -(ramp_centre_mv+(ramp_clocks-ones)*ramp_step_mv/2)
let point_error = abs(mean(stage2_level)-stage2_target)
print ones ramp_centre_mv ramp_step_mv point_error

* print figures only when both ramps cross the trip point at stage 2's running level
if ones > 2 & ones < 2*ramp_clocks-2 & edges = 8 & point_error < 0.02 & step_input_mv > 0.9*step_mv
  print comparator_delay_ns comparator_offset_mv retiming_delay_ns
else
  echo "a ramp did not cross the trip point, the timed input was short of 10 mV, or stage 2 is off its running level by more than 20 mV"
end
quit
.endc

.end
