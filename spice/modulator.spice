* Molvex modulator
.include bias.spice
.include integrator1.spice
.include integrator2.spice
.include wires/comparator.spice
.include wires/dac.spice

.subckt modulator VDD VSS INP INN VREF VCM IBIAS CLK TEST BIT

XBIAS VDD VSS IBIAS VREF VCM VOCM1 IB1 IB2 bias

* loop filter, each OTA output tied to its own load side
XINT1 VDD VSS INP INN DAC1P DAC1N X1P X1N VOCM1 VCM TEST IB1 X1P X1N SUM1P SUM1N integrator1
XINT2 VDD VSS X1P X1N DAC2P DAC2N X2P X2N VREF IB2 X2P X2N SUM2P SUM2N integrator2

* quantiser and feedback
XCMP VDD VSS X2P X2N CLK Q QB comparator
XDAC VDD VSS VREF CLK Q BIT DAC1P DAC1N DAC2P DAC2N dac

* estimated wiring, dropped once drawn
XCMPW VDD VSS X2P X2N CLK Q QB comparator_wires
XDACW VDD VSS VREF CLK Q BIT DAC1P DAC1N DAC2P DAC2N dac_wires

.ends modulator
