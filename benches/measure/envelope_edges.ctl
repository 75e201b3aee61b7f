* TOP OF THE BURST
* The top is the envelope's mean from envelope_from to envelope_to, a stretch where the
* carrier has settled. The window must lie inside the run and hold at least two time points,
* as meas reads its limits.
let envelope_valid = 0
let envelope_top = 0
let envelope_rise = 0
let envelope_fall = 0
let envelope_ready = 0
set envelope_have_signal = "$?&envelope_signal"
set envelope_have_from = "$?&envelope_from"
set envelope_have_to = "$?&envelope_to"
if $envelope_have_signal = 1 and $envelope_have_from = 1 and $envelope_have_to = 1
  let envelope_points = length(envelope_signal)
  let envelope_ready = envelope_points eq length(time) and envelope_points gt 2
end
if envelope_ready = 1
  let envelope_start = $&envelope_from
  let envelope_stop = $&envelope_to
  let envelope_inside = mean((time ge envelope_start)*(time le envelope_stop))*length(time)
  let envelope_ready = envelope_start ge time[0] and envelope_stop le time[length(time) - 1] + 1e-15 and envelope_inside gt 1.5
end
if envelope_ready = 1
  meas tran envelope_top avg envelope_signal from=$&envelope_start to=$&envelope_stop > /dev/null
  let envelope_ready = envelope_top gt 0
end

* CROSSINGS OF 10 AND 90 PERCENT
* A crossing is placed by linear interpolation between the time points either side of it.
* Where there is none, the sentinel of 1e30 s stays.
if envelope_ready = 1
  let envelope_last = envelope_points - 1
  let envelope_before = envelope_signal[0, envelope_last - 1]
  let envelope_after = envelope_signal[1, envelope_last]
  let envelope_time_before = time[0, envelope_last - 1]
  let envelope_time_after = time[1, envelope_last]
  let envelope_low = 0.1*envelope_top
  let envelope_high = 0.9*envelope_top

  * RISE, FIRST 10 PERCENT TO THE FIRST 90 PERCENT AFTER IT
  let envelope_mark = (envelope_before lt envelope_low)*(envelope_after ge envelope_low)
  let envelope_cross = envelope_time_before + (envelope_low - envelope_before)*(envelope_time_after - envelope_time_before)/(envelope_mark*(envelope_after - envelope_before) + 1 - envelope_mark)
  let envelope_rise_start = vecmin(envelope_mark*envelope_cross + (1 - envelope_mark)*1e30)
  let envelope_mark = (envelope_before lt envelope_high)*(envelope_after ge envelope_high)
  let envelope_cross = envelope_time_before + (envelope_high - envelope_before)*(envelope_time_after - envelope_time_before)/(envelope_mark*(envelope_after - envelope_before) + 1 - envelope_mark)
  let envelope_mark = envelope_mark*(envelope_cross ge envelope_rise_start)
  let envelope_rise_end = vecmin(envelope_mark*envelope_cross + (1 - envelope_mark)*1e30)

  * FALL, LAST 90 PERCENT TO THE LAST 10 PERCENT
  let envelope_mark = (envelope_before ge envelope_high)*(envelope_after lt envelope_high)
  let envelope_cross = envelope_time_before + (envelope_high - envelope_before)*(envelope_time_after - envelope_time_before)/(envelope_mark*(envelope_after - envelope_before) + 1 - envelope_mark)
  let envelope_fall_start = vecmax(envelope_mark*envelope_cross - (1 - envelope_mark)*1e30)
  let envelope_mark = (envelope_before ge envelope_low)*(envelope_after lt envelope_low)
  let envelope_cross = envelope_time_before + (envelope_low - envelope_before)*(envelope_time_after - envelope_time_before)/(envelope_mark*(envelope_after - envelope_before) + 1 - envelope_mark)
  let envelope_fall_end = vecmax(envelope_mark*envelope_cross - (1 - envelope_mark)*1e30)
  unlet envelope_before envelope_after envelope_time_before envelope_time_after envelope_mark envelope_cross

  * EDGES AROUND THE WINDOW
  * The rise must end before the window and the fall start after it, or the top was not
  * settled.
  if envelope_rise_end le envelope_start and envelope_fall_start ge envelope_stop and envelope_fall_end gt envelope_fall_start
    let envelope_rise = envelope_rise_end - envelope_rise_start
    let envelope_fall = envelope_fall_end - envelope_fall_start
    let envelope_valid = 1
  end
end
