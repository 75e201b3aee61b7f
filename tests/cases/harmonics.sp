measurement test: fundamental and second harmonic by integration

.param f0=433.92e6
.csparam f0={f0}

* KNOWN SUMS WITH A DC OFFSET
* One node has the fundamental in sine phase and the second harmonic in cosine phase, the
* other the reverse, so that every one of the four products is needed.
vsine_first sine_first 0 sin(0.3 1 {f0})
vsine_sum sine_sum sine_first sin(0 0.1 {2*f0} 0 0 90)
vcosine_first cosine_first 0 sin(-0.2 0.5 {f0} 0 0 90)
vcosine_sum cosine_sum cosine_first sin(0 0.05 {2*f0})

.control
set num_threads=1
save v(sine_sum) v(cosine_sum)
let t_stop = 100n
tran 5p $&t_stop 0 5p

* 1 V AND 0.1 V
let harmonic_signal = v(sine_sum)
let harmonic_f0 = f0
let harmonic_from = t_stop - 40/f0
let harmonic_to = t_stop
.include benches/measure/harmonics.ctl
if harmonic_valid = 1
  echo harmonics_sine_first_v = $&harmonic_first
  echo harmonics_sine_second_v = $&harmonic_second
end

* 0.5 V AND 0.05 V, PHASES SWAPPED
let harmonic_signal = v(cosine_sum)
.include benches/measure/harmonics.ctl
if harmonic_valid = 1
  echo harmonics_cosine_first_v = $&harmonic_first
  echo harmonics_cosine_second_v = $&harmonic_second
end

* WINDOW PAST THE END OF THE RUN
let harmonic_from = t_stop - 20/f0
let harmonic_to = t_stop + 20/f0
.include benches/measure/harmonics.ctl
let refused = 1 - harmonic_valid
echo harmonics_late_window_refused = $&refused

* WINDOW OF 39.5 PERIODS
let harmonic_from = t_stop - 39.5/f0
let harmonic_to = t_stop
.include benches/measure/harmonics.ctl
let refused = 1 - harmonic_valid
echo harmonics_partial_window_refused = $&refused
.endc
.end
