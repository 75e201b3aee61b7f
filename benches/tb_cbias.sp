cascode bias on the driver's pump clocks: lifted cascode gate level

.include circuits/inbuf.sp
.include circuits/driver.sp
.include circuits/casc_bias.sp
.include circuits/switch.sp

.param f0=433.92e6
.csparam f0={f0}

* SUPPLY
vsupply vdd 0 {vdd}

* PUMP CLOCKS
* The driver's own pump stage gives the clocks, on its quiet rail with the input buffer
* and both chains loading it, and the carrier reaches it through the input buffer.
vcarrier carrier 0 sin(0 0.632 {f0})
rsource carrier rf_board 50
rbond rf_board rf_bond 0.1
lbond rf_bond rf_in 1n
xinbuf rf_in in en vq 0 inbuf
ven en 0 pwl(0 0 20n 0 20.1n {vdd})
vrange range_hi 0 {vdd}
xdriver in en range_hi g_hi g_lo pump pumpb vq vdd 0 driver

* LOAD
* The switch, driven by the driver, with its cascode gates on the bias and its drain held
* at the supply through 50 ohm. The wires between the blocks carry their estimated loads.
rdrain vdd drain 50
xbias cg_hi cg_lo drain pump pumpb en range_hi vdd 0 casc_bias
xswitch g_hi g_lo cg_hi cg_lo drain 0 switch
cgate_hi g_hi 0 50f
cgate_lo g_lo 0 10f
ccascode_hi cg_hi 0 20f
ccascode_lo cg_lo 0 10f
cbuffered in 0 10f
cpump pump 0 10f
cpumpb pumpb 0 10f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(cg_hi) v(cg_lo) v(vdd)
let period = 1/f0

* No peak is read here. On the extracted core, 20 ps steps to 300 ns gave a lift within
* 0.3 mV of 5 ps steps to 400 ns at ff, where the lift is least, and 6 mV lower at ss
* (472 mV against 478 mV). reltol=1e-3 moved the lift at ff by 0.3 mV against 1e-4, in
* half the time.
let t_stop = 300n
let t_from = t_stop - 20*period
option reltol=1e-3
tran 20p $&t_stop 0 20p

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
