* slope: least slope of s over |vin| <= slope_span, and the slope at vin = 0, on a dc sweep
let slope_vin = "v-sweep"
if vecmin(slope_vin) gt -slope_span*(1 - 1e-9) or vecmax(slope_vin) lt slope_span*(1 - 1e-9)
  echo Error: the dc sweep does not cover +-slope_span
else
  * central differences, three-point differences at the ends
  let slope_last = length(s) - 1
  let slope_derivative = s*0
  let slope_index = 1
  while slope_index lt slope_last
    let slope_derivative[slope_index] = (s[slope_index + 1] - s[slope_index - 1])/(slope_vin[slope_index + 1] - slope_vin[slope_index - 1])
    let slope_index = slope_index + 1
  end
  let slope_derivative[0] = (4*s[1] - 3*s[0] - s[2])/(slope_vin[2] - slope_vin[0])
  let slope_derivative[slope_last] = (3*s[slope_last] - 4*s[slope_last - 1] + s[slope_last - 2])/(slope_vin[slope_last] - slope_vin[slope_last - 2])

  * We take the edges a millionth of the span inside, as the sweep can end a hair short of
  * the span and meas fails outside the sweep.
  let slope_edge = slope_span*(1 - 1e-6)
  let slope_negative_edge = -slope_edge
  meas dc slope_at_left find slope_derivative at=$&slope_negative_edge
  meas dc slope_at_right find slope_derivative at=$&slope_edge
  meas dc slope_at_zero find slope_derivative at=0

  * Points outside the span take the largest slope, so that vecmin passes over them.
  let slope_inside = abs(slope_vin) le slope_span
  let slope_min = vecmin(slope_derivative*slope_inside + vecmax(slope_derivative)*(1 - slope_inside))
  if slope_at_left lt slope_min
    let slope_min = slope_at_left
  end
  if slope_at_right lt slope_min
    let slope_min = slope_at_right
  end
  let slope_0 = slope_at_zero
  print slope_min
  print slope_0
end
