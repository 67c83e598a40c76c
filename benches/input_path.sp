* Molvex input path ratio and series switch resistance
.include ../spice/integrator1.spice
.include ../spice/wires/dac.spice
.include reference.spice

.param source_p={vref} source_n=0 drive=0

VSUPPLY VDD 0 {vdd}
XREFERENCE VREF 0 board_reference
RVCM1 VREF VCM 10k
RVCM2 VCM 0 10k
VOCM VOCM1 0 {0.75*vref}
IBIAS IB 0 10u

* summing nodes held at VCM by the bench
VSUMP SUMP 0 {0.5*vref}
VSUMN SUMN 0 {0.5*vref}

* bridge and gain source through 1 kohm, full scale first
VSOURCEP SRCP 0 DC {source_p} AC {drive}
VSOURCEN SRCN 0 DC {source_n} AC {-drive}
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

.csparam supply_level={vdd}
.control
set num_threads=1
save i(vsourcep) i(vsourcen) i(vsump) i(vsumn) v(bit) v(srcp) v(srcn) v(vref) v(inp) v(inn) v(xint1.swp) v(xint1.swn)

* keep results in the constants plot, which later analyses leave alone
let bit_level = 0
let ratio_error_pct = 0
let level_volts = 0
foreach level 0p0 0p1 0p2 0p3 0p4 0p5 0p6 0p7 0p8
  let switch_ron_ohm_{$level} = 0
end

* Input path (source, switch and Rin) against DAC path (switch and Rdac1),
* each from its own current at full scale. The sum of the held virtual grounds'
* currents that ratio1 takes cancels between the two sides, so it shows side
* mismatch but no error common to both sides.
op
let bit_level = v(bit)
let input_conductance = (abs(i(vsourcep))+abs(i(vsourcen)))/(v(srcp)-v(srcn))
let dac_conductance = (abs(i(vsump)+i(vsourcen))+abs(i(vsumn)+i(vsourcep)))/v(vref)
let ratio_error_pct = (dac_conductance/input_conductance-1)*100
print bit_level input_conductance dac_conductance

* measure the series switch at each input level, both sides at that level,
* from the small-signal drop across it, over the whole input range
foreach level 0p0 0p1 0p2 0p3 0p4 0p5 0p6 0p7 0p8
  alterparam source_p=$&level_volts
  alterparam source_n=$&level_volts
  alterparam drive=0.5
  reset
  ac lin 1 1k 1k
  let ron_p = real(mag((v(inp)-v(xint1.swp))/i(vsourcep)))
  let ron_n = real(mag((v(inn)-v(xint1.swn))/i(vsourcen)))
  print ron_p ron_n
  let switch_ron_ohm_{$level} = (ron_p+ron_n)/2
  let level_volts = level_volts+0.1
end

* print figures only with the DAC holding its one
if bit_level > supply_level/2
  print ratio_error_pct switch_ron_ohm_0p0 switch_ron_ohm_0p1 switch_ron_ohm_0p2 switch_ron_ohm_0p3
  print switch_ron_ohm_0p4 switch_ron_ohm_0p5 switch_ron_ohm_0p6 switch_ron_ohm_0p7 switch_ron_ohm_0p8
else
  echo "the DAC did not hold its one"
end
quit
.endc

.end
