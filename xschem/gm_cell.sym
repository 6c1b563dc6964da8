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
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=inn dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=out}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=vbn dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {inp} -55 -27 0 0 0.2 0.2 {}
T {inn} -55 -7 0 0 0.2 0.2 {}
T {vbn} -55 13 0 0 0.2 0.2 {}
T {outp} 55 -27 0 1 0.2 0.2 {}
T {outn} 55 13 0 1 0.2 0.2 {}
T {vss} 5 24 0 0 0.2 0.2 {}
T {@symname} -30 -60 0 0 0.25 0.25 {}
T {@name} 65 -60 0 0 0.25 0.25 {}
