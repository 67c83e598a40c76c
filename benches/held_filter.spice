* Loop filter with its DC points held
.include ../spice/bias.spice
.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include ../spice/wires/comparator.spice
.include ../spice/wires/dac.spice

* Each integration capacitor gets a 1 GH inductor with a DC source in series
* equal to VOCM minus the virtual ground's running level, so every OTA sits
* where it runs in the modulator while stage 1 keeps its 1/(sRC) gain down
* to 100 Hz. The OTA outputs (O1, O2) and their load sides (X1, X2) are
* separate nodes, so a deck can put a probe between them.
.subckt held_filter VDD VSS VREF IBIAS INP INN O1P O1N X1P X1N O2P O2N X2P X2N
+ params: hold1=0.2 hold2=0.3 dacbit=1 sum2_design=0.55 v_ref_design=0.8 out1_diff=0 out2_diff=0

XBIAS VDD VSS IBIAS VREF VCM VOCM1 IB1 IB2 bias
XINT1 VDD VSS INP INN DAC1P DAC1N X1P X1N VOCM1 VCM TEST IB1 O1P O1N SUM1P SUM1N integrator1
XINT2 VDD VSS X1P X1N DAC2P DAC2N X2P X2N VREF IB2 O2P O2N SUM2P SUM2N integrator2

* comparator load in its reset phase, clock stopped low
XCMP VDD VSS X2P X2N CLK Q QB comparator
XCMPW VDD VSS X2P X2N CLK Q QB comparator_wires
VCLOCK CLKRAW VSS 0
RCLOCK CLKRAW CLK 50

* normal mode
VTEST TESTRAW VSS 0
RTEST TESTRAW TEST 1k

* DAC with its own clock held high, so its sense amplifier keeps evaluating
* the data and the latch holds dacbit at every corner
XDAC VDD VSS VREF CLKDAC D BIT DAC1P DAC1N DAC2P DAC2N dac
XDACW VDD VSS VREF CLKDAC D BIT DAC1P DAC1N DAC2P DAC2N dac_wires
VCLOCKDAC CLKDACRAW VSS {vdd}
RCLOCKDAC CLKDACRAW CLKDAC 50
VDATA DATARAW VSS {dacbit*vdd}
RDATA DATARAW D 1k
CBIT BIT VSS 20f

* The inductor holds also allow a latched state with both virtual grounds
* near VDD and the input pairs cut off. Bench clamps, which draw nothing up to
* 80 mV above each running level and milliamperes beyond, rule it out, and the
* op starts from the running levels.
BCLAMP1P SUM1P VSS I={0.01*pow(max(v(SUM1P,VSS)-0.5*v_ref_design-0.08,0),2)}
BCLAMP1N SUM1N VSS I={0.01*pow(max(v(SUM1N,VSS)-0.5*v_ref_design-0.08,0),2)}
BCLAMP2P SUM2P VSS I={0.01*pow(max(v(SUM2P,VSS)-sum2_design-0.08,0),2)}
BCLAMP2N SUM2N VSS I={0.01*pow(max(v(SUM2N,VSS)-sum2_design-0.08,0),2)}
.nodeset v(SUM1P)={0.5*v_ref_design} v(SUM1N)={0.5*v_ref_design}
.nodeset v(SUM2P)={sum2_design} v(SUM2N)={sum2_design}
.nodeset v(X1P)={0.75*v_ref_design} v(X1N)={0.75*v_ref_design}
.nodeset v(X2P)={v_ref_design} v(X2N)={v_ref_design}
.nodeset v(xdac.q)={dacbit*vdd} v(xdac.qb)={(1-dacbit)*vdd} v(BIT)={dacbit*vdd}
.nodeset v(xdac.sel)={dacbit*vdd} v(xdac.selb)={(1-dacbit)*vdd}

* DC holds, split by out1_diff and out2_diff to set a differential output
VHOLD1P X1P HOLD1P {hold1+out1_diff/2}
LHOLD1P HOLD1P SUM1N 1e9
VHOLD1N X1N HOLD1N {hold1-out1_diff/2}
LHOLD1N HOLD1N SUM1P 1e9
VHOLD2P X2P HOLD2P {hold2+out2_diff/2}
LHOLD2P HOLD2P SUM2N 1e9
VHOLD2N X2N HOLD2N {hold2-out2_diff/2}
LHOLD2N HOLD2N SUM2P 1e9
.ends held_filter
