second-order RLC low-pass for the ac_response fragment, Q = sqrt(l/c)/r
.param r=50 l=10u c=1n
Vin in 0 dc 0 ac 1
R1 in mid {r}
L1 mid out {l}
C1 out 0 {c}
.control
set num_threads=1
ac dec 200 1k 1g
let h = v(out)
echo SECDA-BEGIN
[measure ac_response]
echo SECDA-END
.endc
.end
