v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=primitive
format="Vprobe @@load @@drive dc 0 ac 0
Iprobe 0 @@drive dc 0 ac 0
Eprobe probe_drive 0 @@drive 0 1
.csparam tian_nets=1"
template="name=probe"
}
V {}
S {}
E {}
L 4 -40 0 -15 0 {}
L 4 15 0 40 0 {}
B 4 -15 -15 15 15 {}
T {T} -5 -10 0 0 0.3 0.3 {}
T {@name} -15 -35 0 0 0.2 0.2 {}
T {drive} -40 -15 0 0 0.15 0.15 {}
T {load} 20 -15 0 0 0.15 0.15 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=drive dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=load dir=inout}
