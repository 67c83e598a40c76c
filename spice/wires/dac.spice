* DAC estimated wire loads

.subckt dac_wires VDD VSS VREF CLK D BIT DAC1P DAC1N DAC2P DAC2N
CVREF VREF VSS 30f
CCLK CLK VSS 20f
CD D VSS 10f
CBIT BIT VSS 20f

* switch nodes, runs to the Rdac arrays
CDAC1P DAC1P VSS 30f
CDAC1N DAC1N VSS 30f
CDAC2P DAC2P VSS 30f
CDAC2N DAC2N VSS 30f
.ends dac_wires
