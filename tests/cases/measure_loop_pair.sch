v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Differential two-pole loop broken at ap and an} -40 -100 0 0 0.4 0.4 {}
C {tb/loop_probe_pair.sym} 0 0 0 0 {name=probe}
C {lab_pin.sym} -40 -20 0 0 {name=p1 lab=ap}
C {lab_pin.sym} 40 -20 0 1 {name=p2 lab=bp}
C {lab_pin.sym} -40 20 0 0 {name=p3 lab=an}
C {lab_pin.sym} 40 20 0 1 {name=p4 lab=bn}
C {code_shown.sym} 0 100 0 0 {name=loop only_toplevel=false value="
.param gm1=1m ra=200k rb=200k c1=1.6n gm2=1m r2=10k c2=8p
G1p 0 ap n2n n2p \{gm1\}
G1n 0 an n2p n2n \{gm1\}
Rap ap 0 \{ra\}
Ran an 0 \{ra\}
Rbp bp 0 \{rb\}
Rbn bn 0 \{rb\}
C1p bp 0 \{c1\}
C1n bn 0 \{c1\}
G2p 0 n2p bp 0 \{gm2\}
G2n 0 n2n bn 0 \{gm2\}
R2p n2p 0 \{r2\}
R2n n2n 0 \{r2\}
C2p n2p 0 \{c2\}
C2n n2n 0 \{c2\}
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
