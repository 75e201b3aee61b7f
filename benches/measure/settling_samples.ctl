* FINAL VALUE
* Plain vector arithmetic stands in for meas, whose own printout would be read as figures.
let settling_status = 0
let settling_time = -1
let settling_leaves = -1
let settling_positions = vector(length(settling_signal))
let settling_window = time ge settling_final_from
let settling_final = mean(settling_signal*settling_window)/mean(settling_window)
let settling_wander = vecmax(settling_signal-10*(1-settling_window))-vecmin(settling_signal+10*(1-settling_window))

* LAST SAMPLE OUTSIDE THE BAND
let settling_outside = abs(settling_signal-settling_final) gt settling_band
let settling_last = vecmax(settling_outside*settling_positions)
let settling_first = floor(mean(time lt settling_start)*length(time) + 0.5)

* A settling time counts only from a start outside the band, and only when the end of the
* run is flat and the signal has stayed inside the band since before settling_latest.
if settling_first ge length(time)
  let settling_status = 4
else
  if settling_outside[settling_first] = 0
    let settling_status = 1
  else
    if settling_last lt length(time) - 1
      let settling_leaves = time[settling_last+1]
      let settling_time = settling_leaves-settling_start
    end
    if settling_wander < settling_wander_limit
      if settling_time lt 0 or settling_leaves ge settling_latest
        let settling_status = 3
      end
    else
      let settling_status = 2
    end
  end
end
