driver into the switch, fed by the input buffer: edges and duty at the high segment's gate

.include circuits/inbuf.sp
.include circuits/driver.sp
.include circuits/casc_bias.sp
.include circuits/switch.sp

.param f0=433.92e6
.csparam f0={f0}

* SUPPLY
vsupply vdd 0 {vdd}

* INPUT
* The carrier at 0 dBm from 50 ohm and a 1 nH bond wire reaches the driver through the
* input buffer, which runs from the driver's quiet rail as in the macro.
vcarrier carrier 0 sin(0 0.632 {f0})
rsource carrier rf_board 50
rbond rf_board rf_bond 0.1
lbond rf_bond rf_in 1n
xinbuf rf_in in en vq 0 inbuf
cbuffered in 0 10f
ven en 0 pwl(0 0 20n 0 20.1n {vdd})
vrange range_hi 0 {vdd}

* LOAD
* The switch, with its drain held at the supply through 50 ohm and its cascode gates on the
* cascode bias, whose flying capacitors load the pump stage and the quiet rail. The wires
* between the blocks carry their estimated loads.
rdrain vdd drain 50
xdriver in en range_hi g_hi g_lo pump pumpb vq vdd 0 driver
xswitch g_hi g_lo cg_hi cg_lo drain 0 switch
xbias cg_hi cg_lo drain pump pumpb en range_hi vdd 0 casc_bias
cgate_hi g_hi 0 50f
cgate_lo g_lo 0 10f
ccascode_hi cg_hi 0 20f
ccascode_lo cg_lo 0 10f
cpump pump 0 10f
cpumpb pumpb 0 10f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(g_hi) v(vq)
let period = 1/f0
let t_stop = 80*period
let t_from = 60*period

* At ss on the extracted core, 5 ps steps gave the same edge (88.2 ps) and duty (35.4 %) as
* 2 ps steps.
tran 5p $&t_stop 0 5p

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

* Each edge is timed from half a period before its own half-swing crossing, so that the
* start of the window cannot fall inside an edge, wherever the input buffer puts its phase.
meas tran m1 when v(g_hi)=$&mid_level rise=1 td=$&t_from > /dev/null
if m1 gt t_from
  meas tran m2 when v(g_hi)=$&mid_level fall=1 td=$&m1 > /dev/null
end
if m2 gt m1
  meas tran m3 when v(g_hi)=$&mid_level rise=1 td=$&m2 > /dev/null
  let rise_from = m1 - period/2
  let fall_from = m2 - period/2
  meas tran r1 when v(g_hi)=$&low_level rise=1 td=$&rise_from > /dev/null
  meas tran r2 when v(g_hi)=$&high_level rise=1 td=$&rise_from > /dev/null
  meas tran f1 when v(g_hi)=$&high_level fall=1 td=$&fall_from > /dev/null
  meas tran f2 when v(g_hi)=$&low_level fall=1 td=$&fall_from > /dev/null
end

if swing > 0.5 and m2 > m1 and m3 > m2 and r1 > 0 and r1 lt m1 and r2 gt m1 and f1 > 0 and f1 lt m2 and f2 gt m2
  let rise_ps = (r2 - r1)*1e12
  let fall_ps = (f2 - f1)*1e12
  let duty = (m2 - m1)/(m3 - m1)
  let edge_ps = max(rise_ps, fall_ps)
  let duty_pct = 100*duty
  echo g_hi 20 to 80 percent: rise $&rise_ps ps, fall $&fall_ps ps, swing $&swing V
  echo edge_ps = $&edge_ps
  echo duty_pct = $&duty_pct
else
  echo no full swing or no whole period at g_hi, swing $&swing V
end
.endc
.end
