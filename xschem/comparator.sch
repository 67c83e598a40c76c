v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator} 40 -20 0 0 0.5 0.5 {}
C {iopin.sym} 40 60 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 90 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 120 0 0 {name=p3 lab=INP}
C {ipin.sym} 40 150 0 0 {name=p4 lab=INN}
C {ipin.sym} 40 180 0 0 {name=p5 lab=CLK}
C {opin.sym} 40 210 0 0 {name=p6 lab=Q}
C {opin.sym} 40 240 0 0 {name=p7 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNCK1 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 170 0 1 {name=l2 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 420 230 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {first clock stage, small load on the 50 ohm line} 260 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 200 0 0 {name=MPCK1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 200 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 840 170 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 230 0 1 {name=l7 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 840 200 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {first clock stage, small load on the 50 ohm line} 680 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=MNCK2 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 200 0 0 {name=l9 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1260 170 0 1 {name=l10 sig_type=std_logic lab=clk_i}
C {lab_pin.sym} 1260 230 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {drives tail and four precharge gates, about 30 fF} 1100 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 200 0 0 {name=MPCK2 W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 200 0 0 {name=l13 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1680 170 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 230 0 1 {name=l15 sig_type=std_logic lab=clk_i}
C {lab_pin.sym} 1680 200 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {drives tail and four precharge gates, about 30 fF} 1520 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 200 0 0 {name=MT W=4 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 200 0 0 {name=l17 sig_type=std_logic lab=clk_i}
C {lab_pin.sym} 2100 170 0 1 {name=l18 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2100 230 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {tail, strong so the pair sees most of VDD} 1940 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 200 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2480 200 0 0 {name=l21 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2520 170 0 1 {name=l22 sig_type=std_logic lab=di_p}
C {lab_pin.sym} 2520 230 0 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2520 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {lvt pair, gm at 0.8 V common mode at ss_cold, small for kickback} 2360 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 460 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 460 0 0 {name=l25 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 430 0 1 {name=l26 sig_type=std_logic lab=di_n}
C {lab_pin.sym} 420 490 0 1 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 460 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {matches M1} 260 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 460 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 460 0 0 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 840 430 0 1 {name=l30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 840 490 0 1 {name=l31 sig_type=std_logic lab=di_p}
C {lab_pin.sym} 840 460 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {regeneration NMOS} 680 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 460 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 460 0 0 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1260 430 0 1 {name=l34 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1260 490 0 1 {name=l35 sig_type=std_logic lab=di_n}
C {lab_pin.sym} 1260 460 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {matches M3} 1100 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 460 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 460 0 0 {name=l37 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1680 430 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 490 0 1 {name=l39 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1680 460 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {regeneration PMOS} 1520 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 460 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 460 0 0 {name=l41 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2100 430 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 490 0 1 {name=l43 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2100 460 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {matches M5} 1940 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 460 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 460 0 0 {name=l45 sig_type=std_logic lab=clk_i}
C {lab_pin.sym} 2520 430 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 490 0 1 {name=l47 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2520 460 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {precharge, resets in under 2 ns} 2360 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 720 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 720 0 0 {name=l49 sig_type=std_logic lab=clk_i}
C {lab_pin.sym} 420 690 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 750 0 1 {name=l51 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 720 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {precharge} 260 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 720 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 720 0 0 {name=l53 sig_type=std_logic lab=clk_i}
C {lab_pin.sym} 840 690 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 750 0 1 {name=l55 sig_type=std_logic lab=di_p}
C {lab_pin.sym} 840 720 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {precharge of the pair drain, removes memory} 680 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 720 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l57 sig_type=std_logic lab=clk_i}
C {lab_pin.sym} 1260 690 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 750 0 1 {name=l59 sig_type=std_logic lab=di_n}
C {lab_pin.sym} 1260 720 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {precharge} 1100 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 720 0 0 {name=MNBN1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 720 0 0 {name=l61 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1680 690 0 1 {name=l62 sig_type=std_logic lab=outn_b}
C {lab_pin.sym} 1680 750 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 720 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {isolates outn from the latch state, avoids offset} 1520 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 720 0 0 {name=MPBN1 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 720 0 0 {name=l65 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2100 690 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 750 0 1 {name=l67 sig_type=std_logic lab=outn_b}
C {lab_pin.sym} 2100 720 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {isolates outn from the latch state, avoids offset} 1940 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 720 0 0 {name=MNBN2 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 720 0 0 {name=l69 sig_type=std_logic lab=outn_b}
C {lab_pin.sym} 2520 690 0 1 {name=l70 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 2520 750 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 720 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {drives the latch} 2360 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 980 0 0 {name=MPBN2 W=1.68 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 980 0 0 {name=l73 sig_type=std_logic lab=outn_b}
C {lab_pin.sym} 420 950 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1010 0 1 {name=l75 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 420 980 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {drives the latch} 260 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 980 0 0 {name=MNBP1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 980 0 0 {name=l77 sig_type=std_logic lab=outp}
C {lab_pin.sym} 840 950 0 1 {name=l78 sig_type=std_logic lab=outp_b}
C {lab_pin.sym} 840 1010 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 980 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {isolates outp from the latch state} 680 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 980 0 0 {name=MPBP1 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 980 0 0 {name=l81 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1260 950 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 1010 0 1 {name=l83 sig_type=std_logic lab=outp_b}
C {lab_pin.sym} 1260 980 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {isolates outp from the latch state} 1100 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 980 0 0 {name=MNBP2 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 980 0 0 {name=l85 sig_type=std_logic lab=outp_b}
C {lab_pin.sym} 1680 950 0 1 {name=l86 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1680 1010 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 980 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {drives the latch} 1520 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 980 0 0 {name=MPBP2 W=1.68 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 980 0 0 {name=l89 sig_type=std_logic lab=outp_b}
C {lab_pin.sym} 2100 950 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 1010 0 1 {name=l91 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 2100 980 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {drives the latch} 1940 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 980 0 0 {name=MNSQA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 980 0 0 {name=l93 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 2520 950 0 1 {name=l94 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2520 1010 0 1 {name=l95 sig_type=std_logic lab=sq_mid}
C {lab_pin.sym} 2520 980 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {NAND SR latch, drives 10 fF} 2360 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1240 0 0 {name=MNSQB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1240 0 0 {name=l97 sig_type=std_logic lab=QB}
C {lab_pin.sym} 420 1210 0 1 {name=l98 sig_type=std_logic lab=sq_mid}
C {lab_pin.sym} 420 1270 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1240 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {NAND SR latch, drives 10 fF} 260 1285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1240 0 0 {name=MPSQA W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1240 0 0 {name=l101 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 840 1210 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 1270 0 1 {name=l103 sig_type=std_logic lab=Q}
C {lab_pin.sym} 840 1240 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {NAND SR latch, drives 10 fF} 680 1285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1240 0 0 {name=MPSQB W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1240 0 0 {name=l105 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1260 1210 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 1270 0 1 {name=l107 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1260 1240 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {NAND SR latch, drives 10 fF} 1100 1285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1240 0 0 {name=MNSBA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 1240 0 0 {name=l109 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1680 1210 0 1 {name=l110 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1680 1270 0 1 {name=l111 sig_type=std_logic lab=sb_mid}
C {lab_pin.sym} 1680 1240 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {NAND SR latch, mirror of Q side} 1520 1285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1240 0 0 {name=MNSBB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 1240 0 0 {name=l113 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2100 1210 0 1 {name=l114 sig_type=std_logic lab=sb_mid}
C {lab_pin.sym} 2100 1270 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 1240 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {NAND SR latch, mirror of Q side} 1940 1285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1240 0 0 {name=MPSBA W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 1240 0 0 {name=l117 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 2520 1210 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 1270 0 1 {name=l119 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2520 1240 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {NAND SR latch, mirror of Q side} 2360 1285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MPSBB W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=l121 sig_type=std_logic lab=Q}
C {lab_pin.sym} 420 1470 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1530 0 1 {name=l123 sig_type=std_logic lab=QB}
C {lab_pin.sym} 420 1500 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {NAND SR latch, mirror of Q side} 260 1545 0 0 0.2 0.2 {}
