* OTA1 estimated wire loads

.subckt ota1_wires VDD VSS INP INN OUTP OUTN VOCM IB SENSEP SENSEN
* summing nodes, short runs to the arrays
CINP INP VSS 20f
CINN INN VSS 20f

* outputs, across the C1 array and on to stage 2
COUTP OUTP VSS 40f
COUTN OUTN VSS 40f
CSENSEP SENSEP VSS 10f
CSENSEN SENSEN VSS 10f

CVOCM VOCM VSS 10f
CIB IB VSS 10f
.ends ota1_wires
