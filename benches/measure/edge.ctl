* LEVELS
* The low level is read at edge_before and the high level at edge_after, and both times
* must lie inside the run as meas reads them.
let edge_valid = 0
let edge_time = -1
let edge_at_low = $&edge_before
let edge_at_high = $&edge_after
let edge_inside = edge_at_low ge time[0] and edge_at_high le time[length(time) - 1] and edge_at_high gt edge_at_low
if edge_inside = 1
  let edge_low = -1
  let edge_high = -1
  meas tran edge_low find edge_signal at=$&edge_before > /dev/null
  meas tran edge_high find edge_signal at=$&edge_after > /dev/null
  let edge_half = (edge_low + edge_high)/2

  * FIRST RISE THROUGH HALF THE SWING
  * meas is only asked for a rise that exists, counted against the level as meas reads it.
  let edge_level = $&edge_half
  let edge_samples = length(edge_signal)
  let edge_below = edge_signal[0, edge_samples - 2] lt edge_level
  let edge_above = edge_signal[1, edge_samples - 1] ge edge_level
  let edge_rises = mean(edge_below*edge_above)*(edge_samples - 1)
  unlet edge_below edge_above
  if edge_rises gt 0.5 and edge_high - edge_low gt edge_swing
    meas tran edge_time when edge_signal=$&edge_half rise=1 > /dev/null
    if edge_time gt edge_before
      let edge_valid = 1
    end
  end
end
