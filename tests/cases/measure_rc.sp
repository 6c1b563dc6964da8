first-order RC low-pass for the ac_response fragment
.param r=1k c=100p
Vin in 0 dc 0 ac 1
R1 in out {r}
C1 out 0 {c}
.control
set num_threads=1
ac dec 100 1k 1g
let h = v(out)
echo SECDA-BEGIN
[measure ac_response]
echo SECDA-END
.endc
.end
