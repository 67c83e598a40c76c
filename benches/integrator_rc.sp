* Molvex integrator time constants and stage-2 delay
.include ../spice/bias.spice
.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include ../spice/wires/dac.spice
.include reference.spice

* stage 2's running virtual-ground level (R2/Rdac2 = 0.3371)
.param sum2_design={vref*(0.75+0.5*0.3371)/(1+0.3371)}
.param drive1=0 drive2=0

VSUPPLY VDD 0 {vdd}
XREFERENCE VREF 0 board_reference
IBIAS 0 IBIAS {ibias}
XBIAS VDD 0 IBIAS VREF VCM VOCM1 IB1 IB2 bias

* bridge and gain source at zero input
VSOURCEP SRCP 0 {0.5*vref}
VSOURCEN SRCN 0 {0.5*vref}
RSOURCEP SRCP INP 1k
RSOURCEN SRCN INN 1k
VTEST TESTRAW 0 0
RTEST TESTRAW TEST 1k

* DAC with its clock held high, so it keeps evaluating a one
XDAC VDD 0 VREF CLK D BIT DAC1P DAC1N DAC2P DAC2N dac
XDACW VDD 0 VREF CLK D BIT DAC1P DAC1N DAC2P DAC2N dac_wires
VCLOCK CLKRAW 0 {vdd}
RCLOCK CLKRAW CLK 50
VDATA DATARAW 0 {vdd}
RDATA DATARAW D 1k
CBIT BIT 0 20f
.nodeset v(xdac.q)={vdd} v(xdac.qb)=0

* Virtual grounds and outputs held at their running levels by the bench, so
* each capacitor's current reaches a held virtual ground and nothing else
XINT1 VDD 0 INP INN DAC1P DAC1N X1P X1N VOCM1 VCM TEST IB1 X1P X1N SUM1P SUM1N integrator1
VSUM1P SUM1P 0 {0.5*vref}
VSUM1N SUM1N 0 {0.5*vref}
VOUT1P X1P 0 DC {0.75*vref} AC {drive1}
VOUT1N X1N 0 DC {0.75*vref} AC {-drive1}
XINT2 VDD 0 X1P X1N DAC2P DAC2N X2P X2N VREF IB2 X2P X2N SUM2P SUM2N integrator2
VSUM2P SUM2P 0 {sum2_design}
VSUM2N SUM2N 0 {sum2_design}
VOUT2P X2P 0 DC {vref} AC {drive2}
VOUT2N X2N 0 DC {vref} AC {-drive2}

* Node names such as vref also name vectors, so the levels get names of their own.
.csparam sum1_design={0.5*vref}
.csparam supply_level={vdd}
.control
set num_threads=1
save v(vref) v(bit) v(x1p) v(x1n) v(x2p) v(x2n) i(vsum1p) i(vsum1n) i(vsum2p) i(vsum2n)

* keep results in the constants plot, which later analyses leave alone
let bit_level = 0
let rdac1_kohm = 0
let c1_pf = 0
let r2_kohm = 0
let stage2_delay_ns = 0
let c2_pf = 0

* measure Rdac1 with its DAC switch from the DAC1 currents
op
let bit_level = v(bit)
let rdac1p = (v(vref)-sum1_design)/abs(i(vsum1p))
let rdac1n = sum1_design/abs(i(vsum1n))
let rdac1_kohm = (rdac1p+rdac1n)/2/1e3
print bit_level rdac1_kohm

* drive stage 1's outputs for C1 at 100 kHz, R2 at 1 kHz and R2's lag at 1 MHz
alterparam drive1=0.5
reset
ac dec 1 1k 1meg
let admittance1 = (i(vsum1n)-i(vsum1p))/(v(x1p)-v(x1n))
let admittance2 = (i(vsum2n)-i(vsum2p))/(v(x1p)-v(x1n))
let c1_pf = real(abs(imag(admittance1[2]))/(2*pi*frequency[2]))*1e12
let r2_kohm = real(1/abs(admittance2[0]))/1e3
let lag = -cph(admittance2)/(2*pi*frequency)
let stage2_delay_ns = real(lag[3])*1e9
print c1_pf r2_kohm

* drive stage 2's outputs for C2 behind Rz2 at 100 kHz
alterparam drive1=0
alterparam drive2=0.5
reset
ac dec 1 1k 1meg
let impedance = (v(x2p)-v(x2n))/(i(vsum2n)-i(vsum2p))
let c2_pf = real(1/abs(imag(impedance[2])*2*pi*frequency[2]))*1e12
print c2_pf

* print products only with the DAC holding its one
if bit_level > supply_level/2
  let rc1_ns = rdac1_kohm*c1_pf
  let rc2_ns = r2_kohm*c2_pf
  print rc1_ns rc2_ns stage2_delay_ns
else
  echo "the DAC did not hold its one"
end
quit
.endc

.end
