v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -260 0 0 {name=p3 lab=INP}
C {ipin.sym} -500 -240 0 0 {name=p4 lab=INN}
C {opin.sym} -500 -220 0 0 {name=p5 lab=OUTP}
C {opin.sym} -500 -200 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -500 -180 0 0 {name=p7 lab=VOCM}
C {iopin.sym} -500 -160 0 0 {name=p8 lab=IB}
C {iopin.sym} -500 -140 0 0 {name=p9 lab=SENSEP}
C {iopin.sym} -500 -120 0 0 {name=p10 lab=SENSEN}
T {CMFB sense, tied to the outputs on the load side so a probe can break both loops} -500 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB W=16 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=IB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {IB diode, 10 uA unit, Vov about 0.2 V, L 2 for matching} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPT W=80 L=2 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 380 0 0 1 {name=l6 lab=IB}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
T {tail 50 uA, Vsd margin at ss_cold} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPOP W=144 L=2 nf=36 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=OUTP}
C {lab_pin.sym} 780 0 0 1 {name=l10 lab=IB}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
T {output source 90 uA, slews C1 and R2} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPON W=144 L=2 nf=36 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=OUTN}
C {lab_pin.sym} 1180 0 0 1 {name=l14 lab=IB}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
T {output source 90 uA, slews C1 and R2} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPC W=32 L=2 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=CMTAIL}
C {lab_pin.sym} 1580 0 0 1 {name=l18 lab=IB}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VDD}
T {CMFB tail 20 uA} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPF W=16 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=NBIAS}
C {lab_pin.sym} 1980 0 0 1 {name=l22 lab=IB}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VDD}
T {feeds the fixed load bias, 10 uA} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNF W=12 L=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=NBIAS}
C {lab_pin.sym} -20 300 0 1 {name=l26 lab=NBIAS}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VSS}
T {fixed load diode, 5 uA units} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=M1P W=480 L=3 nf=48 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l29 lab=FP}
C {lab_pin.sym} 380 300 0 1 {name=l30 lab=INP}
C {lab_pin.sym} 420 270 0 0 {name=l31 lab=TAIL}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=TAIL}
T {1440 um2 for 1/f and 1.25 mV 3 sigma, W/L 160 near weak inversion for gm/Id} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=M1N W=480 L=3 nf=48 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l33 lab=FN}
C {lab_pin.sym} 780 300 0 1 {name=l34 lab=INN}
C {lab_pin.sym} 820 270 0 0 {name=l35 lab=TAIL}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=TAIL}
T {1440 um2 for 1/f and 1.25 mV 3 sigma, W/L 160 near weak inversion for gm/Id} 740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MLP W=24 L=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=FP}
C {lab_pin.sym} 1180 300 0 1 {name=l38 lab=NBIAS}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=VSS}
T {L 12, Vov about 0.28 V, large area and low gm for 1/f and offset} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MLN W=24 L=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=FN}
C {lab_pin.sym} 1580 300 0 1 {name=l42 lab=NBIAS}
C {lab_pin.sym} 1620 330 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=VSS}
T {L 12, Vov about 0.28 V, large area and low gm for 1/f and offset} 1540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MCP W=12 L=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l45 lab=FP}
C {lab_pin.sym} 1980 300 0 1 {name=l46 lab=CMB}
C {lab_pin.sym} 2020 330 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=VSS}
T {CMFB-steered load, same unit as the fixed load} 1940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MCN W=12 L=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=FN}
C {lab_pin.sym} -20 600 0 1 {name=l50 lab=CMB}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VSS}
T {CMFB-steered load, same unit as the fixed load} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=M2P W=120 L=0.5 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=OUTP}
C {lab_pin.sym} 380 600 0 1 {name=l54 lab=FP}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=VSS}
T {lvt and wide, Vgs low for pair Vsd at ff hot, Vdsat under 0.1 V} 340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=M2N W=120 L=0.5 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l57 lab=OUTN}
C {lab_pin.sym} 780 600 0 1 {name=l58 lab=FN}
C {lab_pin.sym} 820 630 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l60 lab=VSS}
T {lvt and wide, Vgs low for pair Vsd at ff hot, Vdsat under 0.1 V} 740 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=RZP W=1.41 L=3.97 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 0 {name=l61 lab=FP}
C {lab_pin.sym} 1200 630 0 0 {name=l62 lab=ZP}
C {lab_pin.sym} 1180 600 0 1 {name=l63 lab=VSS}
T {nulling resistor, above 1/gm of M2} 1140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=RZN W=1.41 L=3.97 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 570 0 0 {name=l64 lab=FN}
C {lab_pin.sym} 1600 630 0 0 {name=l65 lab=ZN}
C {lab_pin.sym} 1580 600 0 1 {name=l66 lab=VSS}
T {nulling resistor, above 1/gm of M2} 1540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=CCP model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l67 lab=ZP}
C {lab_pin.sym} 2000 630 0 0 {name=l68 lab=OUTP}
T {2.0 pF, about 15 MHz crossover in place at ss_hot} 1940 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CCN model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l69 lab=ZN}
C {lab_pin.sym} 0 930 0 0 {name=l70 lab=OUTN}
T {2.0 pF, about 15 MHz crossover in place at ss_hot} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 900 0 0 {name=RSP W=0.35 L=440 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 870 0 0 {name=l71 lab=SENSEP}
C {lab_pin.sym} 400 930 0 0 {name=l72 lab=SENSE}
C {lab_pin.sym} 380 900 0 1 {name=l73 lab=VSS}
T {CM sense, about 400 kohm, light load} 340 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 900 0 0 {name=RSN W=0.35 L=440 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 870 0 0 {name=l74 lab=SENSEN}
C {lab_pin.sym} 800 930 0 0 {name=l75 lab=SENSE}
C {lab_pin.sym} 780 900 0 1 {name=l76 lab=VSS}
T {CM sense, about 400 kohm, light load} 740 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=CSP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l77 lab=SENSEP}
C {lab_pin.sym} 1200 930 0 0 {name=l78 lab=SENSE}
T {bypasses the sense pole of the CM loop} 1140 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 900 0 0 {name=CSN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l79 lab=SENSEN}
C {lab_pin.sym} 1600 930 0 0 {name=l80 lab=SENSE}
T {bypasses the sense pole of the CM loop} 1540 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 900 0 0 {name=MCS W=40 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l81 lab=CMB}
C {lab_pin.sym} 1980 900 0 1 {name=l82 lab=SENSE}
C {lab_pin.sym} 2020 870 0 0 {name=l83 lab=CMTAIL}
C {lab_pin.sym} 2020 900 0 0 {name=l84 lab=CMTAIL}
T {CMFB pair, lvt for headroom at VOCM} 1940 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MCR W=40 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l85 lab=CMR}
C {lab_pin.sym} -20 1200 0 1 {name=l86 lab=VOCM}
C {lab_pin.sym} 20 1170 0 0 {name=l87 lab=CMTAIL}
C {lab_pin.sym} 20 1200 0 0 {name=l88 lab=CMTAIL}
T {CMFB pair, lvt for headroom at VOCM} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MNCB W=24 L=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l89 lab=CMB}
C {lab_pin.sym} 380 1200 0 1 {name=l90 lab=CMB}
C {lab_pin.sym} 420 1230 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l92 lab=VSS}
T {CMFB diode, 2:1 to the steered loads to halve the CM loop gain} 340 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MNCR W=24 L=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l93 lab=CMR}
C {lab_pin.sym} 780 1200 0 1 {name=l94 lab=CMR}
C {lab_pin.sym} 820 1230 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 820 1200 0 0 {name=l96 lab=VSS}
T {dummy diode, balances the CMFB pair} 740 1250 0 0 0.2 0.2 {}
