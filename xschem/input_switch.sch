v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input test switch} 40 -20 0 0 0.5 0.5 {}
C {iopin.sym} 40 60 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 90 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 120 0 0 {name=p3 lab=INP}
C {ipin.sym} 40 150 0 0 {name=p4 lab=INN}
C {opin.sym} 40 180 0 0 {name=p5 lab=OUTP}
C {opin.sym} 40 210 0 0 {name=p6 lab=OUTN}
C {ipin.sym} 40 240 0 0 {name=p7 lab=VCM}
C {ipin.sym} 40 270 0 0 {name=p8 lab=TEST}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNTI W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l1 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 420 170 0 1 {name=l2 sig_type=std_logic lab=test_b}
C {lab_pin.sym} 420 230 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {static control, only leakage to supply} 260 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 200 0 0 {name=MPTI W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 200 0 0 {name=l5 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 840 170 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 230 0 1 {name=l7 sig_type=std_logic lab=test_b}
C {lab_pin.sym} 840 200 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {static control, only leakage to supply} 680 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 200 0 0 {name=MNSERP W=300 L=0.15 nf=60 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 200 0 0 {name=l9 sig_type=std_logic lab=test_b}
C {lab_pin.sym} 1260 170 0 1 {name=l10 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1260 230 0 1 {name=l11 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1260 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {lvt NMOS, 6.3 ohm at ss_cold and 0.6 V, PMOS adds little below 0.6 V} 1100 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 200 0 0 {name=MPSERP W=20 L=0.35 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1640 200 0 0 {name=l13 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 1680 170 0 1 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1680 230 0 1 {name=l15 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1680 200 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {lvt NMOS, 6.3 ohm at ss_cold and 0.6 V, PMOS adds little below 0.6 V} 1520 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 200 0 0 {name=MNSHP W=10 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 200 0 0 {name=l17 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 2100 170 0 1 {name=l18 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2100 230 0 1 {name=l19 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2100 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {shunt to VCM, carries almost no current since VCM equals the virtual ground} 1940 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 200 0 0 {name=MPSHP W=10 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 200 0 0 {name=l21 sig_type=std_logic lab=test_b}
C {lab_pin.sym} 2520 170 0 1 {name=l22 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2520 230 0 1 {name=l23 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2520 200 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {shunt to VCM, carries almost no current since VCM equals the virtual ground} 2360 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 460 0 0 {name=MNSERN W=300 L=0.15 nf=60 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 460 0 0 {name=l25 sig_type=std_logic lab=test_b}
C {lab_pin.sym} 420 430 0 1 {name=l26 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 420 490 0 1 {name=l27 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 460 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {lvt NMOS, 6.3 ohm at ss_cold and 0.6 V, PMOS adds little below 0.6 V} 260 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 460 0 0 {name=MPSERN W=20 L=0.35 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 460 0 0 {name=l29 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 840 430 0 1 {name=l30 sig_type=std_logic lab=INN}
C {lab_pin.sym} 840 490 0 1 {name=l31 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 840 460 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {lvt NMOS, 6.3 ohm at ss_cold and 0.6 V, PMOS adds little below 0.6 V} 680 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 460 0 0 {name=MNSHN W=10 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 460 0 0 {name=l33 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 1260 430 0 1 {name=l34 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1260 490 0 1 {name=l35 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1260 460 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {shunt to VCM, carries almost no current since VCM equals the virtual ground} 1100 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 460 0 0 {name=MPSHN W=10 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 460 0 0 {name=l37 sig_type=std_logic lab=test_b}
C {lab_pin.sym} 1680 430 0 1 {name=l38 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1680 490 0 1 {name=l39 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1680 460 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {shunt to VCM, carries almost no current since VCM equals the virtual ground} 1520 505 0 0 0.2 0.2 {}
