v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {padbuf: fully differential unity-gain pad buffer} 0 -400 0 0 0.4 0.4 {}
T {The loops of padbuf_core are closed here: the outputs drive the feedback cell, the sense node the common-mode amplifier and the coupling capacitors the fast sinks} 0 -360 0 0 0.25 0.25 {}
C {ipin.sym} 40 -280 0 0 {name=p1 lab=vinp}
C {ipin.sym} 40 -250 0 0 {name=p2 lab=vinn}
C {opin.sym} 40 -220 0 0 {name=p3 lab=voutp}
C {opin.sym} 40 -190 0 0 {name=p4 lab=voutn}
C {ipin.sym} 40 -160 0 0 {name=p5 lab=vref}
C {ipin.sym} 40 -130 0 0 {name=p6 lab=ibias}
C {iopin.sym} 40 -100 0 1 {name=p7 lab=vdd}
C {iopin.sym} 40 -70 0 1 {name=p8 lab=vss}
C {padbuf_core.sym} 480 -120 0 0 {name=XCORE}
N 360 -180 380 -180 {lab=vinp}
C {lab_pin.sym} 360 -180 0 0 {name=p9 lab=vinp}
N 360 -160 380 -160 {lab=vinn}
C {lab_pin.sym} 360 -160 0 0 {name=p10 lab=vinn}
N 360 -140 380 -140 {lab=voutp}
C {lab_pin.sym} 360 -140 0 0 {name=p11 lab=voutp}
N 360 -120 380 -120 {lab=voutn}
C {lab_pin.sym} 360 -120 0 0 {name=p12 lab=voutn}
N 360 -100 380 -100 {lab=vcm}
C {lab_pin.sym} 360 -100 0 0 {name=p13 lab=vcm}
N 360 -80 380 -80 {lab=vref}
C {lab_pin.sym} 360 -80 0 0 {name=p14 lab=vref}
N 360 -60 380 -60 {lab=ibias}
C {lab_pin.sym} 360 -60 0 0 {name=p15 lab=ibias}
N 580 -180 600 -180 {lab=voutp}
C {lab_pin.sym} 600 -180 0 1 {name=p16 lab=voutp}
N 580 -160 600 -160 {lab=voutn}
C {lab_pin.sym} 600 -160 0 1 {name=p17 lab=voutn}
N 580 -140 600 -140 {lab=vcm}
C {lab_pin.sym} 600 -140 0 1 {name=p18 lab=vcm}
N 580 -100 600 -100 {lab=kf}
C {lab_pin.sym} 600 -100 0 1 {name=p21 lab=kf}
N 580 -80 600 -80 {lab=kf}
C {lab_pin.sym} 600 -80 0 1 {name=p22 lab=kf}
N 480 -240 480 -220 {lab=vdd}
C {lab_pin.sym} 480 -240 0 1 {name=p19 lab=vdd}
N 480 -20 480 0 {lab=vss}
C {lab_pin.sym} 480 0 0 1 {name=p20 lab=vss}
