v {xschem version=3.4.7 file_version=1.2
* Bench sizes written by xschem/setsizes.tcl from the SECDA sizes file
}
G {}
K {}
V {}
S {}
E {}
T {gm_cell transconductance over the differential input} 60 -60 0 0 0.4 0.4 {}
T {Drains held at vdd - 0.9 V; the tails mirror Mbias, a copy of them fed by itail} 60 -20 0 0 0.25 0.25 {}
N 80 130 80 160 {lab=GND}
N 80 40 80 70 {lab=vdd}
N 220 30 220 50 {lab=vdd}
N 220 110 220 120 {lab=vbn}
N 220 120 220 140 {lab=vbn}
N 160 120 220 120 {lab=vbn}
N 160 120 160 170 {lab=vbn}
N 160 170 180 170 {lab=vbn}
N 220 120 300 120 {lab=vbn}
N 220 170 300 170 {lab=GND}
N 220 200 220 230 {lab=GND}
N 380 80 380 110 {lab=cm}
N 380 170 380 200 {lab=GND}
N 500 80 500 110 {lab=diff}
N 500 170 500 200 {lab=GND}
N 660 80 660 110 {lab=inp}
N 660 170 660 200 {lab=cm}
N 580 120 620 120 {lab=diff}
N 580 160 620 160 {lab=GND}
N 840 80 840 110 {lab=inn}
N 840 170 840 200 {lab=cm}
N 760 120 800 120 {lab=diff}
N 760 160 800 160 {lab=GND}
N 940 120 980 120 {lab=inp}
N 940 140 980 140 {lab=inn}
N 940 160 980 160 {lab=vbn}
N 1140 120 1180 120 {lab=outp}
N 1140 160 1180 160 {lab=outn}
N 1060 200 1060 230 {lab=GND}
N 1260 80 1260 110 {lab=outp}
N 1260 170 1260 200 {lab=GND}
N 1380 80 1380 110 {lab=outn}
N 1380 170 1380 200 {lab=GND}
C {vsource.sym} 80 100 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {isource.sym} 220 80 0 0 {name=Iref value=\{itail\}}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 170 0 0 {name=Mbias
l=3u
w=1200u
ng=240
model=sg13_hv_nmos
spiceprefix=X
}
C {vsource.sym} 380 140 0 0 {name=Vcm value=\{vcm\} savecurrent=false}
C {vsource.sym} 500 140 0 0 {name=Vdiff value=0 savecurrent=false}
C {vcvs.sym} 660 140 0 0 {name=Ep value=0.5}
C {vcvs.sym} 840 140 0 0 {name=En value=-0.5}
C {gm_cell.sym} 1060 140 0 0 {name=xdut}
C {vsource.sym} 1260 140 0 0 {name=Vdp value=\{vdd-0.9\} savecurrent=false}
C {vsource.sym} 1380 140 0 0 {name=Vdn value=\{vdd-0.9\} savecurrent=false}
C {gnd.sym} 80 160 0 0 {name=l1 lab=GND}
C {gnd.sym} 220 230 0 0 {name=l2 lab=GND}
C {gnd.sym} 380 200 0 0 {name=l3 lab=GND}
C {gnd.sym} 500 200 0 0 {name=l4 lab=GND}
C {gnd.sym} 1060 230 0 0 {name=l5 lab=GND}
C {gnd.sym} 1260 200 0 0 {name=l6 lab=GND}
C {gnd.sym} 1380 200 0 0 {name=l7 lab=GND}
C {lab_pin.sym} 80 40 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=p2 lab=vdd}
C {lab_pin.sym} 300 120 0 1 {name=p3 lab=vbn}
C {lab_pin.sym} 300 170 0 1 {name=p4 lab=GND}
C {lab_pin.sym} 380 80 0 0 {name=p5 lab=cm}
C {lab_pin.sym} 500 80 0 0 {name=p6 lab=diff}
C {lab_pin.sym} 660 80 0 0 {name=p7 lab=inp}
C {lab_pin.sym} 660 200 0 0 {name=p8 lab=cm}
C {lab_pin.sym} 580 120 0 0 {name=p9 lab=diff}
C {lab_pin.sym} 580 160 0 0 {name=p10 lab=GND}
C {lab_pin.sym} 840 80 0 0 {name=p11 lab=inn}
C {lab_pin.sym} 840 200 0 0 {name=p12 lab=cm}
C {lab_pin.sym} 760 120 0 0 {name=p13 lab=diff}
C {lab_pin.sym} 760 160 0 0 {name=p14 lab=GND}
C {lab_pin.sym} 940 120 0 0 {name=p15 lab=inp}
C {lab_pin.sym} 940 140 0 0 {name=p16 lab=inn}
C {lab_pin.sym} 940 160 0 0 {name=p17 lab=vbn}
C {lab_pin.sym} 1180 120 0 1 {name=p18 lab=outp}
C {lab_pin.sym} 1180 160 0 1 {name=p19 lab=outn}
C {lab_pin.sym} 1260 80 0 0 {name=p20 lab=outp}
C {lab_pin.sym} 1380 80 0 0 {name=p21 lab=outn}
C {param.sym} 60 300 0 0 {name=itail value=itail=0.0001}
C {code_shown.sym} 60 360 0 0 {name=control only_toplevel=false value="
.param vcm=1.65
.control
set num_threads=1
dc Vdiff -1.2 1.2025 0.005
let idiff = i(Vdn) - i(Vdp)
let gm = deriv(idiff)
meas dc gm_center find gm at=0
meas dc gm_high max gm from=-1 to=1
meas dc gm_low min gm from=-1 to=1
let gm0_us = 1e6*gm_center
let ripple_pct = 100*(gm_high - gm_low)/gm_center
print gm0_us
print ripple_pct
.endc
"}
