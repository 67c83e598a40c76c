* Molvex bias and reference ladder

.subckt bias VDD VSS IBIAS VREF VCM VOCM1 IB1 IB2

* bench current in, 10 uA reference diode
* W/L 4/2: Vov about 0.15 V at 10 uA, long channel for mirror accuracy
XMREF IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* OTA1 bias sink, 1:1
XMIB1 IB1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* OTA2 bias sink, 1:1
XMIB2 IB2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* reference ladder, VREF to VSS in 1:1:2
* four equal 50 kohm units (2.85 um x 441.3 um, a drawable width): 4 uA from VREF, VCM
* source impedance 50 kohm
XRTOP VREF VOCM1 VSS sky130_fd_pr__res_high_po_2p85 L=441.3 mult=1 m=1
XRMID VOCM1 VCM VSS sky130_fd_pr__res_high_po_2p85 L=441.3 mult=1 m=1
XRBOT1 VCM LADDER VSS sky130_fd_pr__res_high_po_2p85 L=441.3 mult=1 m=1
XRBOT2 LADDER VSS VSS sky130_fd_pr__res_high_po_2p85 L=441.3 mult=1 m=1

* ladder taps decoupling, 1.8 pF each (30 um x 30 um)
XCVCM VCM VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCVOCM VOCM1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1

* VREF pin decoupling, five 33.8 um MIM units: 11.5 pF at tt, 10.2 pF at the low cap corner.
* Each DAC bit change draws about 0.3 pC from VREF within a nanosecond, which these hold
* while the package refills them.
XCVREF1 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=33.8 L=33.8 MF=1 m=1
XCVREF2 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=33.8 L=33.8 MF=1 m=1
XCVREF3 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=33.8 L=33.8 MF=1 m=1
XCVREF4 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=33.8 L=33.8 MF=1 m=1
XCVREF5 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=33.8 L=33.8 MF=1 m=1

.ends bias
