v {xschem version=3.4.7 file_version=1.2
* Bench sizes written by xschem/setsizes.tcl from the SECDA sizes file
}
G {}
K {}
V {}
S {}
E {}
T {padbuf operating point} 40 -200 0 0 0.4 0.4 {}
T {A transient from both outputs held at 0 V by .ic looks for a second stable state} 40 -160 0 0 0.25 0.25 {}
T {vocm_err_mv is the larger of the two common-mode errors} 40 -130 0 0 0.25 0.25 {}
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
C {param.sym} 40 520 0 0 {name=iref value=iref=2e-05}
C {param.sym} 240 520 0 0 {name=cload value=cload=5e-12}
C {code_shown.sym} 40 580 0 0 {name=control only_toplevel=false value="
.param vcm=1.65
.ic v(voutp)=0 v(voutn)=0

* From 0 V Newton fails at every corner, and gmin and source stepping often fail on the
* way through the start-up region, which leaves ngspice's transient fallback. The seeds
* are the DC levels of the pad buffer page (SECDA at tt), those set by a PMOS taken down
* from vdd. The sense node vcm gets none, since the transient below holds the outputs at 0 V.
.nodeset v(ibias)=1.552 v(xdut.xcore.vbt)=0.614 v(xdut.xcore.nl)=0.614 v(xdut.xcore.vbp)=\{vdd-0.864\}
+ v(xdut.xcore.vbs)=0.799 v(xdut.xcore.kf)=0.799 v(xdut.xcore.vbc)=0.799
+ v(xdut.xcore.xin.sa)=0.488 v(xdut.xcore.xin.sb)=0.488 v(xdut.xcore.xfb.sa)=0.488 v(xdut.xcore.xfb.sb)=0.488
+ v(xdut.xcore.xp)=\{vdd-0.818\} v(xdut.xcore.xn)=\{vdd-0.818\}
+ v(xdut.xcore.cmo)=\{vdd-0.870\} v(xdut.xcore.xcm.nd)=\{vdd-0.865\} v(xdut.xcore.xcm.tail)=0.771
+ v(xdut.xcore.gs)=0.126 v(voutp)=\{vcm\} v(voutn)=\{vcm\}
.control
set num_threads=1
op
let idd_ma = -i(Vdd)*1e3
let vos_mv = (v(voutp)-v(voutn))*1e3
let error_op = ((v(voutp)+v(voutn))/2 - v(vref))*1e3
set op_plot = $curplot

* second state: .nodeset only seeds Newton and can fall back to the usual state, so we
* release the outputs from 0 V in a transient instead
tran 10n 10u 0 20n
let last = length(time) - 1
let error_low = ((v(voutp)[last]+v(voutn)[last])/2 - v(vref)[last])*1e3
let error_op = \{$op_plot\}.error_op
let idd_ma = \{$op_plot\}.idd_ma
let vos_mv = \{$op_plot\}.vos_mv
let vocm_err_mv = error_op
if abs(error_low) > abs(error_op)
  let vocm_err_mv = error_low
end
print idd_ma
print vocm_err_mv
print vos_mv
.endc
"}
