drain current noise of sg13_hv_pmos w=20u l=2u at 10 uA, for the noise table check
.lib cornerMOShv.lib mos_tt
.temp 27
Vs s 0 3.3
Vsg s g 0.8 ac 1
Vsd s d 1
Vbs b s 0
Hsense out 0 Vsd 1
XM1 d g s b sg13_hv_pmos w=20u l=2u ng=1
.control
set num_threads=1
set sqrnoise
dc Vsg 0.5 1.5 0.001
let current = abs(i(Vsd))
meas dc bias when current=10u
alter Vsg dc = bias
op
let id = abs(i(Vsd))
noise v(out) Vsg dec 20 10k 10meg
setplot noise1
let density = onoise_spectrum[length(onoise_spectrum) - 1]
setplot noise2
echo SECDA-BEGIN
echo vgs = $&dc1.bias
echo id = $&op1.id
echo density = $&noise1.density
echo integrated = $&onoise_total
echo SECDA-END
.endc
.end
