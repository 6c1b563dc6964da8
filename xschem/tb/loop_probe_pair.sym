v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=primitive
format="Vprobe_p @@load_p @@drive_p dc 0 ac 0
Iprobe_p 0 @@drive_p dc 0 ac 0
Eprobe_p probe_drive_p 0 @@drive_p 0 1
Vprobe_n @@load_n @@drive_n dc 0 ac 0
Iprobe_n 0 @@drive_n dc 0 ac 0
Eprobe_n probe_drive_n 0 @@drive_n 0 1
.csparam tian_nets=2"
template="name=probe"
}
V {}
S {}
E {}
L 4 -40 -20 -15 -20 {}
L 4 15 -20 40 -20 {}
L 4 -40 20 -15 20 {}
L 4 15 20 40 20 {}
B 4 -15 -35 15 35 {}
T {T} -5 -10 0 0 0.3 0.3 {}
T {@name} -15 -55 0 0 0.2 0.2 {}
T {drive_p} -40 -35 0 0 0.15 0.15 {}
T {load_p} 20 -35 0 0 0.15 0.15 {}
T {drive_n} -40 5 0 0 0.15 0.15 {}
T {load_n} 20 5 0 0 0.15 0.15 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=drive_p dir=inout}
B 5 37.5 -22.5 42.5 -17.5 {name=load_p dir=inout}
B 5 -42.5 17.5 -37.5 22.5 {name=drive_n dir=inout}
B 5 37.5 17.5 42.5 22.5 {name=load_n dir=inout}
