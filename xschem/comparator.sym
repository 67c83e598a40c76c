v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 110 100 110 {}
L 4 -100 -10 -100 110 {}
L 4 100 -10 100 110 {}
T {@symname} -40 120 0 0 0.3 0.3 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VDD dir=inout}
L 4 -120 10 -100 10 {}
T {VDD} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VSS dir=inout}
L 4 -120 30 -100 30 {}
T {VSS} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=INP dir=in}
L 4 -120 50 -100 50 {}
T {INP} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=INN dir=in}
L 4 -120 70 -100 70 {}
T {INN} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=CLK dir=in}
L 4 -120 90 -100 90 {}
T {CLK} -95 84 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=Q dir=out}
L 4 100 10 120 10 {}
T {Q} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=QB dir=out}
L 4 100 30 120 30 {}
T {QB} 95 24 0 1 0.2 0.2 {}
