* settle: time for s to stay within settle_band of settle_target after settle_from
let settle_error = abs(s - settle_target)
let settle_points = length(settle_error)
if settle_error[settle_points - 1] gt settle_band
  echo Error: s is still outside the settling band at the end of the transient
else
  let settle_late = (time ge settle_from)*(settle_error gt settle_band)
  if vecmax(settle_late) gt 0
    meas tran settle_last when settle_error=$&settle_band fall=last
    let settle_us = 1e6*(settle_last - settle_from)
  else
    let settle_us = 0
  end
  print settle_us
end
