v {xschem version=3.4.7 file_version=1.2
* Sizes written by xschem/setsizes.tcl from the SECDA sizes file
}
G {}
K {}
V {}
S {}
E {}
T {padbuf_core: pad buffer with its feedback and common-mode sense inputs brought out} 0 -1000 0 0 0.4 0.4 {}
T {Sizes come from SECDA (xschem/setsizes.tcl), do not edit them here} 0 -960 0 0 0.25 0.25 {}
T {bias} 300 -900 0 0 0.3 0.3 {}
T {input and feedback transconductors, common-mode amplifier} 300 -480 0 0 0.3 0.3 {}
T {first-stage loads: halves gated by xp and xn, so they load the common mode only, and the steered loads} 300 -220 0 0 0.3 0.3 {}
T {output drivers and sinks} 300 20 0 0 0.3 0.3 {}
T {Miller compensation and feedforward} 840 20 0 0 0.3 0.3 {}
T {common-mode sense} 300 420 0 0 0.3 0.3 {}
T {start-up guard} 1160 420 0 0 0.3 0.3 {}
T {fast common-mode path} 1760 20 0 0 0.3 0.3 {}
N 320 -760 340 -760 {lab=ibias}
N 380 -790 420 -790 {lab=ibias}
N 380 -730 420 -730 {lab=vbt}
N 380 -760 400 -760 {lab=vss}
N 320 -600 340 -600 {lab=vbt}
N 380 -630 420 -630 {lab=vbt}
N 380 -570 400 -570 {lab=vss}
N 400 -570 420 -570 {lab=vss}
N 380 -600 400 -600 {lab=vss}
N 400 -600 400 -570 {lab=vss}
N 560 -760 580 -760 {lab=ibias}
N 620 -790 660 -790 {lab=vbp}
N 620 -730 660 -730 {lab=nl}
N 620 -760 640 -760 {lab=vss}
N 560 -600 580 -600 {lab=vbt}
N 620 -630 660 -630 {lab=nl}
N 620 -570 640 -570 {lab=vss}
N 640 -570 660 -570 {lab=vss}
N 620 -600 640 -600 {lab=vss}
N 640 -600 640 -570 {lab=vss}
N 800 -760 820 -760 {lab=vbp}
N 860 -790 880 -790 {lab=vdd}
N 880 -790 900 -790 {lab=vdd}
N 860 -730 900 -730 {lab=vbp}
N 860 -760 880 -760 {lab=vdd}
N 880 -790 880 -760 {lab=vdd}
N 1040 -760 1060 -760 {lab=vbp}
N 1100 -790 1120 -790 {lab=vdd}
N 1120 -790 1140 -790 {lab=vdd}
N 1100 -730 1140 -730 {lab=vbc}
N 1100 -760 1120 -760 {lab=vdd}
N 1120 -790 1120 -760 {lab=vdd}
N 1040 -600 1060 -600 {lab=vbc}
N 1100 -630 1140 -630 {lab=vbc}
N 1100 -570 1120 -570 {lab=vss}
N 1120 -570 1140 -570 {lab=vss}
N 1100 -600 1120 -600 {lab=vss}
N 1120 -600 1120 -570 {lab=vss}
N 1280 -760 1300 -760 {lab=vbp}
N 1340 -790 1360 -790 {lab=vdd}
N 1360 -790 1380 -790 {lab=vdd}
N 1340 -730 1380 -730 {lab=vbs}
N 1340 -760 1360 -760 {lab=vdd}
N 1360 -790 1360 -760 {lab=vdd}
N 1280 -600 1300 -600 {lab=vbs}
N 1340 -630 1380 -630 {lab=vbs}
N 1340 -570 1360 -570 {lab=vss}
N 1360 -570 1380 -570 {lab=vss}
N 1340 -600 1360 -600 {lab=vss}
N 1360 -600 1360 -570 {lab=vss}
N 340 -400 360 -400 {lab=vinp}
N 340 -380 360 -380 {lab=vinn}
N 340 -360 360 -360 {lab=vbt}
N 520 -400 540 -400 {lab=xp}
N 520 -360 540 -360 {lab=xn}
N 440 -320 440 -300 {lab=vss}
N 660 -400 680 -400 {lab=fbp}
N 660 -380 680 -380 {lab=fbn}
N 660 -360 680 -360 {lab=vbt}
N 840 -400 860 -400 {lab=xn}
N 840 -360 860 -360 {lab=xp}
N 760 -320 760 -300 {lab=vss}
N 980 -400 1000 -400 {lab=cmin}
N 980 -380 1000 -380 {lab=vref}
N 980 -360 1000 -360 {lab=vbc}
N 1160 -380 1180 -380 {lab=cmo}
N 1080 -460 1080 -440 {lab=vdd}
N 1080 -320 1080 -300 {lab=vss}
N 1760 -120 1780 -120 {lab=xn}
N 1820 -150 1840 -150 {lab=vdd}
N 1840 -150 1860 -150 {lab=vdd}
N 1820 -90 1860 -90 {lab=xn}
N 1820 -120 1840 -120 {lab=vdd}
N 1840 -150 1840 -120 {lab=vdd}
N 2000 -120 2020 -120 {lab=xp}
N 2060 -150 2080 -150 {lab=vdd}
N 2080 -150 2100 -150 {lab=vdd}
N 2060 -90 2100 -90 {lab=xn}
N 2060 -120 2080 -120 {lab=vdd}
N 2080 -150 2080 -120 {lab=vdd}
N 320 -120 340 -120 {lab=xp}
N 380 -150 400 -150 {lab=vdd}
N 400 -150 420 -150 {lab=vdd}
N 380 -90 420 -90 {lab=xp}
N 380 -120 400 -120 {lab=vdd}
N 400 -150 400 -120 {lab=vdd}
N 560 -120 580 -120 {lab=xn}
N 620 -150 640 -150 {lab=vdd}
N 640 -150 660 -150 {lab=vdd}
N 620 -90 660 -90 {lab=xp}
N 620 -120 640 -120 {lab=vdd}
N 640 -150 640 -120 {lab=vdd}
N 800 -120 820 -120 {lab=cmo}
N 860 -150 880 -150 {lab=vdd}
N 880 -150 900 -150 {lab=vdd}
N 860 -90 900 -90 {lab=xp}
N 860 -120 880 -120 {lab=vdd}
N 880 -150 880 -120 {lab=vdd}
N 1040 -120 1060 -120 {lab=cmo}
N 1100 -150 1120 -150 {lab=vdd}
N 1120 -150 1140 -150 {lab=vdd}
N 1100 -90 1140 -90 {lab=xn}
N 1100 -120 1120 -120 {lab=vdd}
N 1120 -150 1120 -120 {lab=vdd}
N 320 120 340 120 {lab=xp}
N 380 90 400 90 {lab=vdd}
N 400 90 420 90 {lab=vdd}
N 380 150 420 150 {lab=voutp}
N 380 120 400 120 {lab=vdd}
N 400 90 400 120 {lab=vdd}
N 560 120 580 120 {lab=xn}
N 620 90 640 90 {lab=vdd}
N 640 90 660 90 {lab=vdd}
N 620 150 660 150 {lab=voutn}
N 620 120 640 120 {lab=vdd}
N 640 90 640 120 {lab=vdd}
N 320 280 340 280 {lab=vbs}
N 380 250 420 250 {lab=voutp}
N 380 310 400 310 {lab=vss}
N 400 310 420 310 {lab=vss}
N 380 280 400 280 {lab=vss}
N 400 280 400 310 {lab=vss}
N 560 280 580 280 {lab=vbs}
N 620 250 660 250 {lab=voutn}
N 620 310 640 310 {lab=vss}
N 640 310 660 310 {lab=vss}
N 620 280 640 280 {lab=vss}
N 640 280 640 310 {lab=vss}
N 880 80 880 100 {lab=xp}
N 880 160 880 200 {lab=zp}
N 880 260 880 280 {lab=voutp}
N 1040 80 1040 100 {lab=xn}
N 1040 160 1040 200 {lab=zn}
N 1040 260 1040 280 {lab=voutn}
N 1200 130 1200 150 {lab=vinn}
N 1200 210 1200 230 {lab=xp}
N 1360 130 1360 150 {lab=vinp}
N 1360 210 1360 230 {lab=xn}
N 360 470 360 490 {lab=voutp}
N 360 550 360 570 {lab=sp1}
N 360 630 360 650 {lab=sp2}
N 360 710 360 730 {lab=sp3}
N 360 790 360 810 {lab=vcm}
N 600 470 600 490 {lab=voutn}
N 600 550 600 570 {lab=sn1}
N 600 630 600 650 {lab=sn2}
N 600 710 600 730 {lab=sn3}
N 600 790 600 810 {lab=vcm}
N 840 590 840 610 {lab=voutp}
N 840 670 840 690 {lab=vcm}
N 1000 590 1000 610 {lab=voutn}
N 1000 670 1000 690 {lab=vcm}
N 1200 520 1220 520 {lab=vbp}
N 1260 490 1280 490 {lab=vdd}
N 1280 490 1300 490 {lab=vdd}
N 1260 550 1300 550 {lab=gs}
N 1260 520 1280 520 {lab=vdd}
N 1280 490 1280 520 {lab=vdd}
N 1200 680 1220 680 {lab=cmin}
N 1260 650 1300 650 {lab=gs}
N 1260 710 1280 710 {lab=vss}
N 1280 710 1300 710 {lab=vss}
N 1260 680 1280 680 {lab=vss}
N 1280 680 1280 710 {lab=vss}
N 1440 520 1460 520 {lab=gs}
N 1500 490 1540 490 {lab=xp}
N 1500 550 1520 550 {lab=vss}
N 1520 550 1540 550 {lab=vss}
N 1500 520 1520 520 {lab=vss}
N 1520 520 1520 550 {lab=vss}
N 1440 680 1460 680 {lab=gs}
N 1500 650 1540 650 {lab=xn}
N 1500 710 1520 710 {lab=vss}
N 1520 710 1540 710 {lab=vss}
N 1500 680 1520 680 {lab=vss}
N 1520 680 1520 710 {lab=vss}
N 1760 120 1780 120 {lab=kf}
N 1820 90 1860 90 {lab=voutp}
N 1820 150 1840 150 {lab=vss}
N 1840 150 1860 150 {lab=vss}
N 1820 120 1840 120 {lab=vss}
N 1840 120 1840 150 {lab=vss}
N 2000 120 2020 120 {lab=kf}
N 2060 90 2100 90 {lab=voutn}
N 2060 150 2080 150 {lab=vss}
N 2080 150 2100 150 {lab=vss}
N 2060 120 2080 120 {lab=vss}
N 2080 120 2080 150 {lab=vss}
N 1760 300 1780 300 {lab=gs}
N 1820 270 1860 270 {lab=kf}
N 1820 330 1860 330 {lab=vbs}
N 1820 300 1860 300 {lab=vss}
N 2280 70 2280 90 {lab=vbs}
N 2280 150 2280 170 {lab=kf_mid}
N 2280 230 2280 250 {lab=kf}
N 1800 470 1800 490 {lab=voutp}
N 1800 550 1800 570 {lab=fcap}
N 2040 470 2040 490 {lab=voutn}
N 2040 550 2040 570 {lab=fcap}
C {ipin.sym} 40 -880 0 0 {name=p1 lab=vinp}
C {ipin.sym} 40 -850 0 0 {name=p2 lab=vinn}
C {opin.sym} 40 -820 0 0 {name=p3 lab=voutp}
C {opin.sym} 40 -790 0 0 {name=p4 lab=voutn}
C {ipin.sym} 40 -760 0 0 {name=p5 lab=fbp}
C {ipin.sym} 40 -730 0 0 {name=p6 lab=fbn}
C {opin.sym} 40 -700 0 0 {name=p7 lab=vcm}
C {ipin.sym} 40 -670 0 0 {name=p8 lab=cmin}
C {ipin.sym} 40 -640 0 0 {name=p9 lab=vref}
C {ipin.sym} 40 -610 0 0 {name=p10 lab=ibias}
C {iopin.sym} 40 -580 0 1 {name=p11 lab=vdd}
C {iopin.sym} 40 -550 0 1 {name=p12 lab=vss}
C {iopin.sym} 40 -520 0 1 {name=p126 lab=fcap}
C {iopin.sym} 40 -490 0 1 {name=p127 lab=kf}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -760 0 0 {name=MB2
l=1u
w=12.45u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -760 0 0 {name=p13 lab=ibias}
C {lab_pin.sym} 420 -790 0 1 {name=p14 lab=ibias}
C {lab_pin.sym} 420 -730 0 1 {name=p15 lab=vbt}
C {lab_pin.sym} 400 -760 0 1 {name=p16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -600 0 0 {name=MB1
l=3u
w=240u
ng=48
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -600 0 0 {name=p17 lab=vbt}
C {lab_pin.sym} 420 -630 0 1 {name=p18 lab=vbt}
C {lab_pin.sym} 420 -570 0 1 {name=p19 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -760 0 0 {name=MB4
l=1u
w=12.45u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 560 -760 0 0 {name=p20 lab=ibias}
C {lab_pin.sym} 660 -790 0 1 {name=p21 lab=vbp}
C {lab_pin.sym} 660 -730 0 1 {name=p22 lab=nl}
C {lab_pin.sym} 640 -760 0 1 {name=p23 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -600 0 0 {name=MB3
l=3u
w=240u
ng=48
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 560 -600 0 0 {name=p24 lab=vbt}
C {lab_pin.sym} 660 -630 0 1 {name=p25 lab=nl}
C {lab_pin.sym} 660 -570 0 1 {name=p26 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -760 0 0 {name=MB5
l=2u
w=54.45u
ng=11
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 -760 0 0 {name=p27 lab=vbp}
C {lab_pin.sym} 900 -790 0 1 {name=p28 lab=vdd}
C {lab_pin.sym} 900 -730 0 1 {name=p29 lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -760 0 0 {name=MB6
l=2u
w=54.45u
ng=11
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 -760 0 0 {name=p30 lab=vbp}
C {lab_pin.sym} 1140 -790 0 1 {name=p31 lab=vdd}
C {lab_pin.sym} 1140 -730 0 1 {name=p32 lab=vbc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -600 0 0 {name=MB7
l=4u
w=35.6u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 -600 0 0 {name=p33 lab=vbc}
C {lab_pin.sym} 1140 -630 0 1 {name=p34 lab=vbc}
C {lab_pin.sym} 1140 -570 0 1 {name=p35 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -760 0 0 {name=MB8
l=2u
w=31.15u
ng=7
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -760 0 0 {name=p36 lab=vbp}
C {lab_pin.sym} 1380 -790 0 1 {name=p37 lab=vdd}
C {lab_pin.sym} 1380 -730 0 1 {name=p38 lab=vbs}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 -600 0 0 {name=MB9
l=4u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -600 0 0 {name=p39 lab=vbs}
C {lab_pin.sym} 1380 -630 0 1 {name=p40 lab=vbs}
C {lab_pin.sym} 1380 -570 0 1 {name=p41 lab=vss}
C {gm_cell.sym} 440 -380 0 0 {name=XIN}
C {lab_pin.sym} 340 -400 0 0 {name=p42 lab=vinp}
C {lab_pin.sym} 340 -380 0 0 {name=p43 lab=vinn}
C {lab_pin.sym} 340 -360 0 0 {name=p44 lab=vbt}
C {lab_pin.sym} 540 -400 0 1 {name=p45 lab=xp}
C {lab_pin.sym} 540 -360 0 1 {name=p46 lab=xn}
C {lab_pin.sym} 440 -300 0 1 {name=p47 lab=vss}
C {gm_cell.sym} 760 -380 0 0 {name=XFB}
C {lab_pin.sym} 660 -400 0 0 {name=p48 lab=fbp}
C {lab_pin.sym} 660 -380 0 0 {name=p49 lab=fbn}
C {lab_pin.sym} 660 -360 0 0 {name=p50 lab=vbt}
C {lab_pin.sym} 860 -400 0 1 {name=p51 lab=xn}
C {lab_pin.sym} 860 -360 0 1 {name=p52 lab=xp}
C {lab_pin.sym} 760 -300 0 1 {name=p53 lab=vss}
C {cmfb_amp.sym} 1080 -380 0 0 {name=XCM}
C {lab_pin.sym} 980 -400 0 0 {name=p54 lab=cmin}
C {lab_pin.sym} 980 -380 0 0 {name=p55 lab=vref}
C {lab_pin.sym} 980 -360 0 0 {name=p56 lab=vbc}
C {lab_pin.sym} 1180 -380 0 1 {name=p57 lab=cmo}
C {lab_pin.sym} 1080 -460 0 1 {name=p58 lab=vdd}
C {lab_pin.sym} 1080 -300 0 1 {name=p59 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -120 0 0 {name=ML1
l=0.45u
w=40.5u
ng=9
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -120 0 0 {name=p60 lab=xp}
C {lab_pin.sym} 420 -150 0 1 {name=p61 lab=vdd}
C {lab_pin.sym} 420 -90 0 1 {name=p62 lab=xp}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -120 0 0 {name=ML2
l=0.45u
w=40.5u
ng=9
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 560 -120 0 0 {name=p63 lab=xn}
C {lab_pin.sym} 660 -150 0 1 {name=p64 lab=vdd}
C {lab_pin.sym} 660 -90 0 1 {name=p65 lab=xp}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -120 0 0 {name=MS1
l=2u
w=137.2u
ng=28
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 -120 0 0 {name=p66 lab=cmo}
C {lab_pin.sym} 900 -150 0 1 {name=p67 lab=vdd}
C {lab_pin.sym} 900 -90 0 1 {name=p68 lab=xp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -120 0 0 {name=MS2
l=2u
w=137.2u
ng=28
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 -120 0 0 {name=p69 lab=cmo}
C {lab_pin.sym} 1140 -150 0 1 {name=p70 lab=vdd}
C {lab_pin.sym} 1140 -90 0 1 {name=p71 lab=xn}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 120 0 0 {name=MD1
l=0.45u
w=185u
ng=37
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 120 0 0 {name=p72 lab=xp}
C {lab_pin.sym} 420 90 0 1 {name=p73 lab=vdd}
C {lab_pin.sym} 420 150 0 1 {name=p74 lab=voutp}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 120 0 0 {name=MD2
l=0.45u
w=185u
ng=37
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 560 120 0 0 {name=p75 lab=xn}
C {lab_pin.sym} 660 90 0 1 {name=p76 lab=vdd}
C {lab_pin.sym} 660 150 0 1 {name=p77 lab=voutn}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 280 0 0 {name=MK1
l=4u
w=185u
ng=37
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 280 0 0 {name=p78 lab=vbs}
C {lab_pin.sym} 420 250 0 1 {name=p79 lab=voutp}
C {lab_pin.sym} 420 310 0 1 {name=p80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 280 0 0 {name=MK2
l=4u
w=185u
ng=37
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 560 280 0 0 {name=p81 lab=vbs}
C {lab_pin.sym} 660 250 0 1 {name=p82 lab=voutn}
C {lab_pin.sym} 660 310 0 1 {name=p83 lab=vss}
C {sg13g2_pr/rppd.sym} 880 130 0 0 {name=RZ1
w=1e-6
l=17.62e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 880 80 0 1 {name=p84 lab=xp}
C {lab_pin.sym} 880 180 0 1 {name=p85 lab=zp}
C {sg13g2_pr/cap_cmim.sym} 880 230 0 0 {name=CC1
model=cap_cmim
w=23.7e-6
l=23.7e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 880 280 0 1 {name=p86 lab=voutp}
C {sg13g2_pr/rppd.sym} 1040 130 0 0 {name=RZ2
w=1e-6
l=17.62e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 80 0 1 {name=p87 lab=xn}
C {lab_pin.sym} 1040 180 0 1 {name=p88 lab=zn}
C {sg13g2_pr/cap_cmim.sym} 1040 230 0 0 {name=CC2
model=cap_cmim
w=23.7e-6
l=23.7e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1040 280 0 1 {name=p89 lab=voutn}
C {sg13g2_pr/cap_cmim.sym} 1200 180 0 0 {name=CF1
model=cap_cmim
w=21.8e-6
l=21.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 130 0 1 {name=p90 lab=vinn}
C {lab_pin.sym} 1200 230 0 1 {name=p91 lab=xp}
C {sg13g2_pr/cap_cmim.sym} 1360 180 0 0 {name=CF2
model=cap_cmim
w=21.8e-6
l=21.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1360 130 0 1 {name=p92 lab=vinp}
C {lab_pin.sym} 1360 230 0 1 {name=p93 lab=xn}
C {lab_pin.sym} 360 470 0 1 {name=p94 lab=voutp}
C {sg13g2_pr/rppd.sym} 360 520 0 0 {name=RS1
w=0.5e-6
l=457.21e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 360 560 0 1 {name=p95 lab=sp1}
C {sg13g2_pr/rppd.sym} 360 600 0 0 {name=RS2
w=0.5e-6
l=457.21e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 360 640 0 1 {name=p96 lab=sp2}
C {sg13g2_pr/rppd.sym} 360 680 0 0 {name=RS3
w=0.5e-6
l=457.21e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 360 720 0 1 {name=p97 lab=sp3}
C {sg13g2_pr/rppd.sym} 360 760 0 0 {name=RS4
w=0.5e-6
l=457.21e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 360 810 0 1 {name=p98 lab=vcm}
C {lab_pin.sym} 600 470 0 1 {name=p99 lab=voutn}
C {sg13g2_pr/rppd.sym} 600 520 0 0 {name=RS5
w=0.5e-6
l=457.21e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 560 0 1 {name=p100 lab=sn1}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RS6
w=0.5e-6
l=457.21e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 640 0 1 {name=p101 lab=sn2}
C {sg13g2_pr/rppd.sym} 600 680 0 0 {name=RS7
w=0.5e-6
l=457.21e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 720 0 1 {name=p102 lab=sn3}
C {sg13g2_pr/rppd.sym} 600 760 0 0 {name=RS8
w=0.5e-6
l=457.21e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 810 0 1 {name=p103 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 840 640 0 0 {name=CS1
model=cap_cmim
w=13.9e-6
l=13.9e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 840 590 0 1 {name=p104 lab=voutp}
C {lab_pin.sym} 840 690 0 1 {name=p105 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1000 640 0 0 {name=CS2
model=cap_cmim
w=13.9e-6
l=13.9e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 590 0 1 {name=p106 lab=voutn}
C {lab_pin.sym} 1000 690 0 1 {name=p107 lab=vcm}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 520 0 0 {name=MG4
l=2u
w=2.7u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1200 520 0 0 {name=p108 lab=vbp}
C {lab_pin.sym} 1300 490 0 1 {name=p109 lab=vdd}
C {lab_pin.sym} 1300 550 0 1 {name=p110 lab=gs}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 680 0 0 {name=MG3
l=8u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1200 680 0 0 {name=p111 lab=cmin}
C {lab_pin.sym} 1300 650 0 1 {name=p112 lab=gs}
C {lab_pin.sym} 1300 710 0 1 {name=p113 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 520 0 0 {name=MG1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1440 520 0 0 {name=p114 lab=gs}
C {lab_pin.sym} 1540 490 0 1 {name=p115 lab=xp}
C {lab_pin.sym} 1540 550 0 1 {name=p116 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 680 0 0 {name=MG2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1440 680 0 0 {name=p117 lab=gs}
C {lab_pin.sym} 1540 650 0 1 {name=p118 lab=xn}
C {lab_pin.sym} 1540 710 0 1 {name=p119 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -120 0 0 {name=ML3
l=0.45u
w=40.5u
ng=9
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1760 -120 0 0 {name=p120 lab=xn}
C {lab_pin.sym} 1860 -150 0 1 {name=p121 lab=vdd}
C {lab_pin.sym} 1860 -90 0 1 {name=p122 lab=xn}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 -120 0 0 {name=ML4
l=0.45u
w=40.5u
ng=9
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2000 -120 0 0 {name=p123 lab=xp}
C {lab_pin.sym} 2100 -150 0 1 {name=p124 lab=vdd}
C {lab_pin.sym} 2100 -90 0 1 {name=p125 lab=xn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 120 0 0 {name=MF1
l=2u
w=220.5u
ng=45
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1760 120 0 0 {name=p128 lab=kf}
C {lab_pin.sym} 1860 90 0 1 {name=p129 lab=voutp}
C {lab_pin.sym} 1860 150 0 1 {name=p130 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 120 0 0 {name=MF2
l=2u
w=220.5u
ng=45
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2000 120 0 0 {name=p131 lab=kf}
C {lab_pin.sym} 2100 90 0 1 {name=p132 lab=voutn}
C {lab_pin.sym} 2100 150 0 1 {name=p133 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=MG5
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1760 300 0 0 {name=p134 lab=gs}
C {lab_pin.sym} 1860 270 0 1 {name=p135 lab=kf}
C {lab_pin.sym} 1860 300 0 1 {name=p136 lab=vss}
C {lab_pin.sym} 1860 330 0 1 {name=p137 lab=vbs}
C {lab_pin.sym} 2280 70 0 1 {name=p138 lab=vbs}
C {sg13g2_pr/rppd.sym} 2280 120 0 0 {name=RF1
w=0.5e-6
l=45.52e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2280 160 0 1 {name=p139 lab=kf_mid}
C {sg13g2_pr/rppd.sym} 2280 200 0 0 {name=RF2
w=0.5e-6
l=45.52e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2280 250 0 1 {name=p140 lab=kf}
C {sg13g2_pr/cap_cmim.sym} 1800 520 0 0 {name=CK1
model=cap_cmim
w=36.25e-6
l=36.25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1800 470 0 1 {name=p141 lab=voutp}
C {lab_pin.sym} 1800 570 0 1 {name=p142 lab=fcap}
C {sg13g2_pr/cap_cmim.sym} 2040 520 0 0 {name=CK2
model=cap_cmim
w=36.25e-6
l=36.25e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2040 470 0 1 {name=p143 lab=voutn}
C {lab_pin.sym} 2040 570 0 1 {name=p144 lab=fcap}
