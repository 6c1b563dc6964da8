RC step at 1 us for the settle fragment
.param r=1k c=1n low=0 high=1 band=1e-3 from=1u stop=12u
.csparam high={high} band={band} from={from} stop={stop}
Vin in 0 pwl(0 {low} 1u {low} 1.001u {high})
R1 in out {r}
C1 out 0 {c}
.control
set num_threads=1
tran 1n $&stop
let s = v(out)
let settle_target = high
let settle_band = band
let settle_from = from
echo SECDA-BEGIN
[measure settle]
echo SECDA-END
.endc
.end
