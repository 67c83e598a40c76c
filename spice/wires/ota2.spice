* OTA2 estimated wire loads

.subckt ota2_wires VDD VSS INP INN OUTP OUTN VOCM IB SENSEP SENSEN
CINP INP VSS 10f
CINN INN VSS 10f
COUTP OUTP VSS 20f
COUTN OUTN VSS 20f
CSENSEP SENSEP VSS 5f
CSENSEN SENSEN VSS 5f
CVOCM VOCM VSS 10f
CIB IB VSS 10f
.ends ota2_wires
