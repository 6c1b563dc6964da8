resistor ahead of an ideal gain for the noise fragment, input-referred noise sqrt(4kTR)
.param r=10k gain=1 start=10k stop=10meg
.csparam start={start} stop={stop}
Vdiff in 0 dc 0 ac 1
R1 in x {r}
E1 voutp 0 x 0 {gain}
Vn voutn 0 0
.control
set num_threads=1
noise v(voutp,voutn) Vdiff dec 20 $&start $&stop
echo SECDA-BEGIN
[measure noise]
echo SECDA-END
.endc
.end
