* loop_margin: phase margin and unity-gain frequency of t
let loop_db = db(t)
let loop_deg = cph(t)*180/pi

* A loop gain that is not positive at the lowest frequency means a reversed probe or a
* positive loop, and the unwrapped phase would then be off by 180 degrees.
if abs(loop_deg[0]) gt 90
  echo Error: the loop gain t is not positive at the lowest frequency as the probe or the loop is reversed
end

meas ac loop_crossing_hz when loop_db=0 fall=1
meas ac loop_crossing_deg find loop_deg when loop_db=0 fall=1
let pm_deg = 180 + loop_crossing_deg
let ugf_mhz = loop_crossing_hz/1e6
print pm_deg
print ugf_mhz
