v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input test switch} -560 -700 0 0 0.5 0.5 {}
T {TEST high opens the series switches and shorts OUTP and OUTN to VCM.
Bodies are tied to VDD (PMOS) or VSS (NMOS).} -560 -650 0 0 0.2 0.2 {}
N -800 -700 -680 -700 {}
N -680 -700 -680 -130 {}
N -800 640 -680 640 {}
N -680 130 -680 640 {}
N -800 0 -720 0 {}
N -720 -100 -720 0 {}
N -720 0 -720 100 {}
N -680 -70 -680 0 {}
N -680 0 -680 70 {}
N -680 0 -600 0 {}
N -380 -490 -280 -490 {}
N -140 -530 -140 -510 {}
N -140 -510 -280 -510 {}
N -140 -450 -140 -470 {}
N -140 -470 -280 -470 {}
N -280 -510 -280 -490 {}
N -280 -490 -280 -470 {}
N -140 -590 -140 -610 {}
N -140 -610 -20 -610 {}
N -140 -390 -140 -370 {}
N -140 -370 -20 -370 {}
N -20 -610 -20 -490 {}
N -20 -490 -20 -370 {}
N -20 -490 160 -490 {}
N 160 -490 580 -490 {}
N 300 -270 300 -250 {}
N 300 -250 160 -250 {}
N 300 -190 300 -210 {}
N 300 -210 160 -210 {}
N 160 -490 160 -250 {}
N 160 -250 160 -210 {}
N 300 -330 300 -350 {}
N 300 -350 420 -350 {}
N 300 -130 300 -110 {}
N 300 -110 420 -110 {}
N 420 -350 420 -230 {}
N 420 -230 420 -110 {}
N 420 -230 500 -230 {}
N 500 -230 500 0 {}
N 500 0 500 130 {}
N 500 0 580 0 {}
N 300 30 300 10 {}
N 300 10 420 10 {}
N 300 230 300 250 {}
N 300 250 420 250 {}
N 420 10 420 130 {}
N 420 130 420 250 {}
N 420 130 500 130 {}
N 300 90 300 110 {}
N 300 110 160 110 {}
N 300 170 300 150 {}
N 300 150 160 150 {}
N 160 110 160 150 {}
N 160 150 160 390 {}
N -380 390 -280 390 {}
N -140 350 -140 370 {}
N -140 370 -280 370 {}
N -140 430 -140 410 {}
N -140 410 -280 410 {}
N -280 370 -280 390 {}
N -280 390 -280 410 {}
N -140 290 -140 270 {}
N -140 270 -20 270 {}
N -140 490 -140 510 {}
N -140 510 -20 510 {}
N -20 270 -20 390 {}
N -20 390 -20 510 {}
N -20 390 160 390 {}
N 160 390 580 390 {}
C {iopin.sym} -800 -700 0 1 {name=p1 lab=VDD}
C {iopin.sym} -800 640 0 1 {name=p2 lab=VSS}
C {ipin.sym} -380 -490 0 0 {name=p3 lab=INP}
C {ipin.sym} -380 390 0 0 {name=p4 lab=INN}
C {opin.sym} 580 -490 0 0 {name=p5 lab=OUTP}
C {opin.sym} 580 390 0 0 {name=p6 lab=OUTN}
C {ipin.sym} 580 0 0 1 {name=p7 lab=VCM}
C {ipin.sym} -800 0 0 0 {name=p8 lab=TEST}
C {lab_pin.sym} -600 0 0 1 {name=l1 lab=test_b}
C {lab_pin.sym} -180 -560 0 0 {name=l2 lab=test_b}
C {lab_pin.sym} -180 -420 0 0 {name=l3 lab=TEST}
C {lab_pin.sym} 260 -300 0 0 {name=l4 lab=TEST}
C {lab_pin.sym} 260 -160 0 0 {name=l5 lab=test_b}
C {lab_pin.sym} 260 60 0 0 {name=l6 lab=TEST}
C {lab_pin.sym} 260 200 0 0 {name=l7 lab=test_b}
C {lab_pin.sym} -180 320 0 0 {name=l8 lab=test_b}
C {lab_pin.sym} -180 460 0 0 {name=l9 lab=TEST}
C {sky130_fd_pr/pfet3_01v8.sym} -700 -100 0 0 {name=MPTI W=2 L=0.15 nf=1 mult=1 body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -700 100 0 0 {name=MNTI W=1 L=0.15 nf=1 mult=1 body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static control,
draws only leakage} -660 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -160 -560 0 0 {name=MNSERP W=300 L=0.15 nf=60 mult=1 body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -160 -420 0 0 {name=MPSERP W=20 L=0.35 nf=4 mult=1 body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {The lvt NMOS gives 6.3 ohm
at ss_cold and 0.6 V. The
PMOS adds little below 0.6 V.} 0 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 280 -300 0 0 {name=MNSHP W=10 L=0.15 nf=2 mult=1 body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 280 -160 0 0 {name=MPSHP W=10 L=0.15 nf=2 mult=1 body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Shunt to VCM. It carries almost
no current because VCM equals
the virtual ground.} 180 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 280 60 0 0 {name=MNSHN W=10 L=0.15 nf=2 mult=1 body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 280 200 0 0 {name=MPSHN W=10 L=0.15 nf=2 mult=1 body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches the OUTP shunt} 180 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -160 320 0 0 {name=MNSERN W=300 L=0.15 nf=60 mult=1 body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -160 460 0 0 {name=MPSERN W=20 L=0.35 nf=4 mult=1 body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matches the
INP switch} 0 290 0 0 0.2 0.2 {}
