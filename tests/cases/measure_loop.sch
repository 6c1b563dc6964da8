v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Two-pole loop broken at a, between G1 and the pole at b} -40 -100 0 0 0.4 0.4 {}
C {tb/loop_probe.sym} 0 0 0 0 {name=probe}
C {lab_pin.sym} -40 0 0 0 {name=p1 lab=a}
C {lab_pin.sym} 40 0 0 1 {name=p2 lab=b}
C {code_shown.sym} 0 100 0 0 {name=loop only_toplevel=false value="
.param gm1=1m ra=200k rb=200k c1=1.6n gm2=1m r2=10k c2=8p
G1 0 a 0 n2 \{gm1\}
Ra a 0 \{ra\}
Rb b 0 \{rb\}
C1 b 0 \{c1\}
G2 0 n2 b 0 \{gm2\}
R2 n2 0 \{r2\}
C2 n2 0 \{c2\}
"}
C {code_shown.sym} 0 400 0 0 {name=control only_toplevel=false value="tcleval(
.control
set num_threads=1
[measure tian]
echo SECDA-BEGIN
[measure loop_margin]
echo SECDA-END
.endc
)"}
