* thd: distortion of s by harmonics 2 to 9 over the last thd_cycles periods of the transient
let thd_window = thd_cycles/thd_frequency
let thd_end = time[length(time) - 1]
let thd_start = thd_end - thd_window
let thd_fault = 0

if thd_start lt time[0] - 1e-9*thd_window
  echo Error: the transient is shorter than thd_cycles periods
  let thd_fault = 1
end

* With thd_cycles and thd_points coprime, no two samples fall at the same phase of the
* fundamental.
if thd_cycles lt 1 or thd_cycles ne floor(thd_cycles) or thd_points ne floor(thd_points)
  echo Error: thd_cycles and thd_points are not whole numbers
  let thd_fault = 1
else
  let thd_larger = thd_points
  let thd_smaller = thd_cycles
  while thd_smaller gt 0
    let thd_remainder = thd_larger % thd_smaller
    let thd_larger = thd_smaller
    let thd_smaller = thd_remainder
  end
  if thd_larger ne 1
    echo Error: thd_cycles and thd_points have a common factor
    let thd_fault = 1
  end
end

if thd_points le 18*thd_cycles
  echo Error: thd_points must exceed 18 thd_cycles for the 9th harmonic
  let thd_fault = 1
end

if thd_fault = 0
  * resampling
  let thd_time = thd_start + vector(thd_points)*thd_window/thd_points
  set thd_source = $curplot
  setplot new
  set thd_resample = $curplot
  let thd_time = {$thd_source}.thd_time
  setscale thd_time
  let thd_sample = interpolate({$thd_source}.s)
  let thd_cycles = {$thd_source}.thd_cycles
  let thd_points = {$thd_source}.thd_points

  * harmonics 1 to 9
  let thd_index = vector(thd_points)
  let thd_harmonic = 1
  let thd_power = 0
  while thd_harmonic le 9
    let thd_phase = 2*pi*thd_harmonic*thd_cycles*thd_index/thd_points
    let thd_real = mean(thd_sample*cos(thd_phase))
    let thd_imaginary = mean(thd_sample*sin(thd_phase))
    if thd_harmonic = 1
      let thd_fundamental = thd_real*thd_real + thd_imaginary*thd_imaginary
    else
      let thd_power = thd_power + thd_real*thd_real + thd_imaginary*thd_imaginary
    end
    let thd_harmonic = thd_harmonic + 1
  end
  let thd_mean_square = mean(thd_sample*thd_sample)

  * back to the transient
  setplot $thd_source
  let thd_fundamental = {$thd_resample}.thd_fundamental
  let thd_power = {$thd_resample}.thd_power
  let thd_mean_square = {$thd_resample}.thd_mean_square
  destroy $thd_resample

  * A fundamental 120 dB below the window's mean square is rounding, as from a dead output.
  if thd_fundamental gt 1e-12*thd_mean_square
    let thd_ratio = sqrt(thd_power/thd_fundamental)
    let thd_db = db(thd_ratio)
    let thd_pct = 100*thd_ratio
    print thd_db
    print thd_pct
  else
    echo Error: s has no component at thd_frequency
  end
end
