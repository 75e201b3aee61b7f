* WINDOWS
* Each event's window runs to the next event, and the last one to event_end. The events
* must lie inside the run, and each window must hold a time point as meas reads its limits,
* which events out of order do not.
let event_valid = 0
let event_count = length(event_times)
let event_peaks = vector(event_count)*0 - 1
let event_inside = event_times[0] ge time[0] and event_end le time[length(time) - 1] + 1e-15
let event = 0
while event lt event_count
  let event_from = event_times[event]
  let event_to = event_end
  if event lt event_count - 1
    let event_to = event_times[event + 1]
  end
  let event_from = $&event_from
  let event_to = $&event_to
  let event_points = mean((time ge event_from)*(time le event_to))*length(time)
  let event_inside = event_inside and event_points gt 0.5
  let event = event + 1
end

* PEAK IN EACH WINDOW
if event_inside = 1
  let event = 0
  while event lt event_count
    let event_from = event_times[event]
    let event_to = event_end
    if event lt event_count - 1
      let event_to = event_times[event + 1]
    end
    let event_peak = -1
    meas tran event_peak max event_signal from=$&event_from to=$&event_to > /dev/null
    let event_peaks[event] = event_peak
    let event = event + 1
  end
  let event_valid = 1
end
