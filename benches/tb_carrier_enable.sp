abitx carrier stops at 180 and 90 deg and an enable toggle, high range

.include circuits/abitx.sp
.include circuits/network.sp
.include circuits/wires.sp
.include benches/sequence.sp

.param f0=433.92e6
.param period={1/f0}

* TIMELINE, IN CARRIER PERIODS FROM T = 0
* The second half of tb_carrier's events, started the same way. en falls and rises again
* with the carrier running.
.param range=1
.param enable_on=9
.param settled=80.5      ; full strength, ten periods before the first stop
.param first_drop=90.5
.param gap=62.5             ; carrier off, restores 180 deg from the drop
.param run_on=70.25         ; restore to the next drop, moves the drop phase by 270 deg
.param enable_off={first_drop + 2*gap + 2*run_on}
.param enable_back={enable_off + t_off/period}   ; the shortest time with en low that pa_ctrl gives
.param cycles={enable_back + 38}
.csparam f0={f0}
.csparam enable_on={enable_on}
.csparam settled={settled}
.csparam first_drop={first_drop}
.csparam gap={gap}
.csparam run_on={run_on}
.csparam enable_off={enable_off}
.csparam enable_back={enable_back}
.csparam cycles={cycles}

* CARRIER, 0 DBM AVAILABLE FROM 50 OHM
* Edges of about 90 ps, centred on the drop and restore instants. The envelope is a smooth
* function of time because a PWL corner on the restore stopped ngspice with a time step too
* small after the coarse stretch of a long gap.
.param drop1={first_drop*period}
.param restore1={(first_drop + gap)*period}
.param drop2={(first_drop + gap + run_on)*period}
.param restore2={(first_drop + 2*gap + run_on)*period}
vcarrier carrier_free 0 sin(0 0.632 {f0})
benvelope envelope 0 v=1 - 0.5*(tanh((time - {drop1})/40p) - tanh((time - {restore1})/40p))
+ - 0.5*(tanh((time - {drop2})/40p) - tanh((time - {restore2})/40p))
bcarrier carrier 0 v=v(carrier_free)*v(envelope)

* CONTROL
venable enable_step vss pwl(0 0
+ {enable_on*period-50p} 0 {enable_on*period+50p} {vdd}
+ {enable_off*period-50p} {vdd} {enable_off*period+50p} 0
+ {enable_back*period-50p} 0 {enable_back*period+50p} {vdd})
vrange range_step vss pwl(0 0 {enable_on*period-t_setup-50p} 0 {enable_on*period-t_setup+50p} {vdd*range})

* TIME STEP
* Fine from 11 periods before the first stop, while the carrier runs and for 30 ns after
* each stop, over ten time constants of the tank's ring, and coarse through the rest of a
* gap. The start-up is the same as tb_carrier's, which reads its peaks at the fine step, so
* here it runs at 20 ps and is not saved. Saving starts half a period into the fine step.
vwarm warm_control 0 pwl(0 1 {(settled-1)*period} 1 {(settled-1)*period+0.1n} 0)
nwarm warm_control warm_model
.model warm_model step_limit fine=20p coarse=100p
vstep step_control 0 pwl(0 0 {(settled-1)*period} 0 {(settled-1)*period+0.1n} 1
+ {drop1+30n} 1 {drop1+30.1n} 0 {restore1-2n} 0 {restore1-1.9n} 1
+ {drop2+30n} 1 {drop2+30.1n} 0 {restore2-2n} 0 {restore2-1.9n} 1)
nbound step_control bound_model
.model bound_model step_limit fine=5p coarse=100p

.include benches/harness.sp
.include benches/stress_devices.sp

.options method=gear reltol=1e-4
.control
pre_osdi $ROOT/build/model/step_limit.osdi
set num_threads=1

save v(vss) v(xdut.cg_hi)
foreach node $lv_drain $lv_source $hv_drain $hv_gate $hv_source
  save v($node)
end

let period = 1/f0
* The step bound can leave the last point a few ps short of the stop time, so the run goes
* on 20 ps past it.
let t_stop = cycles*period
let t_run = t_stop + 20e-12
let t_save = (settled - 0.5)*period
tran 100p $&t_run $&t_save 100p

let t_end = time[length(time) - 1]
if t_end lt t_stop - 1e-12
  echo run ended early
  quit 1
end

* EVENTS
let event_cycles = vector(7)
let event_cycles[0] = settled
let gap_index = 0
while gap_index lt 2
  let event_cycles[2*gap_index + 1] = first_drop + gap_index*(gap + run_on)
  let event_cycles[2*gap_index + 2] = first_drop + gap_index*(gap + run_on) + gap
  let gap_index = gap_index + 1
end
let event_cycles[5] = enable_off
let event_cycles[6] = enable_back
let event_times = event_cycles*period
set event_kinds = ( full_strength carrier_drop carrier_restore carrier_drop carrier_restore enable_fall enable_rise )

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
.endc
.end
