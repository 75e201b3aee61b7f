* LISTS
* The worst so far is kept in variables, so that it carries over from run to run of a deck.
* Unset stress_vds_lv, stress_vds_hv and stress_vdg_hv to start afresh. Each worst is held
* as printed, and a peak replaces it only when it is greater than the printed figure.
let stress_valid = 0
if $#lv_drain > 0 and $#lv_drain = $#lv_source and $#hv_drain > 0 and $#hv_drain = $#hv_gate and $#hv_drain = $#hv_source
  let stress_valid = 1
end
if $?stress_vds_lv = 0
  set stress_vds_lv = 0
  set stress_vds_lv_pair = ( none none )
end
if $?stress_vds_hv = 0
  set stress_vds_hv = 0
  set stress_vds_hv_pair = ( none none )
end
if $?stress_vdg_hv = 0
  set stress_vdg_hv = 0
  set stress_vdg_hv_pair = ( none none )
end

* LV DRAIN TO SOURCE
if stress_valid = 1
  let device = 0
  foreach stress_node $lv_drain
    let device = device + 1
    set stress_source = $lv_source[$&device]
    let stress_peak = vecmax(abs(v($stress_node) - v($stress_source)))
    if stress_peak > $stress_vds_lv
      set stress_vds_lv = $&stress_peak
      set stress_vds_lv_pair = ( $stress_node $stress_source )
    end
  end
end

* HV DRAIN TO SOURCE, DRAIN AND SOURCE TO GATE
if stress_valid = 1
  let device = 0
  foreach stress_node $hv_drain
    let device = device + 1
    set stress_source = $hv_source[$&device]
    set stress_gate = $hv_gate[$&device]
    let stress_peak = vecmax(abs(v($stress_node) - v($stress_source)))
    if stress_peak > $stress_vds_hv
      set stress_vds_hv = $&stress_peak
      set stress_vds_hv_pair = ( $stress_node $stress_source )
    end
    let stress_peak = vecmax(abs(v($stress_node) - v($stress_gate)))
    if stress_peak > $stress_vdg_hv
      set stress_vdg_hv = $&stress_peak
      set stress_vdg_hv_pair = ( $stress_node $stress_gate )
    end
    let stress_peak = vecmax(abs(v($stress_source) - v($stress_gate)))
    if stress_peak > $stress_vdg_hv
      set stress_vdg_hv = $&stress_peak
      set stress_vdg_hv_pair = ( $stress_source $stress_gate )
    end
  end
end
