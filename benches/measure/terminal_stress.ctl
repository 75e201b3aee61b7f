* LISTS
* As in stress.ctl, the worst so far is kept in variables across runs. Unset stress_gate_lv
* and stress_bulk_hv to start afresh.
let stress_terminal_valid = 0
if $#lv_drain > 0 and $#lv_drain = $#lv_gate and $#lv_drain = $#lv_source and $#hv_drain > 0 and $#hv_drain = $#hv_gate and $#hv_drain = $#hv_source and $#hv_drain = $#hv_bulk
  let stress_terminal_valid = 1
end
if $?stress_gate_lv = 0
  set stress_gate_lv = 0
  set stress_gate_lv_device = ( none none )
end
if $?stress_bulk_hv = 0
  set stress_bulk_hv = 0
  set stress_bulk_hv_device = ( none none none )
end

* LV GATE TO DRAIN AND SOURCE
if stress_terminal_valid = 1
  let device = 0
  foreach stress_node $lv_drain
    let device = device + 1
    set stress_source = $lv_source[$&device]
    set stress_gate = $lv_gate[$&device]
    let stress_peak = vecmax(abs(v($stress_gate) - v($stress_node)))
    let stress_peak = max(stress_peak, vecmax(abs(v($stress_gate) - v($stress_source))))
    if stress_peak > $stress_gate_lv
      set stress_gate_lv = $&stress_peak
      set stress_gate_lv_device = ( $stress_node $stress_source )
    end
  end
end

* HV TERMINALS TO BULK
if stress_terminal_valid = 1
  let device = 0
  foreach stress_node $hv_drain
    let device = device + 1
    set stress_source = $hv_source[$&device]
    set stress_gate = $hv_gate[$&device]
    set stress_bulk = $hv_bulk[$&device]
    let stress_peak = vecmax(abs(v($stress_node) - v($stress_bulk)))
    let stress_peak = max(stress_peak, vecmax(abs(v($stress_gate) - v($stress_bulk))))
    let stress_peak = max(stress_peak, vecmax(abs(v($stress_source) - v($stress_bulk))))
    if stress_peak > $stress_bulk_hv
      set stress_bulk_hv = $&stress_peak
      set stress_bulk_hv_device = ( $stress_node $stress_source $stress_bulk )
    end
  end
end
