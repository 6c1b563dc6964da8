v {xschem version=3.4.7 file_version=1.2
* Bench sizes written by xschem/setsizes.tcl from the SECDA sizes file
}
G {}
K {}
V {}
S {}
E {}
T {padbuf load step} 40 -200 0 0 0.4 0.4 {}
T {100 uA drawn out of voutp from 1 us, rising in 1 ns, which moves the differential output directly.} 40 -160 0 0 0.25 0.25 {}
T {s is voutp - voutn, back within 2 mV of its operating point} 40 -130 0 0 0.25 0.25 {}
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
N 200 200 220 200 {lab=vinp}
N 200 220 220 220 {lab=vinn}
N 200 240 220 240 {lab=vref}
N 200 260 220 260 {lab=ibias}
N 380 200 400 200 {lab=voutp}
N 380 220 400 220 {lab=voutn}
N 300 140 300 160 {lab=vdd}
N 300 320 300 340 {lab=GND}
N 700 230 700 250 {lab=voutp}
N 700 310 700 330 {lab=GND}
N 840 230 840 250 {lab=voutn}
N 840 310 840 330 {lab=GND}
N 980 230 980 250 {lab=voutp}
N 980 310 980 330 {lab=GND}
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
C {padbuf.sym} 300 240 0 0 {name=xdut}
C {lab_pin.sym} 200 200 0 0 {name=p11 lab=vinp}
C {lab_pin.sym} 200 220 0 0 {name=p12 lab=vinn}
C {lab_pin.sym} 200 240 0 0 {name=p13 lab=vref}
C {lab_pin.sym} 200 260 0 0 {name=p14 lab=ibias}
C {lab_pin.sym} 400 200 0 1 {name=p15 lab=voutp}
C {lab_pin.sym} 400 220 0 1 {name=p16 lab=voutn}
C {lab_pin.sym} 300 140 0 1 {name=p17 lab=vdd}
C {gnd.sym} 300 340 0 0 {name=l18 lab=GND}
C {capa.sym} 700 280 0 0 {name=cloadp m=1 value=\{cload\}}
C {lab_pin.sym} 700 230 0 1 {name=p19 lab=voutp}
C {gnd.sym} 700 330 0 0 {name=l20 lab=GND}
C {capa.sym} 840 280 0 0 {name=cloadn m=1 value=\{cload\}}
C {lab_pin.sym} 840 230 0 1 {name=p21 lab=voutn}
C {gnd.sym} 840 330 0 0 {name=l22 lab=GND}
C {isource.sym} 980 280 0 0 {name=Istep value="pulse(0 100u 1u 1n 1n 1 2)"}
C {lab_pin.sym} 980 230 0 1 {name=p23 lab=voutp}
C {gnd.sym} 980 330 0 0 {name=l24 lab=GND}
C {param.sym} 40 520 0 0 {name=iref value=iref=2e-05}
C {param.sym} 240 520 0 0 {name=cload value=cload=5e-12}
C {code_shown.sym} 40 580 0 0 {name=control only_toplevel=false value="tcleval(
.param vcm=1.65
.control
set num_threads=1
tran 1n 10u 0 5n

let s = v(voutp) - v(voutn)
meas tran settle_target find s at=0.5u
let settle_band = 0.002
let settle_from = 1e-6

[measure settle]

* output common mode at the end of the run, less the reference
let vocm = (v(voutp) + v(voutn))/2 - v(vref)
meas tran vocm_end find vocm at=9.99u
let vocm_load_mv = 1e3*vocm_end
print vocm_load_mv

* the common mode's dip after the step, from its level before it
meas tran vocm_before find vocm at=0.5u
meas tran vocm_low min vocm from=1u to=9.99u
let vocm_dip_mv = 1e3*(vocm_low - vocm_before)
print vocm_dip_mv

* and the time until it stays within 2 mV of its level at the end of the run
let vocm_late = (time ge 1e-6)*abs(vocm - vocm_end)
if vecmax(vocm_late) gt 0.002
  meas tran vocm_last when vocm_late=0.002 fall=last
  let vocm_recover_us = 1e6*(vocm_last - 1e-6)
else
  let vocm_recover_us = 0
end
print vocm_recover_us
.endc
)"}
