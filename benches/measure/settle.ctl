* settle: time for s to stay within settle_band of settle_target after settle_from
let settle_end = time[length(time) - 1]
let settle_error = abs(s - settle_target)
let settle_points = length(settle_error)
if settle_from ge settle_end
  echo Error: the transient ends before settle_from
else
  if mean((settle_error ge 0)*(settle_error lt 1e30)) lt 1
    echo Error: s is not a finite number at every time point
  else
    * A run still outside the band at its end gives the time to the end as a lower bound, which
    * fails every limit shorter than the run, and its distance from the target at the end.
    if settle_error[settle_points - 1] gt settle_band
      let settle_us = 1e6*(settle_end - settle_from)
      let settle_miss_mv = 1e3*settle_error[settle_points - 1]
    else
      let settle_late = (time ge settle_from)*(settle_error gt settle_band)
      if vecmax(settle_late) gt 0
        meas tran settle_last when settle_error=$&settle_band fall=last
        let settle_us = 1e6*(settle_last - settle_from)
      else
        let settle_us = 0
      end
      let settle_miss_mv = 0
    end
    print settle_us
    print settle_miss_mv
  end
end
