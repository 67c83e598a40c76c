* Molvex first integrator

* Values from model/allocate.py on model/allocation.toml:
*   R1 46.542 kohm (Rin 45.538 kohm drawn, with the 1 kohm source and the switch)
*   Rdac1 46.542 kohm (46.517 kohm drawn, with the DAC1 switch), C1 9.140 pF
*   Rin and Rdac1: 4 units each, W = 5.73 um, ratio 3 sigma 0.131 %

.subckt integrator1 VDD VSS INP INN DAC1P DAC1N OUTP OUTN VOCM VCM TEST IB OTAP OTAN SUMP SUMN

* input switches, normal and test mode
XSW VDD VSS INP INN SWP SWN VCM TEST input_switch

* OTA1, its CMFB sensing the load side
XOTA VDD VSS SUMP SUMN OTAP OTAN VOCM IB OUTP OUTN ota1

* Rin, INP side: 4 x 11.38 kohm, 5.73 um wide for matching
XRINP1 SWP RINP1 VSS sky130_fd_pr__res_high_po_5p73 L=199.40 mult=1 m=1
XRINP2 RINP1 RINP2 VSS sky130_fd_pr__res_high_po_5p73 L=199.40 mult=1 m=1
XRINP3 RINP2 RINP3 VSS sky130_fd_pr__res_high_po_5p73 L=199.40 mult=1 m=1
XRINP4 RINP3 SUMN VSS sky130_fd_pr__res_high_po_5p73 L=199.40 mult=1 m=1

* Rin, INN side
XRINN1 SWN RINN1 VSS sky130_fd_pr__res_high_po_5p73 L=199.40 mult=1 m=1
XRINN2 RINN1 RINN2 VSS sky130_fd_pr__res_high_po_5p73 L=199.40 mult=1 m=1
XRINN3 RINN2 RINN3 VSS sky130_fd_pr__res_high_po_5p73 L=199.40 mult=1 m=1
XRINN4 RINN3 SUMP VSS sky130_fd_pr__res_high_po_5p73 L=199.40 mult=1 m=1

* Rdac1, DAC1P into the sum that INN feeds: 4 x 11.63 kohm
XRDACP1 DAC1P RDACP1 VSS sky130_fd_pr__res_high_po_5p73 L=203.71 mult=1 m=1
XRDACP2 RDACP1 RDACP2 VSS sky130_fd_pr__res_high_po_5p73 L=203.71 mult=1 m=1
XRDACP3 RDACP2 RDACP3 VSS sky130_fd_pr__res_high_po_5p73 L=203.71 mult=1 m=1
XRDACP4 RDACP3 SUMP VSS sky130_fd_pr__res_high_po_5p73 L=203.71 mult=1 m=1

* Rdac1, DAC1N side
XRDACN1 DAC1N RDACN1 VSS sky130_fd_pr__res_high_po_5p73 L=203.71 mult=1 m=1
XRDACN2 RDACN1 RDACN2 VSS sky130_fd_pr__res_high_po_5p73 L=203.71 mult=1 m=1
XRDACN3 RDACN2 RDACN3 VSS sky130_fd_pr__res_high_po_5p73 L=203.71 mult=1 m=1
XRDACN4 RDACN3 SUMN VSS sky130_fd_pr__res_high_po_5p73 L=203.71 mult=1 m=1

* C1: 4 x 2.285 pF a side (33.65 um, the kit adds 0.15 um to each side), top plate on the summing node
XC1P1 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 W=33.65 L=33.65 MF=1 m=1
XC1P2 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 W=33.65 L=33.65 MF=1 m=1
XC1P3 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 W=33.65 L=33.65 MF=1 m=1
XC1P4 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 W=33.65 L=33.65 MF=1 m=1
XC1N1 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 W=33.65 L=33.65 MF=1 m=1
XC1N2 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 W=33.65 L=33.65 MF=1 m=1
XC1N3 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 W=33.65 L=33.65 MF=1 m=1
XC1N4 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 W=33.65 L=33.65 MF=1 m=1

.ends integrator1
