driver alone into the switch: edges and duty at the high segment's gate

.include circuits/driver.sp
.include circuits/switch.sp

.param f0=433.92e6
.csparam f0={f0}

* SUPPLY
vsupply vdd 0 {vdd}

* INPUT
* A 50% square from a standard cell on its own supply stands in for the input buffer,
* with about 60 ps edges.
vlogic logic 0 {vdd}
vsquare square 0 pulse(0 {vdd} 0 40p 40p {0.5/f0-40p} {1/f0})
xsource in square logic 0 sg13g2_buf_4
ven en 0 {vdd}
vrange range_hi 0 {vdd}

* LOAD
* The switch with its cascode gates at a lift of 1.45 V and its drain held at the supply
* through 50 ohm.
vcascode cascode 0 1.45
rdrain vdd drain 50
xdriver in en range_hi g_hi g_lo pump pumpb vq vdd 0 driver
xswitch g_hi g_lo cascode cascode drain 0 switch

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(g_hi) v(vq)
let period = 1/f0
let t_stop = 80*period
let t_from = 60*period
tran 2p $&t_stop 0 2p

* EDGES AND DUTY OVER THE LAST 20 PERIODS
let top = -1
let bottom = -1
meas tran top max v(g_hi) from=$&t_from to=$&t_stop > /dev/null
meas tran bottom min v(g_hi) from=$&t_from to=$&t_stop > /dev/null
let swing = top - bottom
let low_level = bottom + 0.2*swing
let high_level = bottom + 0.8*swing
let mid_level = bottom + 0.5*swing
let r1 = -1
let r2 = -1
let f1 = -1
let f2 = -1
let m1 = -1
let m2 = -1
let m3 = -1
meas tran r1 when v(g_hi)=$&low_level rise=1 td=$&t_from > /dev/null
meas tran r2 when v(g_hi)=$&high_level rise=1 td=$&t_from > /dev/null
meas tran f1 when v(g_hi)=$&high_level fall=1 td=$&t_from > /dev/null
meas tran f2 when v(g_hi)=$&low_level fall=1 td=$&t_from > /dev/null
meas tran m1 when v(g_hi)=$&mid_level rise=1 td=$&t_from > /dev/null
meas tran m2 when v(g_hi)=$&mid_level fall=1 td=$&t_from > /dev/null
meas tran m3 when v(g_hi)=$&mid_level rise=2 td=$&t_from > /dev/null

if swing > 0.5 and r2 > r1 and f2 > f1 and m3 > m1 and r1 > 0 and f1 > 0
  let rise_ps = (r2 - r1)*1e12
  let fall_ps = (f2 - f1)*1e12
  let duty = (m2 - m1)/(m3 - m1)
  if duty < 0
    let duty = 1 + duty
  end
  let edge_ps = max(rise_ps, fall_ps)
  let duty_pct = 100*duty
  echo g_hi 20 to 80 percent: rise $&rise_ps ps, fall $&fall_ps ps, swing $&swing V
  echo edge_ps = $&edge_ps
  echo duty_pct = $&duty_pct
else
  echo no full swing at g_hi
end
.endc
.end
