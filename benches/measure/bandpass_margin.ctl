* bandpass_margin: phase margins at the rising and the falling unity-gain crossing of a band-pass t
let bandpass_db = db(t)
let bandpass_deg = cph(t)*180/pi
let bandpass_last = length(bandpass_db) - 1
let bandpass_fault = 0

* With one or two zeros at DC, a band-pass loop gain leads at the lowest frequency by up to 90
* or 180 degrees. A phase outside 0 to 180 degrees there means a reversed probe or a positive
* loop, and the unwrapped phase would then be off by 180 degrees.
if bandpass_deg[0] le 0 or bandpass_deg[0] ge 180
  echo Error: the loop gain t does not lead at the lowest frequency as the probe or the loop is reversed
  let bandpass_fault = 1
end

* crossings of 0 dB
let bandpass_above = bandpass_db gt 0
let bandpass_steps = bandpass_above[1,bandpass_last] - bandpass_above[0,bandpass_last - 1]
let bandpass_crossings = length(bandpass_steps)*mean(abs(bandpass_steps))
if bandpass_above[0] gt 0
  echo Error: the loop gain t is above 1 at the lowest frequency so it has no rising crossing
  let bandpass_fault = 1
else
  if vecmax(bandpass_db) le 0
    echo Error: the loop gain t never rises above 1 within the sweep
    let bandpass_fault = 1
  else
    if bandpass_above[bandpass_last] gt 0
      echo Error: the loop gain t never falls back below 1 within the sweep
      let bandpass_fault = 1
    else
      if bandpass_crossings gt 2
        echo Error: the loop gain t crosses 1 more than twice
        let bandpass_fault = 1
      end
    end
  end
end

* The closed loop T/(1+T) has a pole on the jw axis where t reaches -1. On the falling side t
* lags towards -180 degrees, so the margin is 180 plus its phase, and on the rising side it
* leads towards +180 degrees, so the margin is 180 less its phase.
if bandpass_fault = 0
  meas ac bandpass_rise_hz when bandpass_db=0 rise=1
  meas ac bandpass_rise_deg find bandpass_deg when bandpass_db=0 rise=1
  meas ac bandpass_fall_hz when bandpass_db=0 fall=1
  meas ac bandpass_fall_deg find bandpass_deg when bandpass_db=0 fall=1
  let fall_pm_deg = 180 + bandpass_fall_deg
  let rise_pm_deg = 180 - bandpass_rise_deg
  let pm_deg = fall_pm_deg
  if rise_pm_deg lt fall_pm_deg
    let pm_deg = rise_pm_deg
  end
  let ugf_mhz = bandpass_fall_hz/1e6
  let rise_mhz = bandpass_rise_hz/1e6
  print pm_deg
  print ugf_mhz
  print rise_mhz
  print fall_pm_deg
  print rise_pm_deg
end
