cascode bias alone: both gates precharged to VDD in the shortest time between two bursts

.include circuits/casc_bias.sp
.include circuits/switch.sp
.include benches/sequence.sp

.param f0=433.92e6
.param t_fall=250n
.csparam f0={f0}
.csparam t_fall={t_fall}

* SUPPLY
vsupply vdd 0 {vdd}

* PUMP CLOCKS
* Standard cells on their own supply stand in for the driver's pump stage. As there, pump
* follows a NAND of the carrier and en, so it rests high with en low and the clamp is off.
vlogic logic 0 {vdd}
vsquare square 0 pulse(0 {vdd} 0 40p 40p {0.5/f0-40p} {1/f0})
xgate gated square en logic 0 sg13g2_nand2_2
xpump_n pump_n gated logic 0 sg13g2_inv_2
xpump pump pump_n logic 0 sg13g2_inv_8
xpumpb pumpb pump logic 0 sg13g2_inv_8

* CONTROL
* A low-range burst from the start, then en low for the shortest time that pa_ctrl allows,
* with the range left low. en comes from a standard cell, as from the control logic.
venable enable_step 0 pwl(0 {vdd} {t_fall-50p} {vdd} {t_fall+50p} 0)
xenable en enable_step logic 0 sg13g2_buf_1
vrange range_hi 0 0

* LOAD
* The switch's cascode gates, with its lv gates off and its drain at the supply.
rdrain vdd drain 50
xbias cg_hi cg_lo drain pump pumpb en range_hi vdd 0 casc_bias
xswitch 0 0 cg_hi cg_lo drain 0 switch

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(cg_hi) v(cg_lo) v(vdd) v(en)

* No peak is read, so the step is 20 ps. At ss on the extracted core it gave the same
* deficit as 10 ps to 0.01 mV.
let t_stop = t_fall + t_off + 10n
tran 20p $&t_stop 0 20p

let t_end = time[length(time) - 1]
if t_end lt t_stop - 1e-12
  echo run ended early
  quit 1
end

* LOW-RANGE STATE BEFORE EN FALLS
let supply = -1
let burst_gate = -1
meas tran supply find v(vdd) at=$&t_fall > /dev/null
meas tran burst_gate find v(cg_hi) at=$&t_fall > /dev/null

* GATES ONE OFF TIME AFTER EN FALLS
let half = supply/2
let t_en_fall = -1
meas tran t_en_fall when v(en)=$&half fall=1 > /dev/null
let t_read = t_en_fall + t_off
let gate_hi = -1
let gate_lo = -1
if t_en_fall gt t_fall - 5n and t_en_fall lt t_fall + 5n
  meas tran gate_hi find v(cg_hi) at=$&t_read > /dev/null
  meas tran gate_lo find v(cg_lo) at=$&t_read > /dev/null
else
  echo no falling en edge near $&t_fall s
end

if supply le 0 or burst_gate lt -0.1*supply or burst_gate gt 0.1*supply
  echo cg_hi was not pulled low in the low-range burst
else
  if gate_hi gt 0 and gate_lo gt 0
    let high_mv = (supply - gate_hi)*1e3
    let low_mv = (supply - gate_lo)*1e3
    let deficit_mv = max(abs(high_mv), abs(low_mv))
    echo cg_hi $&high_mv mV and cg_lo $&low_mv mV below VDD after $&t_off s with en low
    echo precharge_deficit_mv = $&deficit_mv
  else
    echo no gate level after the off time
  end
end
.endc
.end
