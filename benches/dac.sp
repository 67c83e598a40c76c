* Molvex DAC charge at each bit change
.include ../spice/wires/dac.spice

.param tclk={1/10.24e6}
.param tfirst=20n
.param tsettle={tfirst+8*tclk+2n}
.param tend={tsettle+32*tclk}
.param tsample={tfirst+8*tclk-0.5n}
.param sum2_level=0.5496
.param runit=46.53k

* supplies and one reference branch a DAC
* Each DAC gets its own 10 ohm branch. A shared branch couples the bit changes of
* the slower patterns into the 1010 DAC, always while its P side is on VREF, and
* that adds to the slope as if the DAC itself were asymmetric.
VSUPPLY VDD 0 {vdd}
VREFERENCE VREFRAW 0 {vref}
RREFERENCE1 VREFRAW VREF1 10
RREFERENCE2 VREFRAW VREF2 10
RREFERENCE3 VREFRAW VREF3 10

* clock, 1 ns edges through 50 ohm
VCLOCK CLKRAW 0 PULSE(0 {vdd} {tfirst} 1n 1n {tclk/2-1n} {tclk})
RCLOCK CLKRAW CLK 50

* Comparator-like data, settled 3 ns after each rising CLK
VD1 DRAW1 0 PULSE(0 {vdd} {tfirst+3n} 0.3n 0.3n {tclk-0.3n} {2*tclk})
VD2 DRAW2 0 PULSE(0 {vdd} {tfirst+3n} 0.3n 0.3n {2*tclk-0.3n} {4*tclk})
VD3 DRAW3 0 PULSE(0 {vdd} {tfirst+3n} 0.3n 0.3n {4*tclk-0.3n} {8*tclk})
RD1 DRAW1 D1 2k
RD2 DRAW2 D2 2k
RD3 DRAW3 D3 2k

* one DAC for each pattern: 1010, 1100 and 11110000
XDAC1 VDD 0 VREF1 CLK D1 BIT1 DAC1P1 DAC1N1 DAC2P1 DAC2N1 dac
XDAC2 VDD 0 VREF2 CLK D2 BIT2 DAC1P2 DAC1N2 DAC2P2 DAC2N2 dac
XDAC3 VDD 0 VREF3 CLK D3 BIT3 DAC1P3 DAC1N3 DAC2P3 DAC2N3 dac
XWIRES1 VDD 0 VREF1 CLK D1 BIT1 DAC1P1 DAC1N1 DAC2P1 DAC2N1 dac_wires
XWIRES2 VDD 0 VREF2 CLK D2 BIT2 DAC1P2 DAC1N2 DAC2P2 DAC2N2 dac_wires
XWIRES3 VDD 0 VREF3 CLK D3 BIT3 DAC1P3 DAC1N3 DAC2P3 DAC2N3 dac_wires
CBIT1 BIT1 0 20f
CBIT2 BIT2 0 20f
CBIT3 BIT3 0 20f

* Rdac1 arrays into virtual grounds held at VCM
.subckt rdac1 DAC SUM VSS
XR1 DAC R1 VSS sky130_fd_pr__res_high_po W=5.73 L=203.71 mult=1 m=1
XR2 R1 R2 VSS sky130_fd_pr__res_high_po W=5.73 L=203.71 mult=1 m=1
XR3 R2 R3 VSS sky130_fd_pr__res_high_po W=5.73 L=203.71 mult=1 m=1
XR4 R3 SUM VSS sky130_fd_pr__res_high_po W=5.73 L=203.71 mult=1 m=1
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
XR1 DAC R1 VSS sky130_fd_pr__res_high_po W=0.35 L=57.29 mult=1 m=1
XR2 R1 R2 VSS sky130_fd_pr__res_high_po W=0.35 L=57.29 mult=1 m=1
XR3 R2 R3 VSS sky130_fd_pr__res_high_po W=0.35 L=57.29 mult=1 m=1
XR4 R3 R4 VSS sky130_fd_pr__res_high_po W=0.35 L=57.29 mult=1 m=1
XR5 R4 R5 VSS sky130_fd_pr__res_high_po W=0.35 L=57.29 mult=1 m=1
XR6 R5 R6 VSS sky130_fd_pr__res_high_po W=0.35 L=57.29 mult=1 m=1
XR7 R6 R7 VSS sky130_fd_pr__res_high_po W=0.35 L=57.29 mult=1 m=1
XR8 R7 R8 VSS sky130_fd_pr__res_high_po W=0.35 L=57.29 mult=1 m=1
XR9 R8 R9 VSS sky130_fd_pr__res_high_po W=0.35 L=57.29 mult=1 m=1
XR10 R9 SUM VSS sky130_fd_pr__res_high_po W=0.35 L=57.29 mult=1 m=1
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

* The fit is worked out in the control block, because ngspice drops long
* expressions in .meas param lines.
.csparam tsettle={tsettle}
.csparam tend={tend}
.csparam runit={runit}
.csparam vdd={vdd}
.csparam tclk={tclk}
.csparam tsample={tsample}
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

* Fit the current against 1, 1/2 and 1/4 changes a clock. The rates are
* taken about their mean, so a static offset drops out of the slope.
let rate = vector(3)
let rate[0] = 1
let rate[1] = 0.5
let rate[2] = 0.25
let rate = rate-mean(rate)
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
quit
.endc

.end
