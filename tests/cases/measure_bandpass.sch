v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Band-pass loop broken at a, with high-pass sections into h1 and h2 and poles at b and n2} -40 -100 0 0 0.4 0.4 {}
C {tb/loop_probe.sym} 0 0 0 0 {name=probe}
C {lab_pin.sym} -40 0 0 0 {name=p1 lab=a}
C {lab_pin.sym} 40 0 0 1 {name=p2 lab=b}
C {code_shown.sym} 0 100 0 0 {name=loop only_toplevel=false value="
.param gm1=1m ra=10k ca=15.9p rh1=100k ch1=159p gm2=1m r2=10k c2=5.3p rh2=1g ch2=1
G1 0 a 0 h2 \{gm1\}
Ra a 0 \{ra\}
Ca b 0 \{ca\}
E1 x1 0 b 0 1
Ch1 x1 h1 \{ch1\}
Rh1 h1 0 \{rh1\}
G2 0 n2 h1 0 \{gm2\}
R2 n2 0 \{r2\}
C2 n2 0 \{c2\}
E2 x2 0 n2 0 1
Ch2 x2 h2 \{ch2\}
Rh2 h2 0 \{rh2\}
"}
C {code_shown.sym} 0 400 0 0 {name=control only_toplevel=false value="tcleval(
.control
set num_threads=1
[measure tian]
echo SECDA-BEGIN
[measure bandpass_margin]
echo SECDA-END
.endc
)"}
