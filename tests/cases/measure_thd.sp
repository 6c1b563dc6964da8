differential sine with set 2nd, 3rd, 9th and 10th harmonics for the thd fragment
.param fundamental=1meg amplitude=1 second=0 third=0 ninth=0 tenth=0 onset=0 cycles=7 points=1024 stop=12u
.csparam fundamental={fundamental} cycles={cycles} points={points} stop={stop}
.func wave(phase, on) {amplitude*sin(phase) + second*cos(2*phase) + on*third*sin(3*phase) + ninth*sin(9*phase) + tenth*sin(10*phase)}
Bp voutp 0 v={0.5*wave(2*pi*fundamental*time, time >= onset ? 1 : 0)}
Bn voutn 0 v={-0.5*wave(2*pi*fundamental*time, time >= onset ? 1 : 0)}
Rp voutp 0 1k
Rn voutn 0 1k
.control
set num_threads=1
tran 1n $&stop 0 1n
let s = v(voutp) - v(voutn)
let thd_frequency = fundamental
let thd_cycles = cycles
let thd_points = points
echo SECDA-BEGIN
[measure thd]
echo SECDA-END
.endc
.end
