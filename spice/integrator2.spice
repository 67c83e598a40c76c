* Molvex second integrator
.include wires/ota2.spice

* Values from model/allocate.py on model/allocation.toml:
*   R2 195.74 kohm, Rdac2 580.62 kohm (580.46 kohm drawn, with the DAC2 switch)
*   Rz2 21.770 kohm, C2 1.375 pF
*   stage-2 distributed delay: R2 0.0023 T, Rdac2 0.0200 T

.subckt integrator2 VDD VSS INP INN DAC2P DAC2N OUTP OUTN VOCM IB OTAP OTAN SUMP SUMN

* OTA2, its CMFB sensing the load side
XOTA VDD VSS SUMP SUMN OTAP OTAN VOCM IB OUTP OUTN ota2

* R2, INP side: ten 19.6 kohm sections 0.35 um wide, so the body
* capacitance is spread along the line and its delay shows in the loop
XR2P1 INP R2P1 VSS sky130_fd_pr__res_high_po_0p35 L=18.68 mult=1 m=1
XR2P2 R2P1 R2P2 VSS sky130_fd_pr__res_high_po_0p35 L=18.68 mult=1 m=1
XR2P3 R2P2 R2P3 VSS sky130_fd_pr__res_high_po_0p35 L=18.68 mult=1 m=1
XR2P4 R2P3 R2P4 VSS sky130_fd_pr__res_high_po_0p35 L=18.68 mult=1 m=1
XR2P5 R2P4 R2P5 VSS sky130_fd_pr__res_high_po_0p35 L=18.68 mult=1 m=1
XR2P6 R2P5 R2P6 VSS sky130_fd_pr__res_high_po_0p35 L=18.68 mult=1 m=1
XR2P7 R2P6 R2P7 VSS sky130_fd_pr__res_high_po_0p35 L=18.68 mult=1 m=1
XR2P8 R2P7 R2P8 VSS sky130_fd_pr__res_high_po_0p35 L=18.68 mult=1 m=1
XR2P9 R2P8 R2P9 VSS sky130_fd_pr__res_high_po_0p35 L=18.68 mult=1 m=1
XR2P10 R2P9 SUMN VSS sky130_fd_pr__res_high_po_0p35 L=18.68 mult=1 m=1

* R2, INN side
XR2N1 INN R2N1 VSS sky130_fd_pr__res_high_po_0p35 L=18.68 mult=1 m=1
XR2N2 R2N1 R2N2 VSS sky130_fd_pr__res_high_po_0p35 L=18.68 mult=1 m=1
XR2N3 R2N2 R2N3 VSS sky130_fd_pr__res_high_po_0p35 L=18.68 mult=1 m=1
XR2N4 R2N3 R2N4 VSS sky130_fd_pr__res_high_po_0p35 L=18.68 mult=1 m=1
XR2N5 R2N4 R2N5 VSS sky130_fd_pr__res_high_po_0p35 L=18.68 mult=1 m=1
XR2N6 R2N5 R2N6 VSS sky130_fd_pr__res_high_po_0p35 L=18.68 mult=1 m=1
XR2N7 R2N6 R2N7 VSS sky130_fd_pr__res_high_po_0p35 L=18.68 mult=1 m=1
XR2N8 R2N7 R2N8 VSS sky130_fd_pr__res_high_po_0p35 L=18.68 mult=1 m=1
XR2N9 R2N8 R2N9 VSS sky130_fd_pr__res_high_po_0p35 L=18.68 mult=1 m=1
XR2N10 R2N9 SUMP VSS sky130_fd_pr__res_high_po_0p35 L=18.68 mult=1 m=1

* Rdac2, DAC2P into the sum that INP feeds: ten 58 kohm sections
XRDACP1 DAC2P RDACP1 VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1
XRDACP2 RDACP1 RDACP2 VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1
XRDACP3 RDACP2 RDACP3 VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1
XRDACP4 RDACP3 RDACP4 VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1
XRDACP5 RDACP4 RDACP5 VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1
XRDACP6 RDACP5 RDACP6 VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1
XRDACP7 RDACP6 RDACP7 VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1
XRDACP8 RDACP7 RDACP8 VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1
XRDACP9 RDACP8 RDACP9 VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1
XRDACP10 RDACP9 SUMN VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1

* Rdac2, DAC2N side
XRDACN1 DAC2N RDACN1 VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1
XRDACN2 RDACN1 RDACN2 VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1
XRDACN3 RDACN2 RDACN3 VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1
XRDACN4 RDACN3 RDACN4 VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1
XRDACN5 RDACN4 RDACN5 VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1
XRDACN6 RDACN5 RDACN6 VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1
XRDACN7 RDACN6 RDACN7 VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1
XRDACN8 RDACN7 RDACN8 VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1
XRDACN9 RDACN8 RDACN9 VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1
XRDACN10 RDACN9 SUMP VSS sky130_fd_pr__res_high_po_0p35 L=57.29 mult=1 m=1

* direct path: Rz2 in series with C2 (2 x 0.687 pF a side)
XRZP SUMN ZP VSS sky130_fd_pr__res_high_po_0p35 L=20.88 mult=1 m=1
XC2P1 ZP OUTP sky130_fd_pr__cap_mim_m3_1 W=18.39 L=18.39 MF=1 m=1
XC2P2 ZP OUTP sky130_fd_pr__cap_mim_m3_1 W=18.39 L=18.39 MF=1 m=1
XRZN SUMP ZN VSS sky130_fd_pr__res_high_po_0p35 L=20.88 mult=1 m=1
XC2N1 ZN OUTN sky130_fd_pr__cap_mim_m3_1 W=18.39 L=18.39 MF=1 m=1
XC2N2 ZN OUTN sky130_fd_pr__cap_mim_m3_1 W=18.39 L=18.39 MF=1 m=1

* estimated wiring, dropped once drawn
XOTAW VDD VSS SUMP SUMN OTAP OTAN VOCM IB OUTP OUTN ota2_wires

.ends integrator2
