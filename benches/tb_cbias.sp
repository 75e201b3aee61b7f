cascode bias alone: lifted cascode gate level with the pump clocks running

.include circuits/casc_bias.sp
.include circuits/switch.sp

.param f0=433.92e6
.csparam f0={f0}

* SUPPLY
vsupply vdd 0 {vdd}

* PUMP CLOCKS
* Two standard-cell inverters on their own supply stand in for the driver's pump stage.
vlogic logic 0 {vdd}
vsquare square 0 pulse(0 {vdd} 0 40p 40p {0.5/f0-40p} {1/f0})
xpump pump square logic 0 sg13g2_inv_8
xpumpb pumpb pump logic 0 sg13g2_inv_8
ven en 0 pwl(0 0 20n 0 20.1n {vdd})
vrange range_hi 0 {vdd}

* LOAD
* The switch's cascode gates, with its lv gates off and its drain at the supply.
rdrain vdd drain 50
xbias cg_hi cg_lo drain pump pumpb en range_hi vdd 0 casc_bias
xswitch 0 0 cg_hi cg_lo drain 0 switch

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(cg_hi) v(cg_lo) v(vdd)
let period = 1/f0
let t_stop = 400n
let t_from = t_stop - 20*period
tran 5p $&t_stop 0 5p

* SETTLED LIFT OVER THE LAST 20 PERIODS
let gate_hi = -1
let gate_lo = -1
let supply = -1
meas tran gate_hi avg v(cg_hi) from=$&t_from to=$&t_stop > /dev/null
meas tran gate_lo avg v(cg_lo) from=$&t_from to=$&t_stop > /dev/null
meas tran supply avg v(vdd) from=$&t_from to=$&t_stop > /dev/null
if gate_hi > 0 and gate_lo > 0 and supply > 0
  let lift_hi_mv = (gate_hi - supply)*1e3
  let lift_lo_mv = (gate_lo - supply)*1e3
  echo lift_hi_mv = $&lift_hi_mv
  echo lift_lo_mv = $&lift_lo_mv
else
  echo no cascode gate level
end
.endc
.end
