abitx cascode gate settling after enable, high range

.include circuits/abitx.sp
.include circuits/network.sp
.include circuits/wires.sp

.param f0=433.92e6
.param t_range=20n
.param t_enable=120n
.csparam f0={f0}
.csparam t_enable={t_enable}

* CARRIER, 0 DBM AVAILABLE FROM 50 OHM
vcarrier carrier 0 sin(0 0.632 {f0})

* CONTROL
* Range is loaded 100 ns ahead of en, as the control logic does.
venable enable_step vss pwl(0 0 {t_enable-50p} 0 {t_enable+50p} {vdd})
vrange range_step vss pwl(0 0 {t_range-50p} 0 {t_range+50p} {vdd})

.include benches/harness.sp

.options method=gear reltol=1e-4
.control
set num_threads=1

save v(en) v(vss) v(vdd) v(xdut.cg_hi)

* The output step is exactly 1/64 of a carrier period, so that linearize puts 64 points
* in every period.
let period = 1/f0
let t_step = period/64
let t_stop = 620n
let band = 0.02
let final_count = 10
tran $&t_step $&t_stop 0 5p

let t_end = time[length(time) - 1]
if t_end lt t_stop - 1e-12
  echo run ended early
  quit 1
end

* ENABLE AT THE MACRO PIN
let enable_chip = v(en) - v(vss)
let t_before = t_enable - 20e-9
let enable_low = -1
let enable_high = -1
meas tran enable_low find enable_chip at=$&t_before > /dev/null
meas tran enable_high find enable_chip at=$&t_stop > /dev/null
let enable_half = (enable_low + enable_high)/2
let t_en = -1
meas tran t_en when enable_chip=$&enable_half rise=1 > /dev/null
set t_en_found = 0
if t_en gt t_before and enable_high - enable_low gt 0.5
  set t_en_found = 1
  set t_en_value = $&t_en
end

* PERIOD MEANS
* The gate is taken as its mean over each carrier period, so the drain's ripple on it and
* the phase of the switching instants do not enter the settling time.
linearize
let gate = v(xdut.cg_hi) - v(vss)
let supply_chip = v(vdd) - v(vss)
let samples = length(gate)
let periods = floor(samples/64)
let means = vector(periods)
let k = 0
while k lt periods
  let means[k] = mean(gate[64*k, 64*k + 63])
  let k = k + 1
end
let t_last_expected = (64*periods - 1)*t_step
set periods_ok = 0
if abs(time[64*periods - 1] - t_last_expected) lt 1e-12 and periods gt final_count + 100
  set periods_ok = 1
end

if $t_en_found = 1 and $periods_ok = 1
  * final value
  let final = mean(means[periods - final_count, periods - 1])
  let supply_final = mean(supply_chip[64*(periods - final_count), 64*periods - 1])

  * last period outside the band after en
  let first = ceil($t_en_value/period)
  let last_outside = first - 1
  let k = first
  while k lt periods
    if abs(means[k] - final) gt band*final
      let last_outside = k
    end
    let k = k + 1
  end
  let settled = last_outside + 1
  let after_en = periods - first
  echo $&after_en periods after en with the gate mean settling to $&final V from period $&settled

  * The gate starts at VDD from the precharge. A settling time counts only when that
  * start lies outside the band, so a lift that never rises reads as a failure.
  let start_offset = abs(means[first] - final)
  if start_offset le band*final
    echo the gate starts inside the band, so no settling is timed
  else
    if settled lt periods - final_count and after_en gt 100
      let settle_ns = (time[64*settled] - $t_en_value)*1e9
      echo settle_ns = $&settle_ns
    else
      echo cascode gate not settled before the final periods
    end
  end
  let lift_mv = (final - supply_final)*1e3
  echo lift_mv = $&lift_mv
else
  echo no enable edge or wrong period count
end
.endc
.end
