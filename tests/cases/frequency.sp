measurement test: frequency from rising zero crossings

.param f0=433.92e6
.csparam f0={f0}

* SINUSOIDS, A FLAT LINE AND ZERO
vcarrier carrier 0 sin(0 0.8 {f0} 0 0 30)
vslow slow 0 sin(0.1 0.5 200e6)
vflat flat 0 0.4
vzero zero 0 0

.control
set num_threads=1
save v(carrier) v(slow) v(flat) v(zero)
let t_stop = 200n
tran 5p $&t_stop 0 5p
let frequency_periods = 30

* 433.92 MHZ
let frequency_signal = v(carrier)
let frequency_from = t_stop - 40/f0
.include benches/measure/frequency.ctl
if frequency_valid = 1
  let frequency_mhz = frequency_hz/1e6
  echo frequency_carrier_mhz = $&frequency_mhz
end

* 200 MHZ WITH AN OFFSET
let frequency_signal = v(slow)
let frequency_from = 20n
.include benches/measure/frequency.ctl
if frequency_valid = 1
  let frequency_mhz = frequency_hz/1e6
  echo frequency_offset_mhz = $&frequency_mhz
end

* 30 PERIODS LEFT AFTER THE START
let frequency_signal = v(carrier)
let frequency_from = t_stop - 30/f0
.include benches/measure/frequency.ctl
let refused = 1 - frequency_valid
echo frequency_short_refused = $&refused

* FLAT AND ZERO
let frequency_from = t_stop - 40/f0
let frequency_signal = v(flat)
.include benches/measure/frequency.ctl
let refused = 1 - frequency_valid
echo frequency_flat_refused = $&refused
let frequency_signal = v(zero)
.include benches/measure/frequency.ctl
let refused = 1 - frequency_valid
echo frequency_zero_refused = $&refused
.endc
.end
