* WINDOWS
* Every window must lie inside the run and hold at least two time points, as meas reads
* its limits.
let window_valid = 0
let window_count = length(window_from)
let window_means = vector(window_count)*0
let window_largest = 0
let window_inside = window_count eq length(window_to)
let window = 0
while window lt window_count and window_inside = 1
  let window_start = window_from[window]
  let window_stop = window_to[window]
  let window_start = $&window_start
  let window_stop = $&window_stop
  let window_points = mean((time ge window_start)*(time le window_stop))*length(time)
  let window_inside = window_start ge time[0] and window_stop le time[length(time) - 1] + 1e-15 and window_points gt 1.5
  let window = window + 1
end

* MEAN OF EACH WINDOW, THE LARGEST
if window_inside = 1
  let window = 0
  while window lt window_count
    let window_start = window_from[window]
    let window_stop = window_to[window]
    let window_mean = 0
    meas tran window_mean avg window_signal from=$&window_start to=$&window_stop > /dev/null
    let window_means[window] = window_mean
    if window = 0 or window_mean gt window_largest
      let window_largest = window_mean
    end
    let window = window + 1
  end
  let window_valid = 1
end
