* Comparator estimated wire loads

.subckt comparator_wires VDD VSS INP INN CLK Q QB
CINP INP VSS 10f
CINN INN VSS 10f
CCLK CLK VSS 20f
CQ Q VSS 10f
CQB QB VSS 5f
.ends comparator_wires
