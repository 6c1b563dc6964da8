Two band-pass loop gains added, written from the frequency for the bandpass_margin fragment
.param low=3 high=3
.csparam low={low} high={high}
R1 a 0 1
I1 0 a dc 0 ac 1
.control
set num_threads=1
ac dec 50 1 10g
let band_low = frequency*i/1e3
let band_high = frequency*i/1e6
let t = low*band_low/((1 + band_low)*(1 + band_low/10)) + high*band_high/((1 + band_high)*(1 + band_high/10))
echo SECDA-BEGIN
[measure bandpass_margin]
echo SECDA-END
.endc
.end
