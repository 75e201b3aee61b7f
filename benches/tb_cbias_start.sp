abitx cascode gate settling after enable, high range after a low-range burst

.include circuits/abitx.sp
.include circuits/network.sp
.include circuits/wires.sp
.include benches/sequence.sp

.param f0=433.92e6
.param t_fall=50n
.param t_enable={t_fall + t_off}
.param t_range={t_enable - t_setup}
.param t_max_step=20p
.csparam f0={f0}
.csparam t_enable={t_enable}
.csparam t_max_step={t_max_step}

* CARRIER, 0 DBM AVAILABLE FROM 50 OHM
vcarrier carrier 0 sin(0 0.632 {f0})

* CONTROL
* A low-range burst from the start leaves cg_hi at vss. en then stays low for the shortest
* time that the control logic allows between bursts, and the high range is loaded one
* range setup time before en rises again.
venable enable_step vss pwl(0 {vdd} {t_fall-50p} {vdd} {t_fall+50p} 0 {t_enable-50p} 0 {t_enable+50p} {vdd})
vrange range_step vss pwl(0 0 {t_range-50p} 0 {t_range+50p} {vdd})

.include benches/harness.sp

.options method=gear reltol=1e-4
.control
set num_threads=1

save v(en) v(vss) v(vdd) v(xdut.cg_hi)

* The output step is exactly 1/64 of a carrier period, so that linearize puts 64 points
* in every period. No peak is read here. On the extracted core, 20 ps steps after a 50 ns
* burst gave settling times within 0.7 ns at ss and 1.6 ns at ff of 10 ps steps after a
* 100 ns burst. reltol=1e-3 gave 169.88 ns at ss against 169.89 ns at 1e-4, and the lift
* within 0.4 mV, in half the time.
let period = 1/f0
let t_step = period/64
let t_stop = t_enable + 400n
let band = 0.02
let final_count = 10
option reltol=1e-3
tran $&t_step $&t_stop 0 $&t_max_step

let t_end = time[length(time) - 1]
if t_end lt t_stop - 1e-12
  echo run ended early
  quit 1
end

* ENABLE AT THE MACRO PIN
let edge_signal = v(en) - v(vss)
let edge_before = t_enable - 20e-9
let edge_after = t_stop
let edge_swing = 0.5
.include benches/measure/edge.ctl
set t_en_found = 0
if edge_valid = 1
  set t_en_found = 1
  set t_en_value = $&edge_time
end

* PERIOD MEANS OF THE GATE
* The gate is taken as its mean over each carrier period, so the drain's ripple on it and
* the phase of the switching instants do not enter the settling time. The gate starts
* from where the precharge brought it in the time with en low.
linearize v(xdut.cg_hi) v(vdd) v(vss)
let settling_status = 3
if $t_en_found = 1
  let settling_signal = v(xdut.cg_hi) - v(vss)
  let settling_reference = v(vdd) - v(vss)
  let settling_points = 64
  let settling_step = t_step
  let settling_period = period
  let settling_start = $t_en_value
  let settling_band = band
  let settling_final_count = final_count
  .include benches/measure/settling_periods.ctl
end

if settling_status = 3
  echo no enable edge or wrong period count
else
  echo $&settling_after periods after en with the gate mean settling to $&settling_final V from period $&settling_index
  if settling_status = 0
    let settle_ns = settling_time*1e9
    echo settle_ns = $&settle_ns
  end
  if settling_status = 1
    echo the gate starts inside the band, so no settling is timed
  end
  if settling_status = 2
    echo cascode gate not settled before the final periods
  end
  let lift_mv = (settling_final - settling_reference_final)*1e3
  echo lift_mv = $&lift_mv
end
.endc
.end
