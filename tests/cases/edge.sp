measurement test: time of a rising edge through half its swing

* A STEP AT 100 NS, A DIP BEFORE IT, A FALL, A SMALL STEP AND A FLAT LINE
vstep step 0 pwl(0 0 99.95n 0 100.05n 1.2)
vdip dip 0 pwl(0 1.2 49.95n 1.2 50.05n 0 99.95n 0 100.05n 1.2)
vfall fall 0 pwl(0 1.2 99.95n 1.2 100.05n 0)
vsmall small 0 pwl(0 0 99.95n 0 100.05n 0.3)
vflat flat 0 1.2

.control
set num_threads=1
save v(step) v(dip) v(fall) v(small) v(flat)
tran 10p 200n 0 10p
let edge_before = 80n
let edge_after = 200n
let edge_swing = 0.5

* RISE AT 100 NS, ALSO AFTER A FALL AT 50 NS
let edge_signal = v(step)
.include benches/measure/edge.ctl
if edge_valid = 1
  let edge_ns = edge_time*1e9
  echo edge_step_ns = $&edge_ns
end
let edge_signal = v(dip)
.include benches/measure/edge.ctl
if edge_valid = 1
  let edge_ns = edge_time*1e9
  echo edge_dip_ns = $&edge_ns
end

* FALL, SMALL SWING, FLAT, LEVEL READ BEFORE THE RUN
let edge_signal = v(fall)
.include benches/measure/edge.ctl
let refused = 1 - edge_valid
echo edge_fall_refused = $&refused
let edge_signal = v(small)
.include benches/measure/edge.ctl
let refused = 1 - edge_valid
echo edge_small_refused = $&refused
let edge_signal = v(flat)
.include benches/measure/edge.ctl
let refused = 1 - edge_valid
echo edge_flat_refused = $&refused
let edge_signal = v(step)
let edge_before = -10n
.include benches/measure/edge.ctl
let refused = 1 - edge_valid
echo edge_early_refused = $&refused
.endc
.end
