* WINDOW
* The window must lie inside the run and hold whole periods, or no amplitude is given. The
* last time point of a run can fall short of its stop time by rounding, hence the 1 fs.
let harmonic_valid = 0
let harmonic_first = 0
let harmonic_second = 0
let harmonic_end = time[length(time) - 1]
let harmonic_periods = (harmonic_to - harmonic_from)*harmonic_f0
let harmonic_error = abs(harmonic_periods - floor(harmonic_periods + 0.5))
if harmonic_from ge time[0] and harmonic_to le harmonic_end + 1e-15 and harmonic_periods gt 0.5 and harmonic_error lt 1e-6
  let harmonic_valid = 1
end

* FUNDAMENTAL AND SECOND HARMONIC
if harmonic_valid = 1
  let harmonic_window = harmonic_to - harmonic_from
  let harmonic_w0 = 2*pi*harmonic_f0
  let harmonic_c1_product = harmonic_signal*cos(harmonic_w0*time)
  let harmonic_s1_product = harmonic_signal*sin(harmonic_w0*time)
  let harmonic_c2_product = harmonic_signal*cos(2*harmonic_w0*time)
  let harmonic_s2_product = harmonic_signal*sin(2*harmonic_w0*time)
  let harmonic_c1 = 0
  let harmonic_s1 = 0
  let harmonic_c2 = 0
  let harmonic_s2 = 0
  meas tran harmonic_c1 integ harmonic_c1_product from=$&harmonic_from to=$&harmonic_to > /dev/null
  meas tran harmonic_s1 integ harmonic_s1_product from=$&harmonic_from to=$&harmonic_to > /dev/null
  meas tran harmonic_c2 integ harmonic_c2_product from=$&harmonic_from to=$&harmonic_to > /dev/null
  meas tran harmonic_s2 integ harmonic_s2_product from=$&harmonic_from to=$&harmonic_to > /dev/null
  let harmonic_first = 2*sqrt(harmonic_c1^2 + harmonic_s1^2)/harmonic_window
  let harmonic_second = 2*sqrt(harmonic_c2^2 + harmonic_s2^2)/harmonic_window
end
