measurement test: settling of a sampled node from a start outside the band

* RISE FROM 0 TO 0.46 V AFTER 5 NS, TIME CONSTANT 5 NS
* With a 10 mV band the node stays inside from 19.2 ns after the start, the first 0.1 ns
* sample past 3.83 time constants.
brise rise 0 v=0.46*(1 - exp(-max(time - 5n, 0)/5n))
vflat flat 0 0.46
bdrift drift 0 v=0.46*(1 - exp(-max(time - 5n, 0)/5n)) + 0.05*time/1u
vlate late 0 pwl(0 0 749.95n 0 750.05n 0.46)

.control
set num_threads=1
save v(rise) v(flat) v(drift) v(late)
tran 0.1n 1u
linearize v(rise) v(flat) v(drift) v(late)
let settling_start = 5n
let settling_final_from = 900n
let settling_band = 0.01
let settling_wander_limit = 2m
let settling_latest = 700n

* EXPONENTIAL
let settling_signal = v(rise)
.include benches/measure/settling_samples.ctl
if settling_status = 0
  let settling_ns = settling_time*1e9
  echo settling_samples_exponential_ns = $&settling_ns
  echo settling_samples_exponential_final_v = $&settling_final
end

* INSIDE THE BAND FROM THE START, DRIFTING AT THE END, ENTERING THE BAND LATE
let settling_signal = v(flat)
.include benches/measure/settling_samples.ctl
echo settling_samples_flat_status = $&settling_status
let settling_signal = v(drift)
.include benches/measure/settling_samples.ctl
echo settling_samples_drift_status = $&settling_status
let settling_signal = v(late)
.include benches/measure/settling_samples.ctl
echo settling_samples_late_status = $&settling_status

* START AFTER THE RUN
let settling_signal = v(rise)
let settling_start = 2u
.include benches/measure/settling_samples.ctl
echo settling_samples_start_status = $&settling_status
.endc
.end
