* LAST RISE THROUGH THE THRESHOLD
* Only rises that end after turn_from count, checked against the level as meas reads it, so
* that meas is never asked for a crossing that is not there.
let turn_valid = 0
let turn_time = -1
let turn_voltage = 0
let turn_slope = 0
let turn_level_read = $&turn_level
let turn_samples = length(turn_gate)
let turn_end = time[turn_samples - 1]
if turn_level_read gt 0 and turn_from ge time[0] and turn_from lt turn_end and turn_step gt 0
  let turn_below = turn_gate[0, turn_samples - 2] lt turn_level_read
  let turn_above = turn_gate[1, turn_samples - 1] ge turn_level_read
  let turn_late = time[1, turn_samples - 1] ge turn_from
  let turn_rises = mean(turn_below*turn_above*turn_late)*(turn_samples - 1)
  unlet turn_below turn_above turn_late
  if turn_rises gt 0.5
    meas tran turn_time when turn_gate=$&turn_level rise=last > /dev/null
  end
end

* DRAIN AT THAT INSTANT
* The slope is the difference of the drain turn_step either side, because ngspice's deriv
* fits polynomials that fail on uneven time steps.
if turn_time ge turn_from
  let turn_before = turn_time - turn_step
  let turn_after = turn_time + turn_step
  if turn_before ge time[0] and turn_after le turn_end
    let turn_drain_before = 0
    let turn_drain_after = 0
    meas tran turn_voltage find turn_drain at=$&turn_time > /dev/null
    meas tran turn_drain_before find turn_drain at=$&turn_before > /dev/null
    meas tran turn_drain_after find turn_drain at=$&turn_after > /dev/null
    let turn_slope = (turn_drain_after - turn_drain_before)/(2*turn_step)
    let turn_valid = 1
  end
end
