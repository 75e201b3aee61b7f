measurement test: peaks between events and means over windows

* PEAKS OF 1.0, 2.0 AND 0.5 V BETWEEN EVENTS AT 0, 10 AND 20 NS, AND THE REVERSE
vrising rising 0 pwl(0 0 4n 0 5n 1.0 6n 0 14n 0 15n 2.0 16n 0 24n 0 25n 0.5 26n 0)
vfalling falling 0 pwl(0 0 4n 0 5n 2.0 6n 0 14n 0 15n 1.0 16n 0 24n 0 25n 0.5 26n 0)

* MEANS OF 1 AND 3 V WITH A 0.5 V RIPPLE AT 1 GHZ, AND THE REVERSE
vstep step 0 pwl(0 1 9.9n 1 10n 3)
vdrop drop 0 pwl(0 3 9.9n 3 10n 1)
vripple ripple 0 sin(0 0.5 1e9)
bup up 0 v=v(step) + v(ripple)
bdown down 0 v=v(drop) + v(ripple)

.control
set num_threads=1
save v(rising) v(falling) v(up) v(down)
tran 5p 30n 0 5p

* PEAKS
let event_times = vector(3)*10n
let event_end = 30n
let event_signal = v(rising)
.include benches/measure/event_peaks.ctl
if event_valid = 1
  let peak = event_peaks[0]
  echo events_rising_first_v = $&peak
  let peak = event_peaks[1]
  echo events_rising_second_v = $&peak
  let peak = event_peaks[2]
  echo events_rising_third_v = $&peak
end
let event_signal = v(falling)
.include benches/measure/event_peaks.ctl
if event_valid = 1
  let peak = event_peaks[0]
  echo events_falling_first_v = $&peak
  let peak = event_peaks[1]
  echo events_falling_second_v = $&peak
end

* EVENTS PAST THE RUN OR OUT OF ORDER
let event_end = 40n
.include benches/measure/event_peaks.ctl
let refused = 1 - event_valid
echo events_late_end_refused = $&refused
let event_end = 30n
let event_times[2] = 5n
.include benches/measure/event_peaks.ctl
let refused = 1 - event_valid
echo events_out_of_order_refused = $&refused

* MEANS
let window_from = vector(2)*10n + 2n
let window_to = window_from + 6n
let window_signal = v(up)
.include benches/measure/window_means.ctl
if window_valid = 1
  let mean = window_means[0]
  echo windows_rising_first_v = $&mean
  let mean = window_means[1]
  echo windows_rising_second_v = $&mean
  echo windows_rising_largest_v = $&window_largest
end
let window_signal = v(down)
.include benches/measure/window_means.ctl
if window_valid = 1
  echo windows_falling_largest_v = $&window_largest
end

* WINDOWS PAST THE RUN OR REVERSED
let window_to[1] = 32n
.include benches/measure/window_means.ctl
let refused = 1 - window_valid
echo windows_late_refused = $&refused
let window_to[1] = 11n
.include benches/measure/window_means.ctl
let refused = 1 - window_valid
echo windows_reversed_refused = $&refused
.endc
.end
