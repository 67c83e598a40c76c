* Molvex board reference

* 0.8 V through 100 ohm to a board node with 100 nF, then 1 ohm of package to the VREF pin.
* The board reference is up before the modulator, so the 100 nF starts charged (used
* under uic). From 0 V its 10 us time constant would outlast the start-up window.
.param reference_ohm=100 reference_board_cap=100n package_ohm=1
.subckt board_reference VREF VSS
VREFERENCE SOURCE VSS {vref}
RBOARD SOURCE BOARD {reference_ohm}
CBOARD BOARD VSS {reference_board_cap} ic={vref}

* pin current
VPIN BOARD PACKAGE 0
RPACKAGE PACKAGE VREF {package_ohm}
.ends board_reference
