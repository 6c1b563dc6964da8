* overshoot: largest distance of s from settle_target after settle_from
let overshoot_end = time[length(time) - 1]
if settle_from ge overshoot_end
  echo Error: the transient ends before settle_from
else
  let overshoot_distance = abs(s - settle_target)*(time ge settle_from)
  let overshoot_mv = 1e3*vecmax(overshoot_distance)
  print overshoot_mv
end
