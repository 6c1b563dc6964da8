series RLC step response for the overshoot fragment, zeta = (r/2) sqrt(c/l)
.param r=50 l=10u c=1n low=0 high=1 from=1.3u stop=8u
.csparam high={high} from={from} stop={stop}
Vin in 0 pwl(0 {low} 1u {low} 1.001u {high})
R1 in mid {r}
L1 mid out {l}
C1 out 0 {c}
.control
set num_threads=1
tran 1n $&stop 0 1n
let s = v(out)
let settle_target = high
let settle_from = from
echo SECDA-BEGIN
[measure overshoot]
echo SECDA-END
.endc
.end
