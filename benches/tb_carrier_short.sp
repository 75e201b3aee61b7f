abitx carrier restored after short gaps, high range

.include circuits/abitx.sp
.include circuits/network.sp
.include circuits/wires.sp
.include benches/sequence.sp

.param range=1
.param f0=433.92e6
.param period={1/f0}

* GAPS, IN NS
* Each gap starts at carrier phase 0, and the carrier returns in phase. The three short ones
* shorten one pulse of the buffer or take it out, and the four longer ones let the tank ring
* most of the way down while the lift is still up.
.param gap1=0.5
.param gap2=0.7
.param gap3=2.3
.param gap4=9.5
.param gap5=12.0
.param gap6=15.0
.param gap7=16.0

* TIMELINE, IN CARRIER PERIODS FROM T = 0
* After each restore the stage runs for 50 periods, longer than the hold-off at ss, before
* the next stop.
.param enable_on=9
.param settled=80          ; full strength, ten periods before the first stop
.param run_on=50
.param drop1=90
.param restore1={drop1 + gap1*1e-9*f0}
.param drop2={floor(restore1) + run_on}
.param restore2={drop2 + gap2*1e-9*f0}
.param drop3={floor(restore2) + run_on}
.param restore3={drop3 + gap3*1e-9*f0}
.param drop4={floor(restore3) + run_on}
.param restore4={drop4 + gap4*1e-9*f0}
.param drop5={floor(restore4) + run_on}
.param restore5={drop5 + gap5*1e-9*f0}
.param drop6={floor(restore5) + run_on}
.param restore6={drop6 + gap6*1e-9*f0}
.param drop7={floor(restore6) + run_on}
.param restore7={drop7 + gap7*1e-9*f0}
.param cycles={floor(restore7) + run_on}
.csparam f0={f0}
.csparam enable_on={enable_on}
.csparam settled={settled}
.csparam cycles={cycles}
.csparam drop1={drop1}
.csparam drop2={drop2}
.csparam drop3={drop3}
.csparam drop4={drop4}
.csparam drop5={drop5}
.csparam drop6={drop6}
.csparam drop7={drop7}
.csparam restore1={restore1}
.csparam restore2={restore2}
.csparam restore3={restore3}
.csparam restore4={restore4}
.csparam restore5={restore5}
.csparam restore6={restore6}
.csparam restore7={restore7}

* CARRIER, 0 DBM AVAILABLE FROM 50 OHM
* Smooth edges, as in tb_carrier.
vcarrier carrier_free 0 sin(0 0.632 {f0})
benvelope envelope 0 v=(1 - 0.5*(tanh((time - {drop1*period})/40p) - tanh((time - {restore1*period})/40p)))
+ *(1 - 0.5*(tanh((time - {drop2*period})/40p) - tanh((time - {restore2*period})/40p)))
+ *(1 - 0.5*(tanh((time - {drop3*period})/40p) - tanh((time - {restore3*period})/40p)))
+ *(1 - 0.5*(tanh((time - {drop4*period})/40p) - tanh((time - {restore4*period})/40p)))
+ *(1 - 0.5*(tanh((time - {drop5*period})/40p) - tanh((time - {restore5*period})/40p)))
+ *(1 - 0.5*(tanh((time - {drop6*period})/40p) - tanh((time - {restore6*period})/40p)))
+ *(1 - 0.5*(tanh((time - {drop7*period})/40p) - tanh((time - {restore7*period})/40p)))
bcarrier carrier 0 v=v(carrier_free)*v(envelope)

* CONTROL
venable enable_step vss pwl(0 0 {enable_on*period-50p} 0 {enable_on*period+50p} {vdd})
vrange range_step vss pwl(0 0 {enable_on*period-t_setup-50p} 0 {enable_on*period-t_setup+50p} {vdd*range})

* TIME STEP
* The start-up is the same as tb_carrier's, which reads its peaks at the fine step, so here it
* runs at 20 ps and is not saved. From one period before saving starts, every step is fine.
vwarm warm_control 0 pwl(0 1 {(settled-1)*period} 1 {(settled-1)*period+0.1n} 0)
nwarm warm_control warm_model
.model warm_model step_limit fine=20p coarse=100p
vstep step_control 0 pwl(0 0 {(settled-1)*period} 0 {(settled-1)*period+0.1n} 1)
nbound step_control bound_model
.model bound_model step_limit fine=5p coarse=100p

.include benches/harness.sp
.include benches/stress_devices.sp

.options method=gear reltol=1e-4
.control
pre_osdi $ROOT/build/model/step_limit.osdi
set num_threads=1

save v(vss)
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
let event_cycles = vector(15)
let event_cycles[0] = settled
let event_cycles[1] = drop1
let event_cycles[2] = restore1
let event_cycles[3] = drop2
let event_cycles[4] = restore2
let event_cycles[5] = drop3
let event_cycles[6] = restore3
let event_cycles[7] = drop4
let event_cycles[8] = restore4
let event_cycles[9] = drop5
let event_cycles[10] = restore5
let event_cycles[11] = drop6
let event_cycles[12] = restore6
let event_cycles[13] = drop7
let event_cycles[14] = restore7
let event_times = event_cycles*period
set event_kinds = ( full_strength carrier_drop carrier_restore carrier_drop carrier_restore carrier_drop carrier_restore carrier_drop carrier_restore carrier_drop carrier_restore carrier_drop carrier_restore carrier_drop carrier_restore )

* DEVICE STRESS
.include benches/measure/stress.ctl
if stress_valid = 0
  echo device lists of unequal length
  quit 1
end

* WORST PAIRS BY EVENT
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
