step_limit bound on the time step, fine and coarse stretches

* A slow sine that the truncation error alone would step through in nanoseconds, and a
* control that asks for the fine step from 40 to 60 ns.
vsignal signal 0 sin(0 1 1e6)
rsignal signal out 1k
csignal out 0 1p
vcontrol control 0 pwl(0 0 40n 0 40.01n 1 60n 1 60.01n 0)
nbound control step_limit_test
.model step_limit_test step_limit fine=5p coarse=100p

.control
pre_osdi $ROOT/build/model/step_limit.osdi
set num_threads=1
tran 1n 100n 0 1n

* MEAN STEP IN EACH STRETCH
* Points strictly inside each stretch, their span over their count less one.
let inside_fine = (time gt 41n)*(time lt 59n)
let inside_coarse = (time gt 70n)*(time lt 99n)
let count_fine = mean(inside_fine)*length(time)
let count_coarse = mean(inside_coarse)*length(time)
if count_fine < 2 or count_coarse < 2
  echo too few points to measure a step
  quit 1
end
let span_fine = vecmax(time*inside_fine) - vecmin(time*inside_fine + 1*(1 - inside_fine))
let span_coarse = vecmax(time*inside_coarse) - vecmin(time*inside_coarse + 1*(1 - inside_coarse))
let step_fine_ps = 1e12*span_fine/(count_fine - 1)
let step_coarse_ps = 1e12*span_coarse/(count_coarse - 1)
echo step_limit_fine_ps = $&step_fine_ps
echo step_limit_coarse_ps = $&step_coarse_ps
.endc
.end
