v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vinp dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vinn dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=voutp dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=voutn dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=vref dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=ibias dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vinp} -55 -47 0 0 0.2 0.2 {}
T {vinn} -55 -27 0 0 0.2 0.2 {}
T {voutp} 55 -47 0 1 0.2 0.2 {}
T {voutn} 55 -27 0 1 0.2 0.2 {}
T {vref} -55 -7 0 0 0.2 0.2 {}
T {ibias} -55 13 0 0 0.2 0.2 {}
T {vdd} 5 -57 0 0 0.2 0.2 {}
T {vss} 5 44 0 0 0.2 0.2 {}
T {@symname} -30 -80 0 0 0.25 0.25 {}
T {@name} 65 -80 0 0 0.25 0.25 {}
