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
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vinp dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vinn dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=voutp dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=voutn dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=fbp dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=fbn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=vcm dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=cmin dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=vref dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=ibias dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=fcap dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=kf dir=inout}
T {vinp} -75 -67 0 0 0.2 0.2 {}
T {vinn} -75 -47 0 0 0.2 0.2 {}
T {voutp} 75 -67 0 1 0.2 0.2 {}
T {voutn} 75 -47 0 1 0.2 0.2 {}
T {fbp} -75 -27 0 0 0.2 0.2 {}
T {fbn} -75 -7 0 0 0.2 0.2 {}
T {vcm} 75 -27 0 1 0.2 0.2 {}
T {fcap} 75 13 0 1 0.2 0.2 {}
T {kf} 75 33 0 1 0.2 0.2 {}
T {cmin} -75 13 0 0 0.2 0.2 {}
T {vref} -75 33 0 0 0.2 0.2 {}
T {ibias} -75 53 0 0 0.2 0.2 {}
T {vdd} 5 -77 0 0 0.2 0.2 {}
T {vss} 5 64 0 0 0.2 0.2 {}
T {@symname} -50 -100 0 0 0.25 0.25 {}
T {@name} 85 -100 0 0 0.25 0.25 {}
