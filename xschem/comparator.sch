v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator} -1100 -520 0 0 0.5 0.5 {}
T {All bodies are tied to VDD (PMOS) or VSS (NMOS).} -1100 -470 0 0 0.2 0.2 {}
N -1100 -420 -980 -420 {}
N -980 -420 -820 -420 {}
N -820 -420 -480 -420 {}
N -480 -420 -300 -420 {}
N -300 -420 -100 -420 {}
N -100 -420 100 -420 {}
N 100 -420 300 -420 {}
N 300 -420 480 -420 {}
N 480 -420 720 -420 {}
N 720 -420 880 -420 {}
N 880 -420 1060 -420 {}
N 1060 -420 1220 -420 {}
N 1220 -420 1440 -420 {}
N 1440 -420 1600 -420 {}
N 1600 -420 1780 -420 {}
N 1780 -420 1940 -420 {}
N -980 -420 -980 -350 {}
N -820 -420 -820 -350 {}
N -480 -420 -480 -350 {}
N -300 -420 -300 -350 {}
N -100 -420 -100 -350 {}
N 100 -420 100 -350 {}
N 300 -420 300 -350 {}
N 480 -420 480 -350 {}
N 720 -420 720 -350 {}
N 880 -420 880 -350 {}
N 1060 -420 1060 -350 {}
N 1220 -420 1220 -350 {}
N 1440 -420 1440 -350 {}
N 1600 -420 1600 -350 {}
N 1780 -420 1780 -350 {}
N 1940 -420 1940 -350 {}
N -1100 340 -980 340 {}
N -980 340 -820 340 {}
N -820 340 0 340 {}
N 0 340 720 340 {}
N 720 340 880 340 {}
N 880 340 1060 340 {}
N 1060 340 1440 340 {}
N 1440 340 1600 340 {}
N 1600 340 1780 340 {}
N -980 -130 -980 340 {}
N -820 -130 -820 340 {}
N 0 250 0 340 {}
N 720 -130 720 340 {}
N 880 -130 880 340 {}
N 1060 90 1060 340 {}
N 1440 -130 1440 340 {}
N 1600 -130 1600 340 {}
N 1780 90 1780 340 {}
N -1100 -240 -1020 -240 {}
N -1020 -320 -1020 -240 {}
N -1020 -240 -1020 -160 {}
N -980 -290 -980 -240 {}
N -980 -240 -980 -190 {}
N -980 -240 -860 -240 {}
N -860 -320 -860 -240 {}
N -860 -240 -860 -160 {}
N -820 -290 -820 -240 {}
N -820 -240 -820 -190 {}
N -820 -240 -720 -240 {}
N -720 -240 -720 -380 {}
N -720 -240 -720 220 {}
N -720 220 -40 220 {}
N -720 -380 -520 -380 {}
N -520 -380 -260 -380 {}
N -260 -380 260 -380 {}
N 260 -380 520 -380 {}
N -520 -380 -520 -320 {}
N -260 -380 -260 -320 {}
N 260 -380 260 -320 {}
N 520 -380 520 -320 {}
N -480 -290 -480 -20 {}
N -480 -20 -100 -20 {}
N -300 -290 -300 -270 {}
N -300 -270 -100 -270 {}
N -100 -290 -100 -270 {}
N -100 -270 -100 -250 {}
N -100 -250 -100 -150 {}
N -100 -250 60 -250 {}
N -60 -320 -60 -210 {}
N -60 -210 -60 -120 {}
N -100 -90 -100 -20 {}
N -100 -20 -100 30 {}
N 300 -290 300 -270 {}
N 300 -270 100 -270 {}
N 100 -290 100 -270 {}
N 100 -270 100 -210 {}
N 100 -210 100 -150 {}
N 100 -210 -60 -210 {}
N 60 -320 60 -250 {}
N 60 -250 60 -120 {}
N 100 -90 100 -20 {}
N 100 -20 100 30 {}
N 480 -290 480 -20 {}
N 480 -20 100 -20 {}
N -220 60 -140 60 {}
N 140 60 220 60 {}
N -100 90 -100 140 {}
N 100 90 100 140 {}
N -100 140 0 140 {}
N 0 140 100 140 {}
N 0 140 0 190 {}
N 640 -240 680 -240 {}
N 680 -320 680 -240 {}
N 680 -240 680 -160 {}
N 720 -290 720 -240 {}
N 720 -240 720 -190 {}
N 720 -240 840 -240 {}
N 840 -320 840 -240 {}
N 840 -240 840 -160 {}
N 880 -290 880 -240 {}
N 880 -240 880 -190 {}
N 880 -240 1020 -240 {}
N 1020 -320 1020 -240 {}
N 1020 -240 1020 -120 {}
N 1060 -290 1060 -200 {}
N 1060 -200 1060 -150 {}
N 1220 -290 1220 -200 {}
N 1060 -200 1220 -200 {}
N 1220 -200 1300 -200 {}
N 1060 -90 1060 30 {}
N 1360 -240 1400 -240 {}
N 1400 -320 1400 -240 {}
N 1400 -240 1400 -160 {}
N 1440 -290 1440 -240 {}
N 1440 -240 1440 -190 {}
N 1440 -240 1560 -240 {}
N 1560 -320 1560 -240 {}
N 1560 -240 1560 -160 {}
N 1600 -290 1600 -240 {}
N 1600 -240 1600 -190 {}
N 1600 -240 1740 -240 {}
N 1740 -320 1740 -240 {}
N 1740 -240 1740 -120 {}
N 1780 -290 1780 -200 {}
N 1780 -200 1780 -150 {}
N 1940 -290 1940 -200 {}
N 1780 -200 1940 -200 {}
N 1940 -200 2020 -200 {}
N 1780 -90 1780 30 {}
C {iopin.sym} -1100 -420 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1100 340 0 1 {name=p2 lab=VSS}
C {ipin.sym} -220 60 0 0 {name=p3 lab=INP}
C {ipin.sym} 220 60 0 1 {name=p4 lab=INN}
C {ipin.sym} -1100 -240 0 0 {name=p5 lab=CLK}
C {opin.sym} 1300 -200 0 0 {name=p6 lab=Q}
C {opin.sym} 2020 -200 0 0 {name=p7 lab=QB}
C {lab_wire.sym} -920 -240 0 0 {name=l1 lab=clk_b}
C {lab_wire.sym} -400 -380 0 0 {name=l2 lab=clk_i}
C {lab_wire.sym} -200 -270 0 0 {name=l3 lab=outn}
C {lab_wire.sym} 240 -270 0 0 {name=l4 lab=outp}
C {lab_wire.sym} -300 -20 0 0 {name=l5 lab=di_p}
C {lab_wire.sym} 340 -20 0 0 {name=l6 lab=di_n}
C {lab_wire.sym} -40 140 0 0 {name=l7 lab=tail}
C {lab_wire.sym} 780 -240 0 0 {name=l8 lab=outn_b}
C {lab_wire.sym} 960 -240 0 0 {name=l9 lab=set_b}
C {lab_wire.sym} 1060 -20 0 1 {name=l10 lab=sq_mid}
C {lab_wire.sym} 1500 -240 0 0 {name=l11 lab=outp_b}
C {lab_wire.sym} 1680 -240 0 0 {name=l12 lab=reset_b}
C {lab_wire.sym} 1780 -20 0 1 {name=l13 lab=sb_mid}
C {lab_pin.sym} 640 -240 0 0 {name=l14 lab=outn}
C {lab_pin.sym} 1360 -240 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 1180 -320 0 0 {name=l16 lab=QB}
C {lab_pin.sym} 1020 60 0 0 {name=l17 lab=QB}
C {lab_pin.sym} 1900 -320 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 1740 60 0 0 {name=l19 lab=Q}
C {sky130_fd_pr/pfet3_01v8.sym} -1000 -320 0 0 {name=MPCK1 W=1 L=0.15 nf=1 mult=1 body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1000 -160 0 0 {name=MNCK1 W=0.5 L=0.15 nf=1 mult=1 body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {first clock stage,
light load on the
50 ohm line} -970 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} -840 -320 0 0 {name=MPCK2 W=4 L=0.15 nf=1 mult=1 body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -840 -160 0 0 {name=MNCK2 W=2 L=0.15 nf=1 mult=1 body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives the tail and
four precharge gates,
about 30 fF} -810 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} -500 -320 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1 body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharges the pair
drain, removes memory} -460 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} -280 -320 0 1 {name=M7 W=1 L=0.15 nf=1 mult=1 body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge, resets
in under 2 ns} -400 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} -80 -320 0 1 {name=M5 W=2 L=0.15 nf=1 mult=1 body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {regeneration PMOS} -250 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -80 -120 0 1 {name=M3 W=2 L=0.15 nf=1 mult=1 body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {regeneration NMOS} -260 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -120 60 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt pair, gm at 0.8 V
common mode at ss_cold,
small for kickback} -320 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -20 220 0 0 {name=MT W=4 L=0.15 nf=2 mult=1 body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {strong tail, so the pair
sees most of VDD} 100 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 80 -320 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches M5} 130 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 80 -120 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches M3} 130 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 120 60 0 1 {name=M2 W=2 L=0.15 nf=1 mult=1 body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matches M1} 140 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 280 -320 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches M7} 320 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 500 -320 0 1 {name=M10 W=0.5 L=0.15 nf=1 mult=1 body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches M9} 500 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 700 -320 0 0 {name=MPBN1 W=0.84 L=0.15 nf=1 mult=1 body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 700 -160 0 0 {name=MNBN1 W=0.42 L=0.15 nf=1 mult=1 body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {keeps the latch state
off outn, avoids offset} 730 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 860 -320 0 0 {name=MPBN2 W=1.68 L=0.15 nf=1 mult=1 body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 860 -160 0 0 {name=MNBN2 W=0.84 L=0.15 nf=1 mult=1 body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives the latch} 890 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1040 -320 0 0 {name=MPSQA W=2 L=0.15 nf=1 mult=1 body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 -320 0 0 {name=MPSQB W=2 L=0.15 nf=1 mult=1 body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 -120 0 0 {name=MNSQA W=1 L=0.15 nf=1 mult=1 body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 60 0 0 {name=MNSQB W=1 L=0.15 nf=1 mult=1 body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NAND SR latch,
drives 10 fF} 1120 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1420 -320 0 0 {name=MPBP1 W=0.84 L=0.15 nf=1 mult=1 body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1420 -160 0 0 {name=MNBP1 W=0.42 L=0.15 nf=1 mult=1 body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches the
outn buffer} 1450 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1580 -320 0 0 {name=MPBP2 W=1.68 L=0.15 nf=1 mult=1 body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1580 -160 0 0 {name=MNBP2 W=0.84 L=0.15 nf=1 mult=1 body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives the latch} 1610 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1760 -320 0 0 {name=MPSBA W=2 L=0.15 nf=1 mult=1 body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1920 -320 0 0 {name=MPSBB W=2 L=0.15 nf=1 mult=1 body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1760 -120 0 0 {name=MNSBA W=1 L=0.15 nf=1 mult=1 body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1760 60 0 0 {name=MNSBB W=1 L=0.15 nf=1 mult=1 body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror of the Q side} 1840 100 0 0 0.2 0.2 {}
