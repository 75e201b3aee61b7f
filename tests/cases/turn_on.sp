measurement test: drain voltage and slope where the switch gate rises through the threshold

* GATE PULSES AT 20 NS AND 50 NS, CROSSING 0.45 V AT 19.95 NS AND 49.95 NS
vgate gate 0 pwl(0 0 19.8n 0 20.2n 1.2 30n 1.2 30.4n 0 49.8n 0 50.2n 1.2 60n 1.2 60.4n 0 100n 0)

* DRAIN FALLING AT 2 V/NS THROUGH 0.3 V, AT 1 V AT THE EARLIER PULSE
vfalling falling 0 pwl(0 1 49.45n 1 49.5n 1.2 50.5n -0.8 100n -0.8)

* DRAIN RISING AT 3 V/NS THROUGH -0.2 V, AT -1 V AT THE EARLIER PULSE
vrising rising 0 pwl(0 -1 49.4n -1 49.45n -1.7 50.45n 1.3 100n 1.3)

* GATES THAT NEVER RISE THROUGH 0.45 V
vlow low 0 pwl(0 0 49.8n 0 50.2n 0.3 60n 0.3 60.4n 0 100n 0)
vfall fall 0 pwl(0 1.2 49.8n 1.2 50.2n 0 100n 0)

.control
set num_threads=1
save v(gate) v(falling) v(rising) v(low) v(fall)
tran 10p 100n 0 10p
let turn_level = 0.45
let turn_from = 40n
let turn_step = 10p

* FALLING DRAIN, LAST OF TWO PULSES
let turn_gate = v(gate)
let turn_drain = v(falling)
.include benches/measure/turn_on.ctl
if turn_valid = 1
  let turn_ns = turn_time*1e9
  let slope_v_ns = turn_slope*1e-9
  echo turn_falling_ns = $&turn_ns
  echo turn_falling_v = $&turn_voltage
  echo turn_falling_slope_v_ns = $&slope_v_ns
end

* RISING DRAIN
let turn_drain = v(rising)
.include benches/measure/turn_on.ctl
if turn_valid = 1
  let slope_v_ns = turn_slope*1e-9
  echo turn_rising_v = $&turn_voltage
  echo turn_rising_slope_v_ns = $&slope_v_ns
end

* GATE BELOW THE LEVEL, GATE ONLY FALLING, RISES BEFORE THE WINDOW, NO LEVEL
let refused = 0
let turn_drain = v(falling)
let turn_gate = v(low)
.include benches/measure/turn_on.ctl
let refused = refused + 1 - turn_valid
let turn_gate = v(fall)
.include benches/measure/turn_on.ctl
let refused = refused + 1 - turn_valid
let turn_gate = v(gate)
let turn_from = 70n
.include benches/measure/turn_on.ctl
let refused = refused + 1 - turn_valid
let turn_from = 40n
let turn_level = -1
.include benches/measure/turn_on.ctl
let refused = refused + 1 - turn_valid
echo turn_refused = $&refused
.endc
.end
