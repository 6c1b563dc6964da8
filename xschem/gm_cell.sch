v {xschem version=3.4.7 file_version=1.2
* Sizes written by xschem/setsizes.tcl from the SECDA sizes file
}
G {}
K {}
V {}
S {}
E {}
T {gm_cell: transconductor of the pad buffer, two unbalanced pairs with crossed outputs} 160 -470 0 0 0.4 0.4 {}
T {Sizes come from SECDA (xschem/setsizes.tcl), do not edit them here} 160 -430 0 0 0.25 0.25 {}
T {pair A} 300 -300 0 0 0.3 0.3 {}
T {pair B} 780 -300 0 0 0.3 0.3 {}
N 180 -200 220 -200 {lab=inp}
N 460 -200 500 -200 {lab=inn}
N 260 -200 420 -200 {lab=vss}
N 260 -260 260 -230 {lab=outp}
N 420 -260 420 -230 {lab=outn}
N 260 -170 260 -140 {lab=sa}
N 420 -170 420 -140 {lab=sa}
N 260 -140 340 -140 {lab=sa}
N 340 -140 420 -140 {lab=sa}
N 340 -140 340 -110 {lab=sa}
N 260 -80 300 -80 {lab=vbn}
N 340 -80 380 -80 {lab=vss}
N 340 -50 340 -20 {lab=vss}
N 660 -200 700 -200 {lab=inn}
N 940 -200 980 -200 {lab=inp}
N 740 -200 900 -200 {lab=vss}
N 740 -260 740 -230 {lab=outn}
N 900 -260 900 -230 {lab=outp}
N 740 -170 740 -140 {lab=sb}
N 900 -170 900 -140 {lab=sb}
N 740 -140 820 -140 {lab=sb}
N 820 -140 900 -140 {lab=sb}
N 820 -140 820 -110 {lab=sb}
N 740 -80 780 -80 {lab=vbn}
N 820 -80 860 -80 {lab=vss}
N 820 -50 820 -20 {lab=vss}
C {ipin.sym} 40 -380 0 0 {name=p1 lab=inp}
C {ipin.sym} 40 -340 0 0 {name=p2 lab=inn}
C {opin.sym} 100 -380 0 0 {name=p3 lab=outp}
C {opin.sym} 100 -340 0 0 {name=p4 lab=outn}
C {ipin.sym} 40 -300 0 0 {name=p5 lab=vbn}
C {iopin.sym} 40 -260 0 1 {name=p6 lab=vss}
C {lab_pin.sym} 180 -200 0 0 {name=p7 lab=inp}
C {lab_pin.sym} 500 -200 0 1 {name=p8 lab=inn}
C {lab_pin.sym} 340 -200 0 0 {name=p9 lab=vss}
C {lab_pin.sym} 260 -260 0 0 {name=p10 lab=outp}
C {lab_pin.sym} 420 -260 0 1 {name=p11 lab=outn}
C {lab_pin.sym} 300 -140 0 0 {name=p12 lab=sa}
C {lab_pin.sym} 260 -80 0 0 {name=p13 lab=vbn}
C {lab_pin.sym} 380 -80 0 1 {name=p14 lab=vss}
C {lab_pin.sym} 340 -20 0 0 {name=p15 lab=vss}
C {lab_pin.sym} 660 -200 0 0 {name=p16 lab=inn}
C {lab_pin.sym} 980 -200 0 1 {name=p17 lab=inp}
C {lab_pin.sym} 820 -200 0 0 {name=p18 lab=vss}
C {lab_pin.sym} 740 -260 0 0 {name=p19 lab=outn}
C {lab_pin.sym} 900 -260 0 1 {name=p20 lab=outp}
C {lab_pin.sym} 780 -140 0 0 {name=p21 lab=sb}
C {lab_pin.sym} 740 -80 0 0 {name=p22 lab=vbn}
C {lab_pin.sym} 860 -80 0 1 {name=p23 lab=vss}
C {lab_pin.sym} 820 -20 0 0 {name=p24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -200 0 0 {name=M1
l=4u
w=40.5u
ng=18
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -200 0 1 {name=M2
l=4u
w=4.5u
ng=2
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -80 0 0 {name=M5
l=3u
w=1200u
ng=240
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -200 0 0 {name=M3
l=4u
w=40.5u
ng=18
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -200 0 1 {name=M4
l=4u
w=4.5u
ng=2
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -80 0 0 {name=M6
l=3u
w=1200u
ng=240
model=sg13_hv_nmos
spiceprefix=X
}
