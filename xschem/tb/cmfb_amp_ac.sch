v {xschem version=3.4.7 file_version=1.2
* Bench sizes written by xschem/setsizes.tcl from the SECDA sizes file
}
G {}
K {}
V {}
S {}
E {}
T {cmfb_amp open-loop gain at its load} 60 -60 0 0 0.4 0.4 {}
T {Bservo sets the operating point through Rservo and Cservo (corner 1.6e-13 Hz), so the sweep from 1 Hz sees the open loop} 60 -20 0 0 0.25 0.25 {}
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
N 500 80 500 110 {lab=servo}
N 500 170 500 200 {lab=inn}
N 500 80 700 80 {lab=servo}
N 760 80 800 80 {lab=hold}
N 800 80 860 80 {lab=hold}
N 800 50 800 80 {lab=hold}
N 800 80 800 110 {lab=hold}
N 800 170 800 200 {lab=inn}
N 920 80 960 80 {lab=inp}
N 1080 100 1120 100 {lab=inp}
N 1080 120 1120 120 {lab=inn}
N 1080 140 1120 140 {lab=vbn}
N 1200 30 1200 60 {lab=vdd}
N 1200 180 1200 210 {lab=GND}
N 1280 120 1380 120 {lab=out}
N 1340 180 1340 210 {lab=GND}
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
C {lab_pin.sym} 500 80 0 0 {name=p6 lab=servo}
C {lab_pin.sym} 500 200 0 0 {name=p7 lab=inn}
C {res.sym} 730 80 1 0 {name=Rservo
value=1G
footprint=1206
device=resistor
m=1}
C {capa.sym} 800 140 0 0 {name=Cservo
m=1
value=1k
footprint=1206
device="ceramic capacitor"}
C {vsource.sym} 890 80 1 0 {name=Vac value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 800 50 0 0 {name=p13 lab=hold}
C {lab_pin.sym} 800 200 0 0 {name=p14 lab=inn}
C {lab_pin.sym} 960 80 0 1 {name=p15 lab=inp}
C {cmfb_amp.sym} 1200 120 0 0 {name=xdut}
C {capa.sym} 1340 150 0 0 {name=cload
m=1
value=3e-13
footprint=1206
device="ceramic capacitor"}
C {gnd.sym} 1200 210 0 0 {name=l4 lab=GND}
C {gnd.sym} 1340 210 0 0 {name=l5 lab=GND}
C {lab_pin.sym} 1080 100 0 0 {name=p8 lab=inp}
C {lab_pin.sym} 1080 120 0 0 {name=p9 lab=inn}
C {lab_pin.sym} 1080 140 0 0 {name=p10 lab=vbn}
C {lab_pin.sym} 1200 30 0 0 {name=p11 lab=vdd}
C {lab_pin.sym} 1380 120 0 1 {name=p12 lab=out}
C {code_shown.sym} 60 300 0 0 {name=control only_toplevel=false value="
.param vcm=1.65
.control
set num_threads=1
ac dec 50 1 1e9
meas ac dc_gain_db find vdb(out) at=10
let corner_db = dc_gain_db - 3
meas ac bw_hz when vdb(out)=$&corner_db fall=1
let bw_mhz = bw_hz/1e6
print bw_mhz
.endc
"}
