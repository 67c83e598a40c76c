v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA1, first integrator} -1180 -600 0 0 0.5 0.5 {}
T {SENSEP and SENSEN are tied to the outputs on the load side,
so a probe can break both loops.} 1220 -480 0 0 0.2 0.2 {}
N -1180 -500 -1080 -500 {}
N -1080 -500 -900 -500 {}
N -900 -500 -640 -500 {}
N -640 -500 0 -500 {}
N 0 -500 640 -500 {}
N 640 -500 1000 -500 {}
N -1080 -500 -1080 -450 {}
N -1080 -450 -1080 -420 {}
N -900 -500 -900 -450 {}
N -900 -450 -900 -420 {}
N -640 -500 -640 -450 {}
N -640 -450 -640 -420 {}
N 0 -500 0 -450 {}
N 0 -450 0 -420 {}
N 640 -500 640 -450 {}
N 640 -450 640 -420 {}
N 1000 -500 1000 -450 {}
N 1000 -450 1000 -420 {}
N -1180 -350 -1120 -350 {}
N -1120 -350 -1080 -350 {}
N -1080 -350 -940 -350 {}
N -940 -350 -680 -350 {}
N -680 -350 -40 -350 {}
N -40 -350 680 -350 {}
N 680 -350 960 -350 {}
N -1120 -350 -1120 -420 {}
N -1080 -390 -1080 -350 {}
N -940 -350 -940 -420 {}
N -680 -350 -680 -420 {}
N -40 -350 -40 -420 {}
N 680 -350 680 -420 {}
N 960 -350 960 -420 {}
N -900 -390 -900 270 {}
N -900 270 -900 300 {}
N -900 300 -900 330 {}
N -940 360 -940 300 {}
N -940 300 -900 300 {}
N -900 270 -80 270 {}
N -80 270 80 270 {}
N -80 270 -80 360 {}
N 80 270 80 360 {}
N 0 -390 0 -310 {}
N -220 -310 0 -310 {}
N 0 -310 220 -310 {}
N -220 -310 -220 -280 {}
N 220 -310 220 -280 {}
N -220 -280 -220 -250 {}
N 220 -280 220 -250 {}
N -340 -250 -260 -250 {}
N 260 -250 340 -250 {}
N -220 -220 -220 -130 {}
N -220 -130 -220 300 {}
N -600 300 -320 300 {}
N -320 300 -220 300 {}
N -220 300 -120 300 {}
N -320 300 -320 330 {}
N -120 300 -120 330 {}
N -600 300 -600 360 {}
N 220 -220 220 -130 {}
N 220 -130 220 300 {}
N 120 300 220 300 {}
N 220 300 320 300 {}
N 320 300 600 300 {}
N 120 300 120 330 {}
N 320 300 320 330 {}
N 600 300 600 360 {}
N -640 -390 -640 0 {}
N -640 0 -640 130 {}
N -640 130 -640 330 {}
N -720 0 -640 0 {}
N 640 -390 640 0 {}
N 640 0 640 130 {}
N 640 130 640 330 {}
N 640 0 720 0 {}
N -460 -130 -220 -130 {}
N -460 -130 -460 -90 {}
N -460 -30 -460 30 {}
N -460 90 -460 130 {}
N -640 130 -460 130 {}
N -480 -60 -520 -60 {}
N 220 -130 460 -130 {}
N 460 -130 460 -90 {}
N 460 -30 460 30 {}
N 460 90 460 130 {}
N 460 130 640 130 {}
N 480 -60 520 -60 {}
N 1000 -390 1000 -310 {}
N 900 -310 1000 -310 {}
N 1000 -310 1100 -310 {}
N 900 -310 900 -280 {}
N 1100 -310 1100 -280 {}
N 900 -280 900 -250 {}
N 1100 -280 1100 -250 {}
N 780 -250 860 -250 {}
N 900 -220 900 300 {}
N 900 300 900 330 {}
N 860 360 860 300 {}
N 860 300 900 300 {}
N 1100 -220 1100 300 {}
N 1100 300 1100 330 {}
N 1140 360 1140 300 {}
N 1140 300 1100 300 {}
N 1140 -250 1260 -250 {}
N 1260 -250 1400 -250 {}
N 1400 -250 1600 -250 {}
N 1600 -250 1740 -250 {}
N 1260 -270 1260 -250 {}
N 1400 -270 1400 -250 {}
N 1600 -270 1600 -250 {}
N 1740 -270 1740 -250 {}
N 1220 -370 1260 -370 {}
N 1260 -330 1260 -370 {}
N 1400 -330 1400 -370 {}
N 1260 -370 1400 -370 {}
N 1600 -330 1600 -370 {}
N 1740 -330 1740 -370 {}
N 1600 -370 1740 -370 {}
N 1740 -370 1780 -370 {}
N -1180 460 -900 460 {}
N -900 460 -640 460 {}
N -640 460 -320 460 {}
N -320 460 -120 460 {}
N -120 460 120 460 {}
N 120 460 320 460 {}
N 320 460 640 460 {}
N 640 460 900 460 {}
N 900 460 1100 460 {}
N 1100 460 1380 460 {}
N 1380 460 1620 460 {}
N -900 360 -900 390 {}
N -900 390 -900 460 {}
N -640 360 -640 390 {}
N -640 390 -640 460 {}
N -320 360 -320 390 {}
N -320 390 -320 460 {}
N -120 360 -120 390 {}
N -120 390 -120 460 {}
N 120 360 120 390 {}
N 120 390 120 460 {}
N 320 360 320 390 {}
N 320 390 320 460 {}
N 640 360 640 390 {}
N 640 390 640 460 {}
N 900 360 900 390 {}
N 900 390 900 460 {}
N 1100 360 1100 390 {}
N 1100 390 1100 460 {}
N 1380 -300 1380 460 {}
N 1620 -300 1620 460 {}
C {iopin.sym} -1180 -500 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1180 460 0 1 {name=p2 lab=VSS}
C {ipin.sym} -340 -250 0 0 {name=p3 lab=INP}
C {ipin.sym} 340 -250 0 1 {name=p4 lab=INN}
C {opin.sym} -720 0 0 1 {name=p5 lab=OUTP}
C {opin.sym} 720 0 0 0 {name=p6 lab=OUTN}
C {ipin.sym} 780 -250 0 0 {name=p7 lab=VOCM}
C {iopin.sym} -1180 -350 0 1 {name=p8 lab=IB}
C {iopin.sym} 1220 -370 0 1 {name=p9 lab=SENSEP}
C {iopin.sym} 1780 -370 0 0 {name=p10 lab=SENSEN}
C {lab_wire.sym} -780 270 0 0 {name=l1 lab=NBIAS}
C {lab_wire.sym} -120 -310 0 0 {name=l2 lab=TAIL}
C {lab_wire.sym} -220 -180 0 0 {name=l3 lab=FP}
C {lab_wire.sym} 220 -180 0 1 {name=l4 lab=FN}
C {lab_wire.sym} -460 0 0 0 {name=l5 lab=ZP}
C {lab_wire.sym} 460 0 0 1 {name=l6 lab=ZN}
C {lab_wire.sym} 950 -310 0 0 {name=l7 lab=CMTAIL}
C {lab_wire.sym} 900 0 0 0 {name=l8 lab=CMR}
C {lab_wire.sym} 1100 0 0 1 {name=l9 lab=CMB}
C {lab_wire.sym} 1500 -250 0 0 {name=l10 lab=SENSE}
C {lab_pin.sym} -280 360 0 1 {name=l11 lab=CMB}
C {lab_pin.sym} 280 360 0 0 {name=l12 lab=CMB}
C {lab_pin.sym} -520 -60 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 520 -60 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -420 0 0 {name=MPB W=16 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {IB diode, 10 uA unit,
Vov 0.2 V, L 2 for matching} -1160 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -920 -420 0 0 {name=MPF W=16 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {10 uA into the
fixed-load bias} -880 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -920 360 0 0 {name=MNF W=12 L=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fixed-load diode,
5 uA units} -1100 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -660 -420 0 0 {name=MPOP W=144 L=2 nf=36 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {90 uA, slews C1 and R2} -620 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -620 360 0 1 {name=M2P W=120 L=0.5 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {Wide lvt device, so its low Vgs
leaves the pair enough Vsd at
ff_hot (Vdsat under 0.1 V).} -620 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -460 -60 0 0 {name=RZP L=3.97 model=res_high_po_1p41 spiceprefix=X mult=1}
T {nulling resistor,
above 1/gm of M2} -420 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -460 60 0 0 {name=CCP model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
T {2.0 pF, 15 MHz
crossover at ss_hot} -420 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -20 -420 0 0 {name=MPT W=80 L=2 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tail 50 uA,
Vsd margin at ss_cold} 100 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -240 -250 0 0 {name=M1P W=480 L=3 nf=48 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1440 um2 sets 1/f noise and the 1.25 mV
3-sigma offset. W/L 160 puts the pair
near weak inversion for gm/Id.} -200 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -250 0 1 {name=M1N W=480 L=3 nf=48 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matches M1P} 100 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 360 0 1 {name=MLP W=24 L=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fixed load, L 12 and
Vov 0.28 V, low gm
for 1/f and offset} -200 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 360 0 1 {name=MCP W=12 L=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {CMFB-steered load,
same unit as MNF} -460 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 360 0 0 {name=MLN W=24 L=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches MLP} 140 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 360 0 0 {name=MCN W=12 L=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches MCP} 340 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 360 0 0 {name=M2N W=120 L=0.5 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matches M2P} 660 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 460 -60 0 1 {name=RZN L=3.97 model=res_high_po_1p41 spiceprefix=X mult=1}
T {matches RZP} 300 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 60 0 1 {name=CCN model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
T {matches CCP} 300 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 -420 0 1 {name=MPON W=144 L=2 nf=36 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches MPOP} 700 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -420 0 0 {name=MPC W=32 L=2 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {CMFB tail 20 uA} 1080 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -250 0 0 {name=MCR W=40 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {CMFB pair, lvt for
headroom at VOCM} 920 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -250 0 1 {name=MCS W=40 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matches MCR} 1150 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 360 0 0 {name=MNCR W=24 L=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dummy diode,
balances the pair} 920 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 360 0 1 {name=MNCB W=24 L=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2:1 to the steered loads,
halves the CM loop gain} 1140 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -300 0 0 {name=CSP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {bypasses the
sense pole} 1270 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -300 0 0 {name=RSP L=440 model=res_high_po_0p35 spiceprefix=X mult=1}
T {CM sense, 400 kohm,
light load} 1400 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 -300 0 1 {name=RSN L=440 model=res_high_po_0p35 spiceprefix=X mult=1}
T {matches RSP} 1640 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 -300 0 1 {name=CSN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {matches CSP} 1760 -220 0 0 0.2 0.2 {}
