measurement test: settling of period means from a start outside the band

.param f0=433.92e6
.csparam f0={f0}

* RISE FROM 1.2 V TO 1.5 V AFTER 120 NS, TIME CONSTANT 20 NS, RIPPLE AT THE PERIOD
* With a 2 percent band the period means settle 45.93 ns after the start, the end of the
* first period past 2.30 time constants.
bsettle settle 0 v=1.5 - 0.3*exp(-max(time - 120n, 0)/20n) + 0.05*sin(2*pi*433.92e6*time)
bflat flat 0 v=1.5 + 0.05*sin(2*pi*433.92e6*time)
vlate late 0 pwl(0 1.2 609.95n 1.2 610.05n 1.5)
vreference reference 0 1.2

.control
set num_threads=1
save v(settle) v(flat) v(late) v(reference)
let period = 1/f0
let t_step = period/64
tran $&t_step 620n 0 5p
let settling_step = t_step
let settling_period = period
let settling_points = 64
let settling_band = 0.02
let settling_final_count = 10
let settling_start = 120n

* GRID AS TRAN LEAVES IT
let settling_signal = v(settle)
let settling_reference = v(reference)
.include benches/measure/settling_periods.ctl
echo settling_periods_raw_status = $&settling_status

* EXPONENTIAL
linearize v(settle) v(flat) v(late) v(reference)
let settling_step = tran1.settling_step
let settling_period = tran1.settling_period
let settling_points = 64
let settling_band = 0.02
let settling_final_count = 10
let settling_start = 120n
let settling_signal = v(settle)
let settling_reference = v(reference)
.include benches/measure/settling_periods.ctl
if settling_status = 0
  let settling_ns = settling_time*1e9
  echo settling_periods_exponential_ns = $&settling_ns
  echo settling_periods_exponential_final_v = $&settling_final
  echo settling_periods_exponential_reference_v = $&settling_reference_final
end

* ALREADY INSIDE THE BAND, STILL MOVING AT THE END
let settling_signal = v(flat)
.include benches/measure/settling_periods.ctl
echo settling_periods_flat_status = $&settling_status
let settling_signal = v(late)
.include benches/measure/settling_periods.ctl
echo settling_periods_late_status = $&settling_status
.endc
.end
