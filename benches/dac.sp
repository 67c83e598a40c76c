* Molvex DAC charge at each bit change
.include ../spice/bias.spice
.include ../spice/wires/dac.spice
.include reference.spice

.param tclk={1/10.24e6}
.param tfirst=20n
.param tsettle={tfirst+8*tclk+2n}
.param tend={tsettle+32*tclk}
.param tsample={tfirst+8*tclk-0.5n}
.param sum2_level=0.5496
.param runit=46.53k
.param probe=20u
.param supply_step=0.05

* supplies, and a board reference and a bias block for each DAC
* Each DAC gets its own reference. A shared one couples the bit changes of the slower
* patterns into the 1010 DAC, always while its P side is on VREF, and that adds to the
* slope as if the DAC itself were asymmetric. The bias blocks carry the VREF pin's
* on-chip decoupling and the ladder's load.
VSUPPLY VDD 0 {vdd}
XREFERENCE1 VREF1 0 board_reference
XREFERENCE2 VREF2 0 board_reference
XREFERENCE3 VREF3 0 board_reference
IBIAS1 0 IBIAS1 {ibias}
IBIAS2 0 IBIAS2 {ibias}
IBIAS3 0 IBIAS3 {ibias}
VBIASREF1 VREF1 VREFBIAS1 0
VBIASREF2 VREF2 VREFBIAS2 0
VBIASREF3 VREF3 VREFBIAS3 0
XBIAS1 VDD 0 IBIAS1 VREFBIAS1 VCM1 VOCM1 VDD VDD bias
XBIAS2 VDD 0 IBIAS2 VREFBIAS2 VCM2 VOCM2 VDD VDD bias
XBIAS3 VDD 0 IBIAS3 VREFBIAS3 VCM3 VOCM3 VDD VDD bias

* clock, 1 ns edges through 50 ohm. The hold source is 0 V in the transient and
* holds CLK high for the operating points at the end.
VCLOCK CLKPULSE 0 PULSE(0 {vdd} {tfirst} 1n 1n {tclk/2-1n} {tclk})
VCLOCKHOLD CLKRAW CLKPULSE 0
RCLOCK CLKRAW CLK 50

* Comparator-like data, settled 3 ns after each rising CLK. VDATAHOLD1 sets the
* first DAC's bit for the operating points.
VD1 DPULSE1 0 PULSE(0 {vdd} {tfirst+3n} 0.3n 0.3n {tclk-0.3n} {2*tclk})
VD2 DRAW2 0 PULSE(0 {vdd} {tfirst+3n} 0.3n 0.3n {2*tclk-0.3n} {4*tclk})
VD3 DRAW3 0 PULSE(0 {vdd} {tfirst+3n} 0.3n 0.3n {4*tclk-0.3n} {8*tclk})
VDATAHOLD1 DRAW1 DPULSE1 0
RD1 DRAW1 D1 2k
RD2 DRAW2 D2 2k
RD3 DRAW3 D3 2k

* one DAC for each pattern: 1010, 1100 and 11110000, each drawing its VREF current
* from the pin through its own ammeter
VDACREF1 VREF1 VREFDAC1 0
VDACREF2 VREF2 VREFDAC2 0
VDACREF3 VREF3 VREFDAC3 0
XDAC1 VDD 0 VREFDAC1 CLK D1 BIT1 DAC1P1 DAC1N1 DAC2P1 DAC2N1 dac
XDAC2 VDD 0 VREFDAC2 CLK D2 BIT2 DAC1P2 DAC1N2 DAC2P2 DAC2N2 dac
XDAC3 VDD 0 VREFDAC3 CLK D3 BIT3 DAC1P3 DAC1N3 DAC2P3 DAC2N3 dac
XWIRES1 VDD 0 VREFDAC1 CLK D1 BIT1 DAC1P1 DAC1N1 DAC2P1 DAC2N1 dac_wires
XWIRES2 VDD 0 VREFDAC2 CLK D2 BIT2 DAC1P2 DAC1N2 DAC2P2 DAC2N2 dac_wires
XWIRES3 VDD 0 VREFDAC3 CLK D3 BIT3 DAC1P3 DAC1N3 DAC2P3 DAC2N3 dac_wires
CBIT1 BIT1 0 20f
CBIT2 BIT2 0 20f
CBIT3 BIT3 0 20f

* Hold each latch at the first data bit for the operating point. With the clock low
* the op can land on the latch's balance point, where both switches of each side
* conduct and drain VREF, which then takes the board reference's 10 us to recover.
.ic v(xdac1.q)=0 v(xdac1.qb)={vdd} v(xdac2.q)=0 v(xdac2.qb)={vdd}
.ic v(xdac3.q)=0 v(xdac3.qb)={vdd}

* switch probes on the first DAC, off in the transient. Each draws its step from a
* node on VREF or pushes it into a node on VSS.
IPROBE1P DAC1P1 0 0
IPROBE1N DAC1N1 0 0
IPROBE2P DAC2P1 0 0
IPROBE2N DAC2N1 0 0

* Rdac1 arrays into virtual grounds held at VCM
.subckt rdac1 DAC SUM VSS
XR1 DAC R1 VSS sky130_fd_pr__res_high_po_5p73 L=203.71 mult=1 m=1
XR2 R1 R2 VSS sky130_fd_pr__res_high_po_5p73 L=203.71 mult=1 m=1
XR3 R2 R3 VSS sky130_fd_pr__res_high_po_5p73 L=203.71 mult=1 m=1
XR4 R3 SUM VSS sky130_fd_pr__res_high_po_5p73 L=203.71 mult=1 m=1
.ends rdac1
XR1P1 DAC1P1 SUM1P1 0 rdac1
XR1N1 DAC1N1 SUM1N1 0 rdac1
XR1P2 DAC1P2 SUM1P2 0 rdac1
XR1N2 DAC1N2 SUM1N2 0 rdac1
XR1P3 DAC1P3 SUM1P3 0 rdac1
XR1N3 DAC1N3 SUM1N3 0 rdac1
VS1P1 SUM1P1 0 0.4
VS1N1 SUM1N1 0 0.4
VS1P2 SUM1P2 0 0.4
VS1N2 SUM1N2 0 0.4
VS1P3 SUM1P3 0 0.4
VS1N3 SUM1N3 0 0.4

* Rdac2 lines into virtual grounds held at the stage-2 level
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
XR2P1 DAC2P1 SUM2P1 0 rdac2
XR2N1 DAC2N1 SUM2N1 0 rdac2
XR2P2 DAC2P2 SUM2P2 0 rdac2
XR2N2 DAC2N2 SUM2N2 0 rdac2
XR2P3 DAC2P3 SUM2P3 0 rdac2
XR2N3 DAC2N3 SUM2N3 0 rdac2
VS2P1 SUM2P1 0 {sum2_level}
VS2N1 SUM2N1 0 {sum2_level}
VS2P2 SUM2P2 0 {sum2_level}
VS2N2 SUM2N2 0 {sum2_level}
VS2P3 SUM2P3 0 {sum2_level}
VS2N3 SUM2N3 0 {sum2_level}

.option method=gear reltol=1e-4
.save v(bit1) v(bit2) v(bit3) v(d1) v(d2) v(d3)
+ i(vs1p1) i(vs1n1) i(vs1p2) i(vs1n2) i(vs1p3) i(vs1n3)
+ i(vs2p1) i(vs2n1) i(vs2p2) i(vs2n2) i(vs2p3) i(vs2n3)
+ i(vdacref1) i(vdacref2) i(vdacref3) i(vbiasref1) i(v.xreference1.vpin)
+ v(vref1) v(dac1p1) v(dac1n1) v(dac2p1) v(dac2n1) v(xdac1.sel)

* The fit is worked out in the control block, because ngspice drops long
* expressions in .meas param lines.
.csparam tsettle={tsettle}
.csparam tend={tend}
.csparam runit={runit}
.csparam vdd={vdd}
.csparam tclk={tclk}
.csparam tsample={tsample}
.csparam probe={probe}
.csparam supply_step={supply_step}
.csparam reference_ohm={reference_ohm}
.csparam reference_board_cap={reference_board_cap}
.csparam package_ohm={package_ohm}
.control
set num_threads=1
tran 50p $&tend 0 50p

* mean differential current of each pattern, DAC1P side minus DAC1N side
* (ngspice gives a source's current into its positive node, so the DAC's
* current into a held virtual ground is minus the source's)
let stage1_1010 = (i(vs1n1)-i(vs1p1))*1e9
let stage1_1100 = (i(vs1n2)-i(vs1p2))*1e9
let stage1_11110000 = (i(vs1n3)-i(vs1p3))*1e9
let stage2_1010 = (i(vs2n1)-i(vs2p1))*1e9
let stage2_1100 = (i(vs2n2)-i(vs2p2))*1e9
let stage2_11110000 = (i(vs2n3)-i(vs2p3))*1e9
meas tran stage1_1010_na avg stage1_1010 from=$&tsettle to=$&tend
meas tran stage1_1100_na avg stage1_1100 from=$&tsettle to=$&tend
meas tran stage1_11110000_na avg stage1_11110000 from=$&tsettle to=$&tend
meas tran stage2_1010_na avg stage2_1010 from=$&tsettle to=$&tend
meas tran stage2_1100_na avg stage2_1100 from=$&tsettle to=$&tend
meas tran stage2_11110000_na avg stage2_11110000 from=$&tsettle to=$&tend

* DAC's VREF current of each pattern, and its peak. It is taken at the DAC, not
* at the pin, whose 15 ps package time constant the step does not resolve.
let dacref_1010 = i(vdacref1)*1e6
let dacref_1100 = i(vdacref2)*1e6
let dacref_11110000 = i(vdacref3)*1e6
meas tran dacref_1010_ua avg dacref_1010 from=$&tsettle to=$&tend
meas tran dacref_1100_ua avg dacref_1100 from=$&tsettle to=$&tend
meas tran dacref_11110000_ua avg dacref_11110000 from=$&tsettle to=$&tend
meas tran vref_peak_ua max dacref_1010 from=$&tsettle to=$&tend

* Fit the current against 1, 1/2 and 1/4 changes a clock. The rates are
* taken about their mean, so a static offset drops out of the slope.
let rate = vector(3)
let rate[0] = 1
let rate[1] = 0.5
let rate[2] = 0.25
let rate_mean = mean(rate)
let rate = rate-rate_mean
let current = vector(3)
let current[0] = stage1_1010_na
let current[1] = stage1_1100_na
let current[2] = stage1_11110000_na
let stage1_slope_na = mean(rate*current)/mean(rate*rate)
let current[0] = stage2_1010_na
let current[1] = stage2_1100_na
let current[2] = stage2_11110000_na
let stage2_slope_na = mean(rate*current)/mean(rate*rate)

* input-referred through R1, signed as the DAC's extra differential current
let bit_change_signed_mv = stage1_slope_na*1e-9*runit*1e3
let bit_change_mv = abs(bit_change_signed_mv)
print stage1_slope_na stage2_slope_na bit_change_signed_mv bit_change_mv

* VREF charge at each bit change, and the DAC's current with no change
let current[0] = dacref_1010_ua
let current[1] = dacref_1100_ua
let current[2] = dacref_11110000_ua
let dacref_slope_ua = mean(rate*current)/mean(rate*rate)
let vref_charge_pc = dacref_slope_ua*1e-6*tclk*1e12
let dac_static_ua = mean(current)-dacref_slope_ua*rate_mean
print dacref_1010_ua dacref_1100_ua dacref_11110000_ua vref_charge_pc dac_static_ua vref_peak_ua

* retimed bits against the data, both sampled 0.5 ns before each rising CLK
setplot new
let threshold = vdd/2
let stamps = tsample+tclk*vector(32)
setscale stamps
let bits1 = interpolate(tran1.v(bit1)) gt threshold
let bits2 = interpolate(tran1.v(bit2)) gt threshold
let bits3 = interpolate(tran1.v(bit3)) gt threshold
let data1 = interpolate(tran1.v(d1)) gt threshold
let data2 = interpolate(tran1.v(d2)) gt threshold
let data3 = interpolate(tran1.v(d3)) gt threshold
let retiming_errors = floor(32*(mean(abs(bits1-data1))+mean(abs(bits2-data2))+mean(abs(bits3-data3)))+0.5)
let ones_share = (mean(bits1)+mean(bits2)+mean(bits3))/3
print retiming_errors ones_share

* Switch resistance at the operating point. CLK is held high, so the flip-flop
* keeps evaluating its data, and the first DAC holds a 0 (op1 to op4) and then a
* 1 (op5 to op8). Each state runs plain, with the probe steps, and at VDD plus and
* minus the supply step.
alter vclockhold dc = $&vdd
foreach bit 0 1
  alter vdatahold1 dc = $bit*$&vdd
  op
  if $bit = 0
    alter iprobe1p dc = -$&probe
    alter iprobe1n dc = $&probe
    alter iprobe2p dc = -$&probe
    alter iprobe2n dc = $&probe
  else
    alter iprobe1p dc = $&probe
    alter iprobe1n dc = -$&probe
    alter iprobe2p dc = $&probe
    alter iprobe2n dc = -$&probe
  end
  op
  alter iprobe1p dc = 0
  alter iprobe1n dc = 0
  alter iprobe2p dc = 0
  alter iprobe2n dc = 0
  let vdd_high = vdd+supply_step
  alter vsupply dc = $&vdd_high
  op
  let vdd_low = vdd-supply_step
  alter vsupply dc = $&vdd_low
  op
  alter vsupply dc = $&vdd
end

* Each step's own voltage across each switch, VREF switches to the pin and VSS
* switches to ground. The states are checked first, since an operating point
* that fails to converge would leave the latch anywhere.
setplot new
let state_low = op1.v(dac1p1) lt 0.1 & op1.v(dac1n1) gt 0.7
let state_high = op5.v(dac1p1) gt 0.7 & op5.v(dac1n1) lt 0.1
if state_low & state_high
  let ron_vref_dac1p_ohm = ((op5.v(vref1)-op5.v(dac1p1))-(op6.v(vref1)-op6.v(dac1p1)))/-probe
  let ron_vref_dac1n_ohm = ((op1.v(vref1)-op1.v(dac1n1))-(op2.v(vref1)-op2.v(dac1n1)))/-probe
  let ron_vref_dac2p_ohm = ((op5.v(vref1)-op5.v(dac2p1))-(op6.v(vref1)-op6.v(dac2p1)))/-probe
  let ron_vref_dac2n_ohm = ((op1.v(vref1)-op1.v(dac2n1))-(op2.v(vref1)-op2.v(dac2n1)))/-probe
  let ron_vss_dac1p_ohm = (op2.v(dac1p1)-op1.v(dac1p1))/probe
  let ron_vss_dac1n_ohm = (op6.v(dac1n1)-op5.v(dac1n1))/probe
  let ron_vss_dac2p_ohm = (op2.v(dac2p1)-op1.v(dac2p1))/probe
  let ron_vss_dac2n_ohm = (op6.v(dac2n1)-op5.v(dac2n1))/probe
  print ron_vref_dac1p_ohm ron_vref_dac1n_ohm ron_vref_dac2p_ohm ron_vref_dac2n_ohm
  print ron_vss_dac1p_ohm ron_vss_dac1n_ohm ron_vss_dac2p_ohm ron_vss_dac2n_ohm

  * full scale from the difference of the two states, against VDD
  let full1 = (op5.i(vs1n1)-op5.i(vs1p1))-(op1.i(vs1n1)-op1.i(vs1p1))
  let full1_high = (op7.i(vs1n1)-op7.i(vs1p1))-(op3.i(vs1n1)-op3.i(vs1p1))
  let full1_low = (op8.i(vs1n1)-op8.i(vs1p1))-(op4.i(vs1n1)-op4.i(vs1p1))
  let full2 = (op5.i(vs2n1)-op5.i(vs2p1))-(op1.i(vs2n1)-op1.i(vs2p1))
  let full2_high = (op7.i(vs2n1)-op7.i(vs2p1))-(op3.i(vs2n1)-op3.i(vs2p1))
  let full2_low = (op8.i(vs2n1)-op8.i(vs2p1))-(op4.i(vs2n1)-op4.i(vs2p1))
  let dac1_supply_pct_per_v = 100*(full1_high-full1_low)/(2*supply_step*full1)
  let dac2_supply_pct_per_v = 100*(full2_high-full2_low)/(2*supply_step*full2)
  print dac1_supply_pct_per_v dac2_supply_pct_per_v

  * pin current with no bit change: the DAC's and the bias ladder's
  let ladder_ua = op1.i(vbiasref1)*1e6
  let vref_current_ua = tran1.dac_static_ua+ladder_ua
  print ladder_ua vref_current_ua
else
  echo "dac: the first DAC did not hold its bit in the operating points"
end

* first VREF pin's capacitance at 1 MHz, the DAC holding a 1, from the pin current
* and voltage that an AC step of the board reference's pin source gives
alter @v.xreference1.vpin[acmag] = 1
ac lin 1 1meg 1meg
let reference_pin_pf = imag(i(v.xreference1.vpin)/v(vref1))/(2*pi*1e6)*1e12
let reference_board_nf = reference_board_cap*1e9
print reference_pin_pf reference_ohm reference_board_nf package_ohm
quit
.endc

.end
