v {xschem version=3.4.7 file_version=1.2
* Bench sizes written by xschem/setsizes.tcl from the SECDA sizes file
}
G {}
K {}
V {}
S {}
E {}
T {padbuf common-mode loop gain} 40 -200 0 0 0.4 0.4 {}
T {The probe breaks the sense node from the common-mode amplifier input, the differential loop and the fast common-mode path stay closed} 40 -160 0 0 0.25 0.25 {}
N 80 -10 80 10 {lab=vdd}
N 80 70 80 90 {lab=GND}
N 220 -10 220 10 {lab=vdd}
N 220 70 220 90 {lab=ibias}
N 360 -10 360 10 {lab=vref}
N 360 70 360 90 {lab=GND}
N 500 -10 500 10 {lab=vinp}
N 500 70 500 90 {lab=GND}
N 640 -10 640 10 {lab=vinn}
N 640 70 640 90 {lab=GND}
N 700 430 700 450 {lab=voutp}
N 700 510 700 530 {lab=GND}
N 840 430 840 450 {lab=voutn}
N 840 510 840 530 {lab=GND}
C {vsource.sym} 80 40 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 80 -10 0 1 {name=p1 lab=vdd}
C {gnd.sym} 80 90 0 0 {name=l2 lab=GND}
C {isource.sym} 220 40 0 0 {name=Iref_src value=\{iref\}}
C {lab_pin.sym} 220 -10 0 1 {name=p3 lab=vdd}
C {lab_pin.sym} 220 90 0 1 {name=p4 lab=ibias}
C {vsource.sym} 360 40 0 0 {name=Vref value=\{vcm\} savecurrent=false}
C {lab_pin.sym} 360 -10 0 1 {name=p5 lab=vref}
C {gnd.sym} 360 90 0 0 {name=l6 lab=GND}
C {vsource.sym} 500 40 0 0 {name=Vinp value=\{vcm\} savecurrent=false}
C {lab_pin.sym} 500 -10 0 1 {name=p7 lab=vinp}
C {gnd.sym} 500 90 0 0 {name=l8 lab=GND}
C {vsource.sym} 640 40 0 0 {name=Vinn value=\{vcm\} savecurrent=false}
C {lab_pin.sym} 640 -10 0 1 {name=p9 lab=vinn}
C {gnd.sym} 640 90 0 0 {name=l10 lab=GND}
C {padbuf_core.sym} 300 240 0 0 {name=xdut}
C {lab_pin.sym} 200 180 0 0 {name=p11 lab=vinp}
C {lab_pin.sym} 200 200 0 0 {name=p12 lab=vinn}
C {lab_pin.sym} 200 220 0 0 {name=p13 lab=voutp}
C {lab_pin.sym} 200 240 0 0 {name=p14 lab=voutn}
C {lab_pin.sym} 200 260 0 0 {name=p15 lab=cmin}
C {lab_pin.sym} 200 280 0 0 {name=p16 lab=vref}
C {lab_pin.sym} 200 300 0 0 {name=p17 lab=ibias}
C {lab_pin.sym} 400 180 0 1 {name=p18 lab=voutp}
C {lab_pin.sym} 400 200 0 1 {name=p19 lab=voutn}
C {lab_pin.sym} 400 220 0 1 {name=p20 lab=vcm}
C {lab_pin.sym} 400 260 0 1 {name=p31 lab=kf}
C {lab_pin.sym} 400 280 0 1 {name=p32 lab=kf}
C {lab_pin.sym} 300 140 0 1 {name=p21 lab=vdd}
C {gnd.sym} 300 340 0 0 {name=l22 lab=GND}
C {tb/loop_probe.sym} 600 220 0 0 {name=probe}
C {lab_pin.sym} 560 220 0 0 {name=p23 lab=vcm}
C {lab_pin.sym} 640 220 0 1 {name=p24 lab=cmin}
C {capa.sym} 700 480 0 0 {name=cloadp m=1 value=\{cload\}}
C {lab_pin.sym} 700 430 0 1 {name=p27 lab=voutp}
C {gnd.sym} 700 530 0 0 {name=l28 lab=GND}
C {capa.sym} 840 480 0 0 {name=cloadn m=1 value=\{cload\}}
C {lab_pin.sym} 840 430 0 1 {name=p29 lab=voutn}
C {gnd.sym} 840 530 0 0 {name=l30 lab=GND}
C {param.sym} 40 620 0 0 {name=iref value=iref=2e-05}
C {param.sym} 240 620 0 0 {name=cload value=cload=5e-12}
C {code_shown.sym} 40 680 0 0 {name=control only_toplevel=false value="tcleval(
.param vcm=1.65
.control
set num_threads=1
[measure tian]
[measure loop_margin]
.endc
)"}
