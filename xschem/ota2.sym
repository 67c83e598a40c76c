v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=INN dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=OUTP dir=out}
B 5 97.5 37.5 102.5 42.5 {name=OUTN dir=out}
B 5 -102.5 77.5 -97.5 82.5 {name=VOCM dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=IB dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=SENSEP dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=SENSEN dir=inout}
L 4 0 -100 0 -120 {}
T {VDD} 4 -96 0 0 0.15 0.15 {}
L 4 0 100 0 120 {}
T {VSS} 4 84 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
T {INP} -75 -46 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {INN} -75 34 0 0 0.15 0.15 {}
L 4 80 -40 100 -40 {}
T {OUTP} 75 -46 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
T {OUTN} 75 34 0 1 0.15 0.15 {}
L 4 -100 80 -80 80 {}
T {VOCM} -75 74 0 0 0.15 0.15 {}
L 4 -100 -80 -80 -80 {}
T {IB} -75 -86 0 0 0.15 0.15 {}
L 4 80 -80 100 -80 {}
T {SENSEP} 75 -86 0 1 0.15 0.15 {}
L 4 80 80 100 80 {}
T {SENSEN} 75 74 0 1 0.15 0.15 {}
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
