* LOOP GAIN
* Tian's double injection: the voltage run gives loop_v1 and loop_i1, the current run
* loop_v2 and loop_i2, all at the probe.
let loop_gain = -1/(1-1/(2*(loop_i1*loop_v2-loop_v1*loop_i2)+loop_v1+loop_i2))
let loop_gain_db = db(loop_gain)
let loop_phase = cph(loop_gain)
let loop_frequency = real(frequency)
let loop_count = length(loop_gain_db)
let loop_dc_gain = loop_gain_db[0]

* UNITY CROSSINGS, WORST MARGIN
* The phase is the continuous one from the lowest frequency and is not wrapped, so a loop
* whose phase has passed -180 deg at its crossing reads as a negative margin.
let loop_crossings = 0
let loop_margin = 360
let loop_unity = 0
let loop_point = 1
while loop_point < loop_count
  let loop_before = loop_gain_db[loop_point-1]
  let loop_after = loop_gain_db[loop_point]
  if loop_before*loop_after <= 0
    if loop_before ne loop_after
      let loop_share = loop_before/(loop_before-loop_after)
      let loop_turn = loop_phase[loop_point-1]+loop_share*(loop_phase[loop_point]-loop_phase[loop_point-1])
      let loop_here = 180-abs(loop_turn)*180/pi
      let loop_crossings = loop_crossings+1
      if loop_here < loop_margin
        let loop_margin = loop_here
        let loop_unity = exp(log(loop_frequency[loop_point-1])+loop_share*(log(loop_frequency[loop_point])-log(loop_frequency[loop_point-1])))
      end
    end
  end
  let loop_point = loop_point+1
end
let loop_valid = loop_crossings gt 0
