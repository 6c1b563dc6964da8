drain current noise of sg13_hv_nmos w=400u l=3u ng=80 at 123.5 uA, for the noise table check of a many-finger device
.lib cornerMOShv.lib mos_tt
.temp 27
Vs s 0 0
Vgs g s 0.8 ac 1
Vds d s 1
Vsb s b 0
Hsense out 0 Vds 1
XM1 d g s b sg13_hv_nmos w=400u l=3u ng=80
.control
set num_threads=1
set sqrnoise
dc Vgs 0.5 1.5 0.001
let current = abs(i(Vds))
meas dc bias when current=123.5u
alter Vgs dc = bias
op
let id = abs(i(Vds))
noise v(out) Vgs dec 20 10k 10meg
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
