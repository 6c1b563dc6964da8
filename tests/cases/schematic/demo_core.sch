v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 120 -60 160 -60 {lab=in}
N 200 -120 200 -90 {lab=out}
N 200 -30 200 0 {lab=vss}
N 200 -60 240 -60 {lab=vss}
C {ipin.sym} 120 -60 0 0 {name=p1 lab=in}
C {opin.sym} 200 -120 0 0 {name=p2 lab=out}
C {iopin.sym} 200 0 0 1 {name=p3 lab=vss}
C {lab_pin.sym} 240 -60 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -60 0 0 {name=M1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
