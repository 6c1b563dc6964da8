* noise: integrated input-referred noise of a noise run from 10 kHz to 10 MHz
set noise_totals = $curplot
setplot previous
let noise_frequency = frequency
let noise_last = length(noise_frequency) - 1
if abs(noise_frequency[0]/10e3 - 1) gt 1e-3 or abs(noise_frequency[noise_last]/10e6 - 1) gt 1e-3
  echo Error: the noise sweep does not run from 10 kHz to 10 MHz
  setplot $noise_totals
else
  setplot $noise_totals
  let vin_rms_uv = 1e6*inoise_total
  print vin_rms_uv
end
