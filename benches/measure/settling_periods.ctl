* GRID
* linearize must have put settling_points samples in every period from time zero, and the
* run must hold more than 100 periods beyond the final ones.
let settling_status = 3
let settling_time = -1
let settling_samples = length(settling_signal)
let settling_periods = floor(settling_samples/settling_points)
let settling_last = settling_points*settling_periods - 1
let settling_grid = settling_periods gt settling_final_count + 100
if settling_grid = 1
  let settling_grid = abs(time[settling_last] - settling_last*settling_step) lt 1e-12
end
let settling_first = ceil(settling_start/settling_period)
let settling_fits = settling_grid and settling_first ge 0 and settling_first lt settling_periods - settling_final_count

* PERIOD MEANS
* Taking the mean over each period keeps the ripple within a period out of the settling time.
if settling_fits = 1
  let settling_means = vector(settling_periods)
  let cycle = 0
  while cycle lt settling_periods
    let settling_means[cycle] = mean(settling_signal[settling_points*cycle, settling_points*cycle + settling_points - 1])
    let cycle = cycle + 1
  end

  * FINAL VALUES
  let settling_final = mean(settling_means[settling_periods - settling_final_count, settling_periods - 1])
  let settling_reference_final = mean(settling_reference[settling_points*(settling_periods - settling_final_count), settling_last])

  * LAST PERIOD OUTSIDE THE BAND AFTER THE START
  let settling_outside = settling_first - 1
  let cycle = settling_first
  while cycle lt settling_periods
    if abs(settling_means[cycle] - settling_final) gt settling_band*settling_final
      let settling_outside = cycle
    end
    let cycle = cycle + 1
  end
  let settling_index = settling_outside + 1
  let settling_after = settling_periods - settling_first

  * A settling time counts only from a start outside the band, so a node that never
  * leaves the band reads as a failure.
  let settling_offset = abs(settling_means[settling_first] - settling_final)
  if settling_offset le settling_band*settling_final
    let settling_status = 1
  else
    if settling_index lt settling_periods - settling_final_count and settling_after gt 100
      let settling_status = 0
      let settling_time = time[settling_points*settling_index] - settling_start
    else
      let settling_status = 2
    end
  end
end
