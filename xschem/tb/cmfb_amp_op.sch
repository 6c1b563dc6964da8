v {xschem version=3.4.7 file_version=1.2
* Bench sizes written by xschem/setsizes.tcl from the SECDA sizes file
}
G {}
K {}
V {}
S {}
E {}
T {cmfb_amp operating point} 60 -60 0 0 0.4 0.4 {}
T {Bservo holds out at the mirror node, so v(inp) - v(inn) is the input offset} 60 -20 0 0 0.25 0.25 {}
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
N 380 80 380 110 {lab=inn}
N 380 170 380 200 {lab=GND}
N 500 80 500 110 {lab=inp}
N 500 170 500 200 {lab=inn}
N 780 100 820 100 {lab=inp}
N 780 120 820 120 {lab=inn}
N 780 140 820 140 {lab=vbn}
N 900 30 900 60 {lab=vdd}
N 900 180 900 210 {lab=GND}
N 980 120 1080 120 {lab=out}
N 1040 180 1040 210 {lab=GND}
C {vsource.sym} 80 100 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {isource.sym} 220 80 0 0 {name=iref value=2e-05}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 170 0 0 {name=Mbias
l=4u
w=35.6u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {vsource.sym} 380 140 0 0 {name=Vcm value=\{vcm\} savecurrent=false}
C {asrc.sym} 500 140 0 0 {name=Bservo function="v = 100*(v(out)-v(xdut.nd))"}
C {gnd.sym} 80 160 0 0 {name=l1 lab=GND}
C {gnd.sym} 220 230 0 0 {name=l2 lab=GND}
C {gnd.sym} 380 200 0 0 {name=l3 lab=GND}
C {lab_pin.sym} 80 40 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=p2 lab=vdd}
C {lab_pin.sym} 300 120 0 1 {name=p3 lab=vbn}
C {lab_pin.sym} 300 170 0 1 {name=p4 lab=GND}
C {lab_pin.sym} 380 80 0 0 {name=p5 lab=inn}
C {lab_pin.sym} 500 80 0 0 {name=p6 lab=inp}
C {lab_pin.sym} 500 200 0 0 {name=p7 lab=inn}
C {cmfb_amp.sym} 900 120 0 0 {name=xdut}
C {capa.sym} 1040 150 0 0 {name=cload
m=1
value=3e-13
footprint=1206
device="ceramic capacitor"}
C {gnd.sym} 900 210 0 0 {name=l4 lab=GND}
C {gnd.sym} 1040 210 0 0 {name=l5 lab=GND}
C {lab_pin.sym} 780 100 0 0 {name=p8 lab=inp}
C {lab_pin.sym} 780 120 0 0 {name=p9 lab=inn}
C {lab_pin.sym} 780 140 0 0 {name=p10 lab=vbn}
C {lab_pin.sym} 900 30 0 0 {name=p11 lab=vdd}
C {lab_pin.sym} 1080 120 0 1 {name=p12 lab=out}
C {code_shown.sym} 60 300 0 0 {name=control only_toplevel=false value="
.param vcm=1.65
.control
set num_threads=1
op
let idd_ua = -i(Vdd)*1e6
let vos_mv = (v(inp)-v(inn))*1e3
print idd_ua
print vos_mv
.endc
"}
