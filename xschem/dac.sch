v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Retimed NRZ DAC} 40 -700 0 0 0.6 0.6 {}
T {A sense-amplifier flip-flop takes the comparator's decision on the clock delayed by about 0.1 T. The delay is an RC of the loop's own resistor and capacitor types,
so it follows the loop's RC spread. Both switch pairs of a side are driven from the latch's two outputs through chains of equal length, so a rising and a falling bit
leave the same gap in which a side floats. The first node of the latch to move always turns switches off, so the switches break before they make.} 40 -620 0 0 0.3 0.3 {}
C {iopin.sym} 40 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 400 0 0 {name=p2 lab=VSS}
N 40 -400 6220 -400 {lab=VDD}
N 40 400 7800 400 {lab=VSS}
C {ipin.sym} 40 0 0 0 {name=p3 lab=CLK}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -120 0 0 {name=MPCK1
W=1
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 200 120 0 0 {name=MNCK1
W=0.5
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 220 -150 220 -400 {}
N 220 150 220 400 {}
N 220 -90 220 0 {}
N 220 0 220 90 {}
N 180 -120 180 0 {}
N 180 0 180 120 {}
T {small load
on CLK} 130 190 0 0 0.2 0.2 {}
N 40 0 180 0 {lab=CLK}
C {sky130_fd_pr/pfet3_01v8.sym} 440 -120 0 0 {name=MPCK2
W=2
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 440 120 0 0 {name=MNCK2
W=1
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 460 -150 460 -400 {}
N 460 150 460 400 {}
N 460 -90 460 0 {}
N 460 0 460 90 {}
N 420 -120 420 0 {}
N 420 0 420 120 {}
T {drives the RC,
under 1 kohm
against RD} 370 190 0 0 0.2 0.2 {}
N 220 0 420 0 {lab=clk_b}
C {sky130_fd_pr/res_high_po_1p41.sym} 640 90 0 0 {name=RD
L=102
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 460 0 640 0 {lab=clk_i}
N 640 0 640 60 {lab=clk_i}
N 620 90 600 90 {}
N 600 90 600 400 {}
T {about 24 kohm,
res_high_po so
the RC tracks
the loop. 1.41 um
wide, which the
layout generator
can draw} 660 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 250 0 0 {name=CD
W=15
L=15
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 640 120 640 200 {lab=rc}
N 640 200 760 200 {lab=rc}
N 760 200 760 220 {lab=rc}
C {lab_pin.sym} 760 200 0 1 {name=l4 sig_type=std_logic lab=rc}
N 760 280 760 400 {}
T {0.46 pF MIM,
RC 10.9 ns at tt} 800 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 940 -120 0 0 {name=MPDL1
W=1
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 940 120 0 0 {name=MNDL1
W=0.42
L=0.6
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 960 -150 960 -400 {}
N 960 150 960 400 {}
N 960 -90 960 0 {}
N 960 0 960 90 {}
N 920 -120 920 0 {}
N 920 0 920 120 {}
T {long NMOS limits
crowbar on the slow
edge, trips near
VDD/2} 870 190 0 0 0.2 0.2 {}
N 760 200 880 200 {}
N 880 200 880 0 {}
N 880 0 920 0 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1180 -120 0 0 {name=MPDL2
W=1
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 120 0 0 {name=MNDL2
W=0.5
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1200 -150 1200 -400 {}
N 1200 150 1200 400 {}
N 1200 -90 1200 0 {}
N 1200 0 1200 90 {}
N 1160 -120 1160 0 {}
N 1160 0 1160 120 {}
T {squares the
delayed edge} 1110 190 0 0 0.2 0.2 {}
N 960 0 1160 0 {lab=dly_b}
C {lab_pin.sym} 960 0 0 1 {name=l5 sig_type=std_logic lab=dly_b}
N 1200 0 1280 0 {lab=ck}
C {lab_pin.sym} 1280 0 0 1 {name=l6 sig_type=std_logic lab=ck}
C {ipin.sym} 1360 0 0 0 {name=p7 lab=D}
C {sky130_fd_pr/pfet3_01v8.sym} 1520 -120 0 0 {name=MPDI
W=0.84
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 1520 120 0 0 {name=MNDI
W=0.42
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1540 -150 1540 -400 {}
N 1540 150 1540 400 {}
N 1540 -90 1540 0 {}
N 1540 0 1540 90 {}
N 1500 -120 1500 0 {}
N 1500 0 1500 120 {}
T {complement
of D} 1450 190 0 0 0.2 0.2 {}
N 1360 0 1500 0 {lab=D}
C {sky130_fd_pr/pfet3_01v8.sym} 1760 -120 0 0 {name=MPDT
W=0.84
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 1760 120 0 0 {name=MNDT
W=0.42
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1780 -150 1780 -400 {}
N 1780 150 1780 400 {}
N 1780 -90 1780 0 {}
N 1780 0 1780 90 {}
N 1740 -120 1740 0 {}
N 1740 0 1740 120 {}
T {true copy, so
both inputs see
equal drive} 1690 190 0 0 0.2 0.2 {}
N 1540 0 1740 0 {lab=d_b}
C {lab_pin.sym} 1540 0 0 1 {name=l8 sig_type=std_logic lab=d_b}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 -120 0 0 {name=MPDX
W=0.84
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 120 0 0 {name=MNDX
W=0.42
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2020 -150 2020 -400 {}
N 2020 150 2020 400 {}
N 2020 -90 2020 0 {}
N 2020 0 2020 90 {}
N 1980 -120 1980 0 {}
N 1980 0 1980 120 {}
T {spare load,
matches MNDT
on d_b} 1930 190 0 0 0.2 0.2 {}
N 1780 0 1980 0 {lab=d_t}
C {lab_pin.sym} 1780 0 0 1 {name=l9 sig_type=std_logic lab=d_t}
N 2020 0 2080 0 {lab=d_x}
C {sky130_fd_pr/pfet3_01v8.sym} 2480 -300 0 0 {name=MLP1
W=1
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8.sym} 2680 -300 0 1 {name=MLP2
W=1
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 2480 -180 0 0 {name=MLN1
W=1
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 2680 -180 0 1 {name=MLN2
W=1
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 2480 -60 0 0 {name=MIN1
W=1
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 2680 -60 0 1 {name=MIN2
W=1
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 2560 60 0 0 {name=MTAIL
W=2
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8.sym} 2340 -300 0 0 {name=MRO1
W=0.5
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8.sym} 2820 -300 0 1 {name=MRO2
W=0.5
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8.sym} 2220 -300 0 0 {name=MRX1
W=0.5
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8.sym} 2940 -300 0 1 {name=MRX2
W=0.5
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2500 -330 2500 -400 {}
N 2660 -330 2660 -400 {}
N 2360 -330 2360 -400 {}
N 2800 -330 2800 -400 {}
N 2240 -330 2240 -400 {}
N 2920 -330 2920 -400 {}
N 2580 90 2580 400 {}
N 2500 -270 2500 -240 {lab=o1}
N 2500 -240 2500 -210 {lab=o1}
N 2660 -270 2660 -240 {lab=o2}
N 2660 -240 2660 -210 {lab=o2}
C {lab_pin.sym} 2360 -270 0 1 {name=l10 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2800 -270 0 0 {name=l11 sig_type=std_logic lab=o2}
N 2500 -150 2500 -120 {lab=x1}
N 2500 -120 2500 -90 {lab=x1}
N 2660 -150 2660 -120 {lab=x2}
N 2660 -120 2660 -90 {lab=x2}
C {lab_pin.sym} 2240 -270 0 1 {name=l12 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2920 -270 0 0 {name=l13 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2500 -120 0 0 {name=l14 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2660 -120 0 1 {name=l15 sig_type=std_logic lab=x2}
N 2500 -30 2500 0 {lab=tail}
N 2500 0 2580 0 {lab=tail}
N 2660 0 2580 0 {}
N 2580 0 2580 30 {}
N 2660 -30 2660 0 {}
N 2460 -300 2460 -240 {}
N 2460 -240 2460 -180 {}
N 2700 -300 2700 -240 {}
N 2700 -240 2700 -180 {}
C {lab_pin.sym} 2460 -240 0 0 {name=l16 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2700 -240 0 1 {name=l17 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2500 -240 0 1 {name=l18 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2660 -240 0 0 {name=l19 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2460 -60 0 0 {name=l20 sig_type=std_logic lab=d_t}
C {lab_pin.sym} 2700 -60 0 1 {name=l21 sig_type=std_logic lab=d_b}
C {lab_pin.sym} 2320 -300 0 0 {name=l22 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2200 -300 0 0 {name=l23 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2540 60 0 0 {name=l24 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2840 -300 0 1 {name=l25 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2960 -300 0 1 {name=l26 sig_type=std_logic lab=ck}
T {Precharged while ck is low. It decides on the rising ck
and holds until ck falls, so it is the retiming edge.
Inputs are full swing, so the devices are small.
D high pulls o1 low.} 2180 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3140 -300 0 0 {name=MPQA
W=1
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8.sym} 3300 -300 0 0 {name=MPQB
W=2
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 3140 -120 0 0 {name=MNQA
W=1
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 3140 60 0 0 {name=MNQB
W=1
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3160 -330 3160 -400 {}
N 3320 -330 3320 -400 {}
N 3160 90 3160 400 {}
N 3160 -270 3160 -240 {lab=q}
N 3160 -240 3320 -240 {lab=q}
N 3320 -240 3320 -270 {lab=q}
N 3160 -240 3160 -150 {}
N 3160 -90 3160 30 {}
N 3120 -300 3120 -210 {}
N 3120 -210 3120 -120 {}
C {lab_pin.sym} 3120 -210 0 0 {name=l27 sig_type=std_logic lab=o1}
C {lab_pin.sym} 3280 -300 0 0 {name=l28 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3120 60 0 0 {name=l29 sig_type=std_logic lab=qb}
T {q = D after
the rising ck.
A high q shares charge
with the stack node
when o1 rises in
precharge, so MPQB is
2 um to restore it} 3180 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 3320 -240 0 1 {name=l30 sig_type=std_logic lab=q}
C {sky130_fd_pr/pfet3_01v8.sym} 3480 -120 0 0 {name=MPA1
W=1
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 3480 120 0 0 {name=MNA1
W=0.5
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3500 -150 3500 -400 {}
N 3500 150 3500 400 {}
N 3500 -90 3500 0 {}
N 3500 0 3500 90 {}
N 3460 -120 3460 0 {}
N 3460 0 3460 120 {}
T {light load on
the latch} 3410 190 0 0 0.2 0.2 {}
N 3320 -240 3320 0 {}
N 3320 0 3460 0 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3720 -120 0 0 {name=MPA2
W=2
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 3720 120 0 0 {name=MNA2
W=1
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3740 -150 3740 -400 {}
N 3740 150 3740 400 {}
N 3740 -90 3740 0 {}
N 3740 0 3740 90 {}
N 3700 -120 3700 0 {}
N 3700 0 3700 120 {}
T {predriver} 3650 190 0 0 0.2 0.2 {}
N 3500 0 3700 0 {lab=qa}
C {lab_pin.sym} 3500 0 0 1 {name=l31 sig_type=std_logic lab=qa}
C {sky130_fd_pr/pfet3_01v8.sym} 3960 -120 0 0 {name=MPA3
W=2
L=0.15
nf=2
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 3960 120 0 0 {name=MNA3
W=4
L=0.15
nf=2
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3980 -150 3980 -400 {}
N 3980 150 3980 400 {}
N 3980 -90 3980 0 {}
N 3980 0 3980 90 {}
N 3940 -120 3940 0 {}
N 3940 0 3940 120 {}
N 3740 0 3940 0 {lab=qc}
C {lab_pin.sym} 3740 0 0 1 {name=l32 sig_type=std_logic lab=qc}
T {fast fall, slow rise:
break before make} 3890 250 0 0 0.2 0.2 {}
N 3980 0 4060 0 {lab=selb}
C {lab_pin.sym} 4060 0 0 1 {name=l33 sig_type=std_logic lab=selb}
C {sky130_fd_pr/pfet3_01v8.sym} 4240 -120 0 0 {name=MPBI
W=0.84
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 4240 120 0 0 {name=MNBI
W=0.42
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 4260 -150 4260 -400 {}
N 4260 150 4260 400 {}
N 4260 -90 4260 0 {}
N 4260 0 4260 90 {}
N 4220 -120 4220 0 {}
N 4220 0 4220 120 {}
T {keeps the BIT
load off the
driver chain} 4170 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 4220 0 0 0 {name=l34 sig_type=std_logic lab=qc}
C {sky130_fd_pr/pfet3_01v8.sym} 4480 -120 0 0 {name=MPBO
W=2
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 4480 120 0 0 {name=MNBO
W=1
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 4500 -150 4500 -400 {}
N 4500 150 4500 400 {}
N 4500 -90 4500 0 {}
N 4500 0 4500 90 {}
N 4460 -120 4460 0 {}
N 4460 0 4460 120 {}
T {BIT output} 4410 190 0 0 0.2 0.2 {}
N 4260 0 4460 0 {lab=bit_b}
C {opin.sym} 4580 0 0 0 {name=p35 lab=BIT}
N 4500 0 4580 0 {lab=BIT}
C {sky130_fd_pr/pfet3_01v8.sym} 4740 -300 0 0 {name=MPBA
W=1
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8.sym} 4900 -300 0 0 {name=MPBB
W=2
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 4740 -120 0 0 {name=MNBA
W=1
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 4740 60 0 0 {name=MNBB
W=1
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 4760 -330 4760 -400 {}
N 4920 -330 4920 -400 {}
N 4760 90 4760 400 {}
N 4760 -270 4760 -240 {lab=qb}
N 4760 -240 4920 -240 {lab=qb}
N 4920 -240 4920 -270 {lab=qb}
N 4760 -240 4760 -150 {}
N 4760 -90 4760 30 {}
N 4720 -300 4720 -210 {}
N 4720 -210 4720 -120 {}
C {lab_pin.sym} 4720 -210 0 0 {name=l36 sig_type=std_logic lab=o2}
C {lab_pin.sym} 4880 -300 0 0 {name=l37 sig_type=std_logic lab=q}
C {lab_pin.sym} 4720 60 0 0 {name=l38 sig_type=std_logic lab=q}
T {mirror of the
q side} 4780 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 4920 -240 0 1 {name=l39 sig_type=std_logic lab=qb}
C {sky130_fd_pr/pfet3_01v8.sym} 5080 -120 0 0 {name=MPB1
W=1
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 5080 120 0 0 {name=MNB1
W=0.5
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 5100 -150 5100 -400 {}
N 5100 150 5100 400 {}
N 5100 -90 5100 0 {}
N 5100 0 5100 90 {}
N 5060 -120 5060 0 {}
N 5060 0 5060 120 {}
T {light load on
the latch} 5010 190 0 0 0.2 0.2 {}
N 4920 -240 4920 0 {}
N 4920 0 5060 0 {}
C {sky130_fd_pr/pfet3_01v8.sym} 5320 -120 0 0 {name=MPB2
W=2
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 5320 120 0 0 {name=MNB2
W=1
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 5340 -150 5340 -400 {}
N 5340 150 5340 400 {}
N 5340 -90 5340 0 {}
N 5340 0 5340 90 {}
N 5300 -120 5300 0 {}
N 5300 0 5300 120 {}
T {predriver} 5250 190 0 0 0.2 0.2 {}
N 5100 0 5300 0 {lab=qba}
C {lab_pin.sym} 5100 0 0 1 {name=l40 sig_type=std_logic lab=qba}
C {sky130_fd_pr/pfet3_01v8.sym} 5560 -120 0 0 {name=MPB3
W=2
L=0.15
nf=2
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 5560 120 0 0 {name=MNB3
W=4
L=0.15
nf=2
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 5580 -150 5580 -400 {}
N 5580 150 5580 400 {}
N 5580 -90 5580 0 {}
N 5580 0 5580 90 {}
N 5540 -120 5540 0 {}
N 5540 0 5540 120 {}
N 5340 0 5540 0 {lab=qbc}
C {lab_pin.sym} 5340 0 0 1 {name=l41 sig_type=std_logic lab=qbc}
T {as MNA3/MPA3} 5490 250 0 0 0.2 0.2 {}
N 5580 0 5660 0 {lab=sel}
C {lab_pin.sym} 5660 0 0 1 {name=l42 sig_type=std_logic lab=sel}
C {sky130_fd_pr/pfet3_01v8.sym} 5840 -120 0 0 {name=MPDV
W=0.84
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 5840 120 0 0 {name=MNDV
W=0.42
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 5860 -150 5860 -400 {}
N 5860 150 5860 400 {}
N 5860 -90 5860 0 {}
N 5860 0 5860 90 {}
N 5820 -120 5820 0 {}
N 5820 0 5820 120 {}
T {spare load,
matches MNBI} 5770 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 5820 0 0 0 {name=l43 sig_type=std_logic lab=qbc}
C {sky130_fd_pr/pfet3_01v8.sym} 6080 -120 0 0 {name=MPDU
W=2
L=0.15
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 6080 120 0 0 {name=MNDU
W=1
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 6100 -150 6100 -400 {}
N 6100 150 6100 400 {}
N 6100 -90 6100 0 {}
N 6100 0 6100 90 {}
N 6060 -120 6060 0 {}
N 6060 0 6060 120 {}
T {matches
MNBO} 6010 190 0 0 0.2 0.2 {}
N 5860 0 6060 0 {lab=spare_b}
N 6100 0 6140 0 {lab=spare}
C {iopin.sym} 6260 -330 0 0 {name=p44 lab=VREF}
N 6260 -330 7800 -330 {lab=VREF}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 6400 -200 0 0 {name=MR1P
W=20
L=0.15
nf=4
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 6620 -200 0 1 {name=MRP1P
W=280
L=0.35
nf=40
mult=1
body=VREF
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 6400 200 0 0 {name=MS1P
W=24
L=0.15
nf=5
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 6420 -230 6420 -330 {lab=VREF}
N 6600 -230 6600 -330 {lab=VREF}
N 6420 -170 6420 -100 {lab=DAC1P}
N 6420 -100 6420 0 {lab=DAC1P}
N 6600 -170 6600 -100 {lab=DAC1P}
N 6600 -100 6420 -100 {lab=DAC1P}
N 6420 0 6420 170 {lab=DAC1P}
N 6420 230 6420 400 {lab=VSS}
N 6420 0 6460 0 {lab=DAC1P}
C {opin.sym} 6460 0 0 0 {name=p45 lab=DAC1P}
C {lab_pin.sym} 6380 -200 0 0 {name=l100 sig_type=std_logic lab=sel}
C {lab_pin.sym} 6640 -200 0 1 {name=l101 sig_type=std_logic lab=selb}
C {lab_pin.sym} 6380 200 0 0 {name=l102 sig_type=std_logic lab=selb}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 6800 -200 0 0 {name=MR1N
W=20
L=0.15
nf=4
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 7020 -200 0 1 {name=MRP1N
W=280
L=0.35
nf=40
mult=1
body=VREF
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 6800 200 0 0 {name=MS1N
W=24
L=0.15
nf=5
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 6820 -230 6820 -330 {lab=VREF}
N 7000 -230 7000 -330 {lab=VREF}
N 6820 -170 6820 -100 {lab=DAC1N}
N 6820 -100 6820 0 {lab=DAC1N}
N 7000 -170 7000 -100 {lab=DAC1N}
N 7000 -100 6820 -100 {lab=DAC1N}
N 6820 0 6820 170 {lab=DAC1N}
N 6820 230 6820 400 {lab=VSS}
N 6820 0 6860 0 {lab=DAC1N}
C {opin.sym} 6860 0 0 0 {name=p48 lab=DAC1N}
C {lab_pin.sym} 6780 -200 0 0 {name=l103 sig_type=std_logic lab=selb}
C {lab_pin.sym} 7040 -200 0 1 {name=l104 sig_type=std_logic lab=sel}
C {lab_pin.sym} 6780 200 0 0 {name=l105 sig_type=std_logic lab=sel}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 7200 -200 0 0 {name=MR2P
W=3
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 7420 -200 0 1 {name=MRP2P
W=42
L=0.35
nf=6
mult=1
body=VREF
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 7200 200 0 0 {name=MS2P
W=4
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 7220 -230 7220 -330 {lab=VREF}
N 7400 -230 7400 -330 {lab=VREF}
N 7220 -170 7220 -100 {lab=DAC2P}
N 7220 -100 7220 0 {lab=DAC2P}
N 7400 -170 7400 -100 {lab=DAC2P}
N 7400 -100 7220 -100 {lab=DAC2P}
N 7220 0 7220 170 {lab=DAC2P}
N 7220 230 7220 400 {lab=VSS}
N 7220 0 7260 0 {lab=DAC2P}
C {opin.sym} 7260 0 0 0 {name=p51 lab=DAC2P}
C {lab_pin.sym} 7180 -200 0 0 {name=l106 sig_type=std_logic lab=sel}
C {lab_pin.sym} 7440 -200 0 1 {name=l107 sig_type=std_logic lab=selb}
C {lab_pin.sym} 7180 200 0 0 {name=l108 sig_type=std_logic lab=selb}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 7600 -200 0 0 {name=MR2N
W=3
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 7820 -200 0 1 {name=MRP2N
W=42
L=0.35
nf=6
mult=1
body=VREF
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 7600 200 0 0 {name=MS2N
W=4
L=0.15
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 7620 -230 7620 -330 {lab=VREF}
N 7800 -230 7800 -330 {lab=VREF}
N 7620 -170 7620 -100 {lab=DAC2N}
N 7620 -100 7620 0 {lab=DAC2N}
N 7800 -170 7800 -100 {lab=DAC2N}
N 7800 -100 7620 -100 {lab=DAC2N}
N 7620 0 7620 170 {lab=DAC2N}
N 7620 230 7620 400 {lab=VSS}
N 7620 0 7660 0 {lab=DAC2N}
C {opin.sym} 7660 0 0 0 {name=p54 lab=DAC2N}
C {lab_pin.sym} 7580 -200 0 0 {name=l109 sig_type=std_logic lab=selb}
C {lab_pin.sym} 7840 -200 0 1 {name=l110 sig_type=std_logic lab=sel}
C {lab_pin.sym} 7580 200 0 0 {name=l111 sig_type=std_logic lab=sel}
T {MR1P, MR1N: lvt NMOS 20/0.15,
low resistance at high VDD. A wider
one makes full scale follow VDD
near 1.62 V (1.5 %/V at 160 um)} 6380 -500 0 0 0.2 0.2 {}
T {MRP1P, MRP1N: lvt PMOS 280/0.35,
n-well at VREF, so Vsg is VREF at
any VDD. 81 ohm at ss_cold. 0.35 um
is the kit's shortest lvt PMOS} 6780 -500 0 0 0.2 0.2 {}
T {MS1P, MS1N: 24/0.15,
within 44 ohm of the
VREF path at every corner} 6440 260 0 0 0.2 0.2 {}
T {MR2x, MRP2x, MS2x: stage 2,
each 0.15 of its stage-1
switch, under 600 ohm against
the 581 kohm Rdac2} 7180 -500 0 0 0.2 0.2 {}
T {VREF switches: an lvt PMOS with its n-well at VREF beside a small lvt NMOS. The PMOS sees Vsg = VREF at any supply,
so the DAC's full scale no longer follows VDD near 1.62 V. Each select drives the NMOS of one side and the PMOS of the
other, so both chains carry the same load and both bit directions leave the same gaps.} 6380 -640 0 0 0.2 0.2 {}
