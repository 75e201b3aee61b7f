* LISTS
* As in stress.ctl, the worst so far is kept in variables across runs. Unset stress_bulk_lv
* to start afresh.
let stress_bulk_valid = 0
if $#lv_drain > 0 and $#lv_drain = $#lv_gate and $#lv_drain = $#lv_source and $#lv_drain = $#lv_bulk
  let stress_bulk_valid = 1
end
if $?stress_bulk_lv = 0
  set stress_bulk_lv = 0
  set stress_bulk_lv_device = ( none none none )
end

* LV TERMINALS TO BULK
if stress_bulk_valid = 1
  let device = 0
  foreach stress_node $lv_drain
    let device = device + 1
    set stress_source = $lv_source[$&device]
    set stress_gate = $lv_gate[$&device]
    set stress_bulk = $lv_bulk[$&device]
    let stress_peak = vecmax(abs(v($stress_node) - v($stress_bulk)))
    let stress_peak = max(stress_peak, vecmax(abs(v($stress_gate) - v($stress_bulk))))
    let stress_peak = max(stress_peak, vecmax(abs(v($stress_source) - v($stress_bulk))))
    if stress_peak > $stress_bulk_lv
      set stress_bulk_lv = $&stress_peak
      set stress_bulk_lv_device = ( $stress_node $stress_source $stress_bulk )
    end
  end
end
