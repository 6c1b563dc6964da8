v {xschem version=3.4.7 file_version=1.2
* Sizes written by xschem/setsizes.tcl from the SECDA sizes file
}
G {}
K {}
V {}
S {}
E {}
T {cmfb_amp: error amplifier of the pad buffer's common-mode loop} 120 -470 0 0 0.4 0.4 {}
T {Sizes come from SECDA (xschem/setsizes.tcl), do not edit them here} 120 -430 0 0 0.25 0.25 {}
N 120 -360 200 -360 {lab=vdd}
N 200 -360 400 -360 {lab=vdd}
N 200 -360 200 -330 {lab=vdd}
N 400 -360 400 -330 {lab=vdd}
N 120 -300 200 -300 {lab=vdd}
N 400 -300 480 -300 {lab=vdd}
N 240 -300 300 -300 {lab=nd}
N 300 -300 360 -300 {lab=nd}
N 300 -300 300 -250 {lab=nd}
N 200 -250 300 -250 {lab=nd}
N 200 -270 200 -250 {lab=nd}
N 200 -250 200 -210 {lab=nd}
N 400 -270 400 -240 {lab=out}
N 400 -240 400 -210 {lab=out}
N 400 -240 680 -240 {lab=out}
N 120 -180 160 -180 {lab=inn}
N 440 -180 480 -180 {lab=inp}
N 200 -180 400 -180 {lab=vss}
N 200 -150 200 -120 {lab=tail}
N 400 -150 400 -120 {lab=tail}
N 200 -120 300 -120 {lab=tail}
N 300 -120 400 -120 {lab=tail}
N 300 -120 300 -90 {lab=tail}
N 120 -60 260 -60 {lab=vbn}
N 300 -60 380 -60 {lab=vss}
N 300 -30 300 0 {lab=vss}
N 120 0 300 0 {lab=vss}
N 600 -180 600 -160 {lab=lag1}
N 600 -100 600 -80 {lab=lag2}
N 600 -20 600 0 {lab=lag3}
N 600 60 600 80 {lab=lag}
N 600 80 900 80 {lab=lag}
N 700 140 700 160 {lab=vss}
N 900 140 900 160 {lab=vss}
N 700 160 900 160 {lab=vss}
C {ipin.sym} 480 -180 0 1 {name=p1 lab=inp}
C {ipin.sym} 120 -180 0 0 {name=p2 lab=inn}
C {opin.sym} 680 -240 0 0 {name=p3 lab=out}
C {ipin.sym} 120 -60 0 0 {name=p4 lab=vbn}
C {iopin.sym} 120 -360 0 1 {name=p5 lab=vdd}
C {iopin.sym} 120 0 0 1 {name=p6 lab=vss}
C {lab_pin.sym} 120 -300 0 0 {name=p7 lab=vdd}
C {lab_pin.sym} 480 -300 0 1 {name=p8 lab=vdd}
C {lab_pin.sym} 300 -180 0 0 {name=p10 lab=vss}
C {lab_pin.sym} 380 -60 0 1 {name=p11 lab=vss}
C {lab_pin.sym} 200 -250 0 0 {name=p12 lab=nd}
C {lab_pin.sym} 300 -120 0 0 {name=p13 lab=tail}
C {lab_pin.sym} 600 -170 0 0 {name=p14 lab=lag1}
C {lab_pin.sym} 600 -90 0 0 {name=p15 lab=lag2}
C {lab_pin.sym} 600 -10 0 0 {name=p16 lab=lag3}
C {lab_pin.sym} 600 80 0 0 {name=p17 lab=lag}
C {lab_pin.sym} 700 160 0 0 {name=p18 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -300 0 1 {name=M3
l=2u
w=27.3u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -300 0 0 {name=M4
l=2u
w=27.3u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -180 0 0 {name=M1
l=2u
w=35.2u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -180 0 1 {name=M2
l=2u
w=35.2u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -60 0 0 {name=M5
l=4u
w=35.6u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 600 -210 0 0 {name=R1
w=0.5e-6
l=6.64e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 600 -130 0 0 {name=R2
w=0.5e-6
l=6.64e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 600 -50 0 0 {name=R3
w=0.5e-6
l=6.64e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 600 30 0 0 {name=R4
w=0.5e-6
l=6.64e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 700 110 0 0 {name=C1
model=cap_cmim
w=60.85e-6
l=60.85e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 900 110 0 0 {name=C2
model=cap_cmim
w=60.85e-6
l=60.85e-6
m=1
spiceprefix=X
}
