measurement test: 10 to 90 percent rise and fall of a burst's envelope

.param t_start=10u t_end=110u
.param tau_1u={1u/ln(9)} tau_3u={3u/ln(9)}

* RC EDGES, 1 US UP AND 3 US DOWN, AND THE REVERSE
bquick_rise quick_rise 0 v = time < t_start ? 0 : time < t_end ? 1 - exp(-(time - t_start)/tau_1u) :
+ (1 - exp(-(t_end - t_start)/tau_1u))*exp(-(time - t_end)/tau_3u)
bslow_rise slow_rise 0 v = time < t_start ? 0 : time < t_end ? 1 - exp(-(time - t_start)/tau_3u) :
+ (1 - exp(-(t_end - t_start)/tau_3u))*exp(-(time - t_end)/tau_1u)

* LINEAR EDGES OF 2.5 AND 5 US, SO 2 AND 4 US FROM 10 TO 90 PERCENT
vlinear linear 0 pwl(0 0 {t_start} 0 {t_start + 2.5u} 1 {t_end} 1 {t_end + 5u} 0)

* RISE STILL UNDER WAY IN THE WINDOW, AND A BURST THAT STAYS ON
vcreeping creeping 0 pwl(0 0 {t_start} 0 50u 1 {t_end} 1 {t_end + 1u} 0)
vstaying staying 0 pwl(0 0 {t_start} 0 {t_start + 1u} 1)

.control
set num_threads=1
save v(quick_rise) v(slow_rise) v(linear) v(creeping) v(staying)
tran 5n 140u 0 5n
let envelope_from = 30u
let envelope_to = 90u

* RC EDGES IN BOTH ORDERS
let envelope_signal = v(quick_rise)
.include benches/measure/envelope_edges.ctl
if envelope_valid = 1
  let rise_us = envelope_rise*1e6
  let fall_us = envelope_fall*1e6
  echo edges_quick_rise_us = $&rise_us
  echo edges_slow_fall_us = $&fall_us
end
let envelope_signal = v(slow_rise)
.include benches/measure/envelope_edges.ctl
if envelope_valid = 1
  let rise_us = envelope_rise*1e6
  let fall_us = envelope_fall*1e6
  echo edges_slow_rise_us = $&rise_us
  echo edges_quick_fall_us = $&fall_us
end

* LINEAR EDGES
let envelope_signal = v(linear)
.include benches/measure/envelope_edges.ctl
if envelope_valid = 1
  let rise_us = envelope_rise*1e6
  let fall_us = envelope_fall*1e6
  echo edges_linear_top_v = $&envelope_top
  echo edges_linear_rise_us = $&rise_us
  echo edges_linear_fall_us = $&fall_us
end

* MISSING ENVELOPE, 90 PERCENT ONLY IN THE WINDOW, NO FALL
unlet envelope_signal
.include benches/measure/envelope_edges.ctl
let refused = 1 - envelope_valid
echo edges_missing_refused = $&refused
let envelope_signal = v(creeping)
.include benches/measure/envelope_edges.ctl
let refused = 1 - envelope_valid
echo edges_creeping_refused = $&refused
let envelope_signal = v(staying)
.include benches/measure/envelope_edges.ctl
let refused = 1 - envelope_valid
echo edges_staying_refused = $&refused

* WINDOW PAST THE RUN
let envelope_signal = v(linear)
let envelope_to = 150u
.include benches/measure/envelope_edges.ctl
let refused = 1 - envelope_valid
echo edges_late_window_refused = $&refused
.endc
.end
