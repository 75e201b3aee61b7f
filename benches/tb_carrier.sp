abitx carrier loss and enable toggle, high range

.include circuits/abitx.sp
.include circuits/network.sp
.include circuits/wires.sp

.param f0=433.92e6
.param period={1/f0}

* TIMELINE, IN CARRIER PERIODS FROM T = 0
.param enable_on=9
.param first_drop=90
.param spacing=92.75        ; drop to drop, moves the drop phase by 270 deg
.param gap=62.5             ; carrier off, restores 180 deg from the drop
.param enable_off=460
.param enable_back=482
.param cycles=520
.csparam f0={f0}
.csparam enable_on={enable_on}
.csparam first_drop={first_drop}
.csparam spacing={spacing}
.csparam gap={gap}
.csparam enable_off={enable_off}
.csparam enable_back={enable_back}
.csparam cycles={cycles}

* CARRIER, 0 DBM AVAILABLE FROM 50 OHM
* The envelope edges are 100 ps long and centred on the drop and restore instants.
vcarrier carrier_free 0 sin(0 0.632 {f0})
venvelope envelope 0 pwl(0 1
+ {(first_drop)*period-50p} 1 {(first_drop)*period+50p} 0
+ {(first_drop+gap)*period-50p} 0 {(first_drop+gap)*period+50p} 1
+ {(first_drop+spacing)*period-50p} 1 {(first_drop+spacing)*period+50p} 0
+ {(first_drop+spacing+gap)*period-50p} 0 {(first_drop+spacing+gap)*period+50p} 1
+ {(first_drop+2*spacing)*period-50p} 1 {(first_drop+2*spacing)*period+50p} 0
+ {(first_drop+2*spacing+gap)*period-50p} 0 {(first_drop+2*spacing+gap)*period+50p} 1
+ {(first_drop+3*spacing)*period-50p} 1 {(first_drop+3*spacing)*period+50p} 0
+ {(first_drop+3*spacing+gap)*period-50p} 0 {(first_drop+3*spacing+gap)*period+50p} 1)
bcarrier carrier 0 v=v(carrier_free)*v(envelope)

* CONTROL
venable enable_step vss pwl(0 0
+ {enable_on*period-50p} 0 {enable_on*period+50p} {vdd}
+ {enable_off*period-50p} {vdd} {enable_off*period+50p} 0
+ {enable_back*period-50p} 0 {enable_back*period+50p} {vdd})
vrange range_step vss pwl(0 0 1n 0 1.1n {vdd})

.include benches/harness.sp
.include benches/stress_devices.sp

.options method=gear reltol=1e-4
.control
set num_threads=1

save v(vss) i(vfeed) i(vchip) v(xdut.cg_hi)
foreach node $lv_drain $lv_source $hv_drain $hv_gate $hv_source
  save v($node)
end

let period = 1/f0
let t_stop = cycles*period
tran 5p $&t_stop 0 5p

let t_end = time[length(time) - 1]
if t_end lt t_stop - 1e-12
  echo run ended early
  quit 1
end

* EVENTS
let event_cycles = vector(11)
let event_cycles[0] = enable_on
let gap_index = 0
while gap_index lt 4
  let event_cycles[2*gap_index + 1] = first_drop + gap_index*spacing
  let event_cycles[2*gap_index + 2] = first_drop + gap_index*spacing + gap
  let gap_index = gap_index + 1
end
let event_cycles[9] = enable_off
let event_cycles[10] = enable_back
let event_times = event_cycles*period
set event_kinds = ( enable_rise carrier_drop carrier_restore carrier_drop carrier_restore carrier_drop carrier_restore carrier_drop carrier_restore enable_fall enable_rise )

* IDLE SUPPLY CURRENT
* Taken over the last 40 ns of each gap, and the largest of the four is printed.
let window_signal = i(vfeed) + i(vchip)
let window_from = vector(4)
let window_to = vector(4)
let gap_index = 0
while gap_index lt 4
  let t_restore = event_times[2*gap_index + 2]
  let window_from[gap_index] = t_restore - 45e-9
  let window_to[gap_index] = t_restore - 5e-9
  let gap_index = gap_index + 1
end
.include benches/measure/window_means.ctl
if window_valid = 0
  echo no idle current in the gaps
  quit 1
end
let gap_index = 0
while gap_index lt 4
  let idle_gap_ma = window_means[gap_index]*1e3
  echo idle current in gap $&gap_index: $&idle_gap_ma mA
  let gap_index = gap_index + 1
end
let idle_worst = window_largest*1e3

* DEVICE STRESS
.include benches/measure/stress.ctl
if stress_valid = 0
  echo device lists of unequal length
  quit 1
end

* WORST PAIRS BY EVENT
* Peak of each worst pair from one event to the next, so that a failure can be traced to its event.
set first = $stress_vds_lv_pair[1]
set second = $stress_vds_lv_pair[2]
let stress_lv = abs(v($first) - v($second))
echo worst vds_lv from $first to $second
set first = $stress_vds_hv_pair[1]
set second = $stress_vds_hv_pair[2]
let stress_hv = abs(v($first) - v($second))
echo worst vds_hv from $first to $second
set first = $stress_vdg_hv_pair[1]
set second = $stress_vdg_hv_pair[2]
let stress_dg = abs(v($first) - v($second))
echo worst vdg_hv from $first to $second
echo peaks of these three pairs after each event in V

let event_end = t_stop
let event_signal = stress_lv
.include benches/measure/event_peaks.ctl
let peaks_lv = event_peaks
let event_signal = stress_hv
.include benches/measure/event_peaks.ctl
let peaks_hv = event_peaks
let event_signal = stress_dg
.include benches/measure/event_peaks.ctl
let peaks_dg = event_peaks
if event_valid = 0
  echo event windows outside the run
  quit 1
end

let k = 0
while k lt length(event_times)
  let t_from_ns = event_times[k]*1e9
  let phase_deg = floor(360*(event_cycles[k] - floor(event_cycles[k] + 1e-6)) + 0.5)
  let slot = k + 1
  set kind = $event_kinds[$&slot]
  let peak_lv = peaks_lv[k]
  let peak_hv = peaks_hv[k]
  let peak_dg = peaks_dg[k]
  echo from $&t_from_ns ns $kind at carrier phase $&phase_deg deg peaks $&peak_lv $&peak_hv $&peak_dg V
  let k = k + 1
end

echo vds_lv_max_v = $stress_vds_lv
echo vds_hv_max_v = $stress_vds_hv
echo vdg_hv_max_v = $stress_vdg_hv
echo idle_ma = $&idle_worst
.endc
.end
