v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Retimed NRZ DAC} 40 -20 0 0 0.5 0.5 {}
C {iopin.sym} 40 60 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 90 0 0 {name=p2 lab=VSS}
C {iopin.sym} 40 120 0 0 {name=p3 lab=VREF}
C {ipin.sym} 40 150 0 0 {name=p4 lab=CLK}
C {ipin.sym} 40 180 0 0 {name=p5 lab=D}
C {opin.sym} 40 210 0 0 {name=p6 lab=BIT}
C {opin.sym} 40 240 0 0 {name=p7 lab=DAC1P}
C {opin.sym} 40 270 0 0 {name=p8 lab=DAC1N}
C {opin.sym} 40 300 0 0 {name=p9 lab=DAC2P}
C {opin.sym} 40 330 0 0 {name=p10 lab=DAC2N}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNCK1 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 170 0 1 {name=l2 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 420 230 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {clock input stage} 260 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 200 0 0 {name=MPCK1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 200 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 840 170 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 230 0 1 {name=l7 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 840 200 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {clock input stage} 680 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=MNCK2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 200 0 0 {name=l9 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1260 170 0 1 {name=l10 sig_type=std_logic lab=clk_i}
C {lab_pin.sym} 1260 230 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {drives the RC, under 1 kohm against R} 1100 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 200 0 0 {name=MPCK2 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 200 0 0 {name=l13 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1680 170 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 230 0 1 {name=l15 sig_type=std_logic lab=clk_i}
C {lab_pin.sym} 1680 200 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {drives the RC, under 1 kohm against R} 1520 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 200 0 0 {name=RD W=1 L=72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 170 0 1 {name=l17 sig_type=std_logic lab=clk_i}
C {lab_pin.sym} 2080 230 0 1 {name=l18 sig_type=std_logic lab=rc}
C {lab_pin.sym} 2060 200 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {delay R, about 24 kohm, res_high_po so RC tracks the loop} 1940 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 200 0 0 {name=CD W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2500 170 0 1 {name=l20 sig_type=std_logic lab=rc}
C {lab_pin.sym} 2500 230 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {delay C, 0.46 pF MIM, RC 10.9 ns at tt} 2360 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 460 0 0 {name=MNDL1 W=0.42 L=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 460 0 0 {name=l22 sig_type=std_logic lab=rc}
C {lab_pin.sym} 420 430 0 1 {name=l23 sig_type=std_logic lab=dly_b}
C {lab_pin.sym} 420 490 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 460 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {long NMOS limits crowbar on the slow RC edge, threshold stays near VDD/2} 260 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 460 0 0 {name=MPDL1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 460 0 0 {name=l26 sig_type=std_logic lab=rc}
C {lab_pin.sym} 840 430 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 490 0 1 {name=l28 sig_type=std_logic lab=dly_b}
C {lab_pin.sym} 840 460 0 1 {name=l29 sig_type=std_logic lab=VDD}
T {long NMOS limits crowbar on the slow RC edge, threshold stays near VDD/2} 680 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 460 0 0 {name=MNDL2 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 460 0 0 {name=l30 sig_type=std_logic lab=dly_b}
C {lab_pin.sym} 1260 430 0 1 {name=l31 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1260 490 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 460 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {squares the delayed edge} 1100 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 460 0 0 {name=MPDL2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 460 0 0 {name=l34 sig_type=std_logic lab=dly_b}
C {lab_pin.sym} 1680 430 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 490 0 1 {name=l36 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1680 460 0 1 {name=l37 sig_type=std_logic lab=VDD}
T {squares the delayed edge} 1520 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 460 0 0 {name=MNDL3 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 460 0 0 {name=l38 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2100 430 0 1 {name=l39 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2100 490 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 460 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {complementary flip-flop clock} 1940 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 460 0 0 {name=MPDL3 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 460 0 0 {name=l42 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2520 430 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 490 0 1 {name=l44 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2520 460 0 1 {name=l45 sig_type=std_logic lab=VDD}
T {complementary flip-flop clock} 2360 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=MNTM W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 720 0 0 {name=l46 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 420 690 0 1 {name=l47 sig_type=std_logic lab=m1}
C {lab_pin.sym} 420 750 0 1 {name=l48 sig_type=std_logic lab=D}
C {lab_pin.sym} 420 720 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {master input gate, open while ck is low} 260 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 720 0 0 {name=MPTM W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 720 0 0 {name=l50 sig_type=std_logic lab=ck}
C {lab_pin.sym} 840 690 0 1 {name=l51 sig_type=std_logic lab=D}
C {lab_pin.sym} 840 750 0 1 {name=l52 sig_type=std_logic lab=m1}
C {lab_pin.sym} 840 720 0 1 {name=l53 sig_type=std_logic lab=VDD}
T {master input gate, open while ck is low} 680 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 720 0 0 {name=MNMA W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l54 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1260 690 0 1 {name=l55 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1260 750 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 720 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {master forward inverter} 1100 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 720 0 0 {name=MPMA W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 720 0 0 {name=l58 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1680 690 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 750 0 1 {name=l60 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1680 720 0 1 {name=l61 sig_type=std_logic lab=VDD}
T {master forward inverter} 1520 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 720 0 0 {name=MNMB W=0.42 L=0.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 720 0 0 {name=l62 sig_type=std_logic lab=m2}
C {lab_pin.sym} 2100 690 0 1 {name=l63 sig_type=std_logic lab=m3}
C {lab_pin.sym} 2100 750 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 720 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {master feedback, clocked so it never fights} 1940 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 720 0 0 {name=MPMB W=0.42 L=0.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 720 0 0 {name=l66 sig_type=std_logic lab=m2}
C {lab_pin.sym} 2520 690 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 750 0 1 {name=l68 sig_type=std_logic lab=m3}
C {lab_pin.sym} 2520 720 0 1 {name=l69 sig_type=std_logic lab=VDD}
T {master feedback, clocked so it never fights} 2360 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 980 0 0 {name=MNTMF W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 980 0 0 {name=l70 sig_type=std_logic lab=ck}
C {lab_pin.sym} 420 950 0 1 {name=l71 sig_type=std_logic lab=m1}
C {lab_pin.sym} 420 1010 0 1 {name=l72 sig_type=std_logic lab=m3}
C {lab_pin.sym} 420 980 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {master feedback gate} 260 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 980 0 0 {name=MPTMF W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 980 0 0 {name=l74 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 840 950 0 1 {name=l75 sig_type=std_logic lab=m3}
C {lab_pin.sym} 840 1010 0 1 {name=l76 sig_type=std_logic lab=m1}
C {lab_pin.sym} 840 980 0 1 {name=l77 sig_type=std_logic lab=VDD}
T {master feedback gate} 680 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 980 0 0 {name=MNTS W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 980 0 0 {name=l78 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1260 950 0 1 {name=l79 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1260 1010 0 1 {name=l80 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1260 980 0 1 {name=l81 sig_type=std_logic lab=VSS}
T {slave input gate, open while ck is high} 1100 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 980 0 0 {name=MPTS W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 980 0 0 {name=l82 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1680 950 0 1 {name=l83 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1680 1010 0 1 {name=l84 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1680 980 0 1 {name=l85 sig_type=std_logic lab=VDD}
T {slave input gate, open while ck is high} 1520 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 980 0 0 {name=MNSA W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 980 0 0 {name=l86 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2100 950 0 1 {name=l87 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2100 1010 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 980 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {slave forward inverter} 1940 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 980 0 0 {name=MPSA W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 980 0 0 {name=l90 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2520 950 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 1010 0 1 {name=l92 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2520 980 0 1 {name=l93 sig_type=std_logic lab=VDD}
T {slave forward inverter} 2360 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1240 0 0 {name=MNSB W=0.42 L=0.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1240 0 0 {name=l94 sig_type=std_logic lab=s2}
C {lab_pin.sym} 420 1210 0 1 {name=l95 sig_type=std_logic lab=s3}
C {lab_pin.sym} 420 1270 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1240 0 1 {name=l97 sig_type=std_logic lab=VSS}
T {slave feedback, clocked} 260 1285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1240 0 0 {name=MPSB W=0.42 L=0.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1240 0 0 {name=l98 sig_type=std_logic lab=s2}
C {lab_pin.sym} 840 1210 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 1270 0 1 {name=l100 sig_type=std_logic lab=s3}
C {lab_pin.sym} 840 1240 0 1 {name=l101 sig_type=std_logic lab=VDD}
T {slave feedback, clocked} 680 1285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1240 0 0 {name=MNTSF W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1240 0 0 {name=l102 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1260 1210 0 1 {name=l103 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1260 1270 0 1 {name=l104 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1260 1240 0 1 {name=l105 sig_type=std_logic lab=VSS}
T {slave feedback gate} 1100 1285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1240 0 0 {name=MPTSF W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 1240 0 0 {name=l106 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1680 1210 0 1 {name=l107 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1680 1270 0 1 {name=l108 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1680 1240 0 1 {name=l109 sig_type=std_logic lab=VDD}
T {slave feedback gate} 1520 1285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1240 0 0 {name=MNBA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 1240 0 0 {name=l110 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2100 1210 0 1 {name=l111 sig_type=std_logic lab=bit_b}
C {lab_pin.sym} 2100 1270 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 1240 0 1 {name=l113 sig_type=std_logic lab=VSS}
T {splits BIT from the switch drivers} 1940 1285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1240 0 0 {name=MPBA W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 1240 0 0 {name=l114 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2520 1210 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 1270 0 1 {name=l116 sig_type=std_logic lab=bit_b}
C {lab_pin.sym} 2520 1240 0 1 {name=l117 sig_type=std_logic lab=VDD}
T {splits BIT from the switch drivers} 2360 1285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MNBO W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=l118 sig_type=std_logic lab=bit_b}
C {lab_pin.sym} 420 1470 0 1 {name=l119 sig_type=std_logic lab=BIT}
C {lab_pin.sym} 420 1530 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1500 0 1 {name=l121 sig_type=std_logic lab=VSS}
T {BIT output, 30 fF load} 260 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1500 0 0 {name=MPBO W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1500 0 0 {name=l122 sig_type=std_logic lab=bit_b}
C {lab_pin.sym} 840 1470 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 1530 0 1 {name=l124 sig_type=std_logic lab=BIT}
C {lab_pin.sym} 840 1500 0 1 {name=l125 sig_type=std_logic lab=VDD}
T {BIT output, 30 fF load} 680 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1500 0 0 {name=MNDA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1500 0 0 {name=l126 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1260 1470 0 1 {name=l127 sig_type=std_logic lab=sel_pre_b}
C {lab_pin.sym} 1260 1530 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 1500 0 1 {name=l129 sig_type=std_logic lab=VSS}
T {driver predriver} 1100 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1500 0 0 {name=MPDA W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 1500 0 0 {name=l130 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1680 1470 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 1530 0 1 {name=l132 sig_type=std_logic lab=sel_pre_b}
C {lab_pin.sym} 1680 1500 0 1 {name=l133 sig_type=std_logic lab=VDD}
T {driver predriver} 1520 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1500 0 0 {name=MNDB W=4 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 1500 0 0 {name=l134 sig_type=std_logic lab=sel_pre_b}
C {lab_pin.sym} 2100 1470 0 1 {name=l135 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2100 1530 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 1500 0 1 {name=l137 sig_type=std_logic lab=VSS}
T {switch gate driver, slow rise and fast fall cut VREF shoot-through} 1940 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1500 0 0 {name=MPDB W=2 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 1500 0 0 {name=l138 sig_type=std_logic lab=sel_pre_b}
C {lab_pin.sym} 2520 1470 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 1530 0 1 {name=l140 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2520 1500 0 1 {name=l141 sig_type=std_logic lab=VDD}
T {switch gate driver, slow rise and fast fall cut VREF shoot-through} 2360 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1760 0 0 {name=MNDC W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1760 0 0 {name=l142 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 1730 0 1 {name=l143 sig_type=std_logic lab=selb_pre_b}
C {lab_pin.sym} 420 1790 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1760 0 1 {name=l145 sig_type=std_logic lab=VSS}
T {driver predriver} 260 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1760 0 0 {name=MPDC W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1760 0 0 {name=l146 sig_type=std_logic lab=s1}
C {lab_pin.sym} 840 1730 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 1790 0 1 {name=l148 sig_type=std_logic lab=selb_pre_b}
C {lab_pin.sym} 840 1760 0 1 {name=l149 sig_type=std_logic lab=VDD}
T {driver predriver} 680 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1760 0 0 {name=MNDD W=4 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1760 0 0 {name=l150 sig_type=std_logic lab=selb_pre_b}
C {lab_pin.sym} 1260 1730 0 1 {name=l151 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1260 1790 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 1760 0 1 {name=l153 sig_type=std_logic lab=VSS}
T {switch gate driver, slow rise and fast fall cut VREF shoot-through} 1100 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1760 0 0 {name=MPDD W=2 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 1760 0 0 {name=l154 sig_type=std_logic lab=selb_pre_b}
C {lab_pin.sym} 1680 1730 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 1790 0 1 {name=l156 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1680 1760 0 1 {name=l157 sig_type=std_logic lab=VDD}
T {switch gate driver, slow rise and fast fall cut VREF shoot-through} 1520 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 1760 0 0 {name=MR1P W=160 L=0.15 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2060 1760 0 0 {name=l158 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2100 1730 0 1 {name=l159 sig_type=std_logic lab=DAC1P}
C {lab_pin.sym} 2100 1790 0 1 {name=l160 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2100 1760 0 1 {name=l161 sig_type=std_logic lab=VSS}
T {VREF switch, lvt because Vgs is VDD-0.8 V, under 100 ohm at ss_cold} 1940 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1760 0 0 {name=MS1P W=24 L=0.15 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 1760 0 0 {name=l162 sig_type=std_logic lab=selb}
C {lab_pin.sym} 2520 1730 0 1 {name=l163 sig_type=std_logic lab=DAC1P}
C {lab_pin.sym} 2520 1790 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 1760 0 1 {name=l165 sig_type=std_logic lab=VSS}
T {VSS switch, keeps the VREF/VSS difference under 31 ohm over corners} 2360 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2020 0 0 {name=MR1N W=160 L=0.15 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 2020 0 0 {name=l166 sig_type=std_logic lab=selb}
C {lab_pin.sym} 420 1990 0 1 {name=l167 sig_type=std_logic lab=DAC1N}
C {lab_pin.sym} 420 2050 0 1 {name=l168 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 420 2020 0 1 {name=l169 sig_type=std_logic lab=VSS}
T {as MR1P} 260 2065 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2020 0 0 {name=MS1N W=24 L=0.15 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 2020 0 0 {name=l170 sig_type=std_logic lab=sel}
C {lab_pin.sym} 840 1990 0 1 {name=l171 sig_type=std_logic lab=DAC1N}
C {lab_pin.sym} 840 2050 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 2020 0 1 {name=l173 sig_type=std_logic lab=VSS}
T {as MS1P} 680 2065 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 2020 0 0 {name=MR2P W=24 L=0.15 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2020 0 0 {name=l174 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1260 1990 0 1 {name=l175 sig_type=std_logic lab=DAC2P}
C {lab_pin.sym} 1260 2050 0 1 {name=l176 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1260 2020 0 1 {name=l177 sig_type=std_logic lab=VSS}
T {VREF switch, under 750 ohm at ss_cold} 1100 2065 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 2020 0 0 {name=MS2P W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 2020 0 0 {name=l178 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1680 1990 0 1 {name=l179 sig_type=std_logic lab=DAC2P}
C {lab_pin.sym} 1680 2050 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 2020 0 1 {name=l181 sig_type=std_logic lab=VSS}
T {VSS switch, same ratio to MR2P as MS1P to MR1P} 1520 2065 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 2020 0 0 {name=MR2N W=24 L=0.15 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2060 2020 0 0 {name=l182 sig_type=std_logic lab=selb}
C {lab_pin.sym} 2100 1990 0 1 {name=l183 sig_type=std_logic lab=DAC2N}
C {lab_pin.sym} 2100 2050 0 1 {name=l184 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2100 2020 0 1 {name=l185 sig_type=std_logic lab=VSS}
T {as MR2P} 1940 2065 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2020 0 0 {name=MS2N W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 2020 0 0 {name=l186 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2520 1990 0 1 {name=l187 sig_type=std_logic lab=DAC2N}
C {lab_pin.sym} 2520 2050 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 2020 0 1 {name=l189 sig_type=std_logic lab=VSS}
T {as MS2P} 2360 2065 0 0 0.2 0.2 {}
