* Input switch estimated wire loads

.subckt input_switch_wires VDD VSS INP INN OUTP OUTN VCM TEST
* pad side runs
CINP INP VSS 50f
CINN INN VSS 50f

COUTP OUTP VSS 15f
COUTN OUTN VSS 15f
CVCM VCM VSS 20f
CTEST TEST VSS 10f
.ends input_switch_wires
