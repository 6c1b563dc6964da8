v {xschem version=3.4.7 file_version=1.2
* Bench sizes written by xschem/setsizes.tcl from the SECDA sizes file
}
G {}
K {}
V {}
S {}
E {}
T {padbuf start-up} 40 -200 0 0 0.4 0.4 {}
T {vdd ramps from 0 in 1 us. xdut gets its inputs and reference with the supply,} 40 -160 0 0 0.25 0.25 {}
T {xlate 1 us after the ramp ends. Settling counts from the end of the vdd ramp.} 40 -130 0 0 0.25 0.25 {}
N 80 -10 80 10 {lab=vdd}
N 80 70 80 90 {lab=GND}
N 220 -10 220 10 {lab=vdd}
N 220 70 220 90 {lab=ibias}
N 360 -10 360 10 {lab=vdd}
N 360 70 360 90 {lab=ibiaslate}
N 500 -10 500 10 {lab=vin}
N 500 70 500 90 {lab=GND}
N 640 -10 640 10 {lab=vinlate}
N 640 70 640 90 {lab=GND}
N 200 200 220 200 {lab=vin}
N 200 220 220 220 {lab=vin}
N 200 240 220 240 {lab=vin}
N 200 260 220 260 {lab=ibias}
N 380 200 400 200 {lab=voutp}
N 380 220 400 220 {lab=voutn}
N 300 140 300 160 {lab=vdd}
N 300 320 300 340 {lab=GND}
N 200 440 220 440 {lab=vinlate}
N 200 460 220 460 {lab=vinlate}
N 200 480 220 480 {lab=vinlate}
N 200 500 220 500 {lab=ibiaslate}
N 380 440 400 440 {lab=latep}
N 380 460 400 460 {lab=laten}
N 300 380 300 400 {lab=vdd}
N 300 560 300 580 {lab=GND}
N 700 230 700 250 {lab=voutp}
N 700 310 700 330 {lab=GND}
N 840 230 840 250 {lab=voutn}
N 840 310 840 330 {lab=GND}
N 980 230 980 250 {lab=latep}
N 980 310 980 330 {lab=GND}
N 1120 230 1120 250 {lab=laten}
N 1120 310 1120 330 {lab=GND}
C {vsource.sym} 80 40 0 0 {name=Vdd value="pulse(0 \{vdd\} 0 1u 1u 1 2)" savecurrent=false}
C {lab_pin.sym} 80 -10 0 1 {name=p1 lab=vdd}
C {gnd.sym} 80 90 0 0 {name=l2 lab=GND}
C {isource.sym} 220 40 0 0 {name=Iref_src value=\{iref\}}
C {lab_pin.sym} 220 -10 0 1 {name=p3 lab=vdd}
C {lab_pin.sym} 220 90 0 1 {name=p4 lab=ibias}
C {isource.sym} 360 40 0 0 {name=ireflate value="pulse(0 \{iref\} 0 1u 1u 1 2)"}
C {lab_pin.sym} 360 -10 0 1 {name=p5 lab=vdd}
C {lab_pin.sym} 360 90 0 1 {name=p6 lab=ibiaslate}
C {vsource.sym} 500 40 0 0 {name=Vin value="pulse(0 \{vcm\} 0 1u 1u 1 2)" savecurrent=false}
C {lab_pin.sym} 500 -10 0 1 {name=p7 lab=vin}
C {gnd.sym} 500 90 0 0 {name=l8 lab=GND}
C {vsource.sym} 640 40 0 0 {name=Vinlate value="pulse(0 \{vcm\} 2u 1u 1u 1 2)" savecurrent=false}
C {lab_pin.sym} 640 -10 0 1 {name=p9 lab=vinlate}
C {gnd.sym} 640 90 0 0 {name=l10 lab=GND}
C {padbuf.sym} 300 240 0 0 {name=xdut}
C {lab_pin.sym} 200 200 0 0 {name=p11 lab=vin}
C {lab_pin.sym} 200 220 0 0 {name=p12 lab=vin}
C {lab_pin.sym} 200 240 0 0 {name=p13 lab=vin}
C {lab_pin.sym} 200 260 0 0 {name=p14 lab=ibias}
C {lab_pin.sym} 400 200 0 1 {name=p15 lab=voutp}
C {lab_pin.sym} 400 220 0 1 {name=p16 lab=voutn}
C {lab_pin.sym} 300 140 0 1 {name=p17 lab=vdd}
C {gnd.sym} 300 340 0 0 {name=l18 lab=GND}
C {padbuf.sym} 300 480 0 0 {name=xlate}
C {lab_pin.sym} 200 440 0 0 {name=p19 lab=vinlate}
C {lab_pin.sym} 200 460 0 0 {name=p20 lab=vinlate}
C {lab_pin.sym} 200 480 0 0 {name=p21 lab=vinlate}
C {lab_pin.sym} 200 500 0 0 {name=p22 lab=ibiaslate}
C {lab_pin.sym} 400 440 0 1 {name=p23 lab=latep}
C {lab_pin.sym} 400 460 0 1 {name=p24 lab=laten}
C {lab_pin.sym} 300 380 0 1 {name=p25 lab=vdd}
C {gnd.sym} 300 580 0 0 {name=l26 lab=GND}
C {capa.sym} 700 280 0 0 {name=cloadp m=1 value=\{cload\}}
C {lab_pin.sym} 700 230 0 1 {name=p27 lab=voutp}
C {gnd.sym} 700 330 0 0 {name=l28 lab=GND}
C {capa.sym} 840 280 0 0 {name=cloadn m=1 value=\{cload\}}
C {lab_pin.sym} 840 230 0 1 {name=p29 lab=voutn}
C {gnd.sym} 840 330 0 0 {name=l30 lab=GND}
C {capa.sym} 980 280 0 0 {name=clatep m=1 value=\{cload\}}
C {lab_pin.sym} 980 230 0 1 {name=p31 lab=latep}
C {gnd.sym} 980 330 0 0 {name=l32 lab=GND}
C {capa.sym} 1120 280 0 0 {name=claten m=1 value=\{cload\}}
C {lab_pin.sym} 1120 230 0 1 {name=p33 lab=laten}
C {gnd.sym} 1120 330 0 0 {name=l34 lab=GND}
C {param.sym} 40 760 0 0 {name=iref value=iref=2e-05}
C {param.sym} 240 760 0 0 {name=cload value=cload=5e-12}
C {code_shown.sym} 40 820 0 0 {name=control only_toplevel=false value="tcleval(
.param vcm=1.65
.csparam vcm=\{vcm\}
.control
set num_threads=1
tran 2n 10u 0 10n

* s follows whichever output common mode is further from the reference
let on_time = (v(voutp)+v(voutn))/2 - vcm
let late = (v(latep)+v(laten))/2 - vcm
let s = vcm + on_time*(abs(on_time) ge abs(late)) + late*(abs(on_time) lt abs(late))
let settle_target = vcm
let settle_band = 0.02
let settle_from = 1e-6

[measure settle]
.endc
)"}
