ramp block on the stage's feed, one 100 us burst into the Verilog-A model

.include circuits/ramp.sp

* BURST
* t_ramp_down is the time that pa_ctrl keeps en high after it lowers ramp. It will come from
* benches/sequence.sp once pa_ctrl carries it.
.param t_ramp_down=10u
.param t_rise=5u
.param t_burst=100u
.param t_fall={t_rise + t_burst}
.param t_stop={t_fall + t_ramp_down}
.csparam t_rise={t_rise}
.csparam t_fall={t_fall}
.csparam t_stop={t_stop}

* SUPPLY AND FEED_IN
* feed_in takes the board supply through its own bond wire and carries 20 pF of cmim, as the
* macro's vdd does.
vsupply supply 0 {vdd}
vfeed_in_sense supply feed_in_board 0
lb_feed_in feed_in_board feed_in_b 1n
rb_feed_in feed_in_b feed_in 0.1
xcdec1 feed_in vss cap_cmim w=58u l=58u
xcdec2 feed_in vss cap_cmim w=58u l=58u
xcdec3 feed_in vss cap_cmim w=58u l=58u
xcdec4 feed_in vss cap_cmim w=58u l=58u
vchip_sense supply vdd 0
vground vss 0 0

* CONTROL
* ramp comes from a standard cell on its own supply, as from the control logic.
vlogic logic vss {vdd}
vramp ramp_step vss pwl(0 0 {t_rise-50p} 0 {t_rise+50p} {vdd} {t_fall-50p} {vdd} {t_fall+50p} 0)
xramp ramp ramp_step logic vss sg13g2_buf_1

* RAMP BLOCK AND FEED BOND
xdut ramp feed_in feed vdd vss ramp
vfeed_sense feed feed_bond 0
lb_feed feed_bond feed_b 1n
rb_feed feed_b feed_board 0.1

* BOARD DECOUPLING AT THE FOOT OF L_FEED
* 1 nF in 0402, with its ESR and mounted ESL. The feed follows the header only while this
* capacitor is small. With the model's 100 ohm of DC load it adds a pole at about 0.1 us,
* where 100 nF would set a 10 us edge of its own and hold charge into the next burst.
cboard feed_board board_esl 1n
lboard board_esl board_esr 0.5n
rboard board_esr 0 0.1

* STAGE
* The model's feed pin draws the stage's feed current for the present feed voltage, and its
* carrier power into 50 ohm is the opvar p_load. en and range_hi are held high.
.model abitx_va abitx_model
nstage supply supply supply feed_board 0 out abitx_va
rload out 0 50

* DEVICES OF THE BLOCK, FOR THE STRESS MEASUREMENTS
* lv: xtop xbottom xnref xnpb xpref xpup xndn xnbsink xnkeep
* hv: xpsw xnsw xfollow xnbsw xbleed
.control
set lv_drain = ( xdut.mid feed xdut.nbias xdut.pbias xdut.pbias xdut.up xdut.down xdut.sink xdut.gate_bottom )
set lv_gate = ( xdut.gate_top xdut.gate_bottom xdut.nbias xdut.nbias xdut.pbias xdut.pbias xdut.nbias xdut.nbias xdut.nbias )
set lv_source = ( feed_in xdut.mid vss vss vdd vdd vss vss vss )
set lv_bulk = ( feed_in xdut.mid vss vss vdd vdd vss vss vss )
set hv_drain = ( xdut.gate_top xdut.gate_top vdd xdut.gate_bottom feed )
set hv_gate = ( ramp ramp xdut.gate_top ramp xdut.gate_top )
set hv_source = ( xdut.up xdut.down xdut.gate_bottom xdut.sink vss )
set hv_bulk = ( vdd vss vss vss vss )
.endc

.control
pre_osdi $ROOT/build/model/abitx.osdi
set num_threads=1
save v(feed) v(feed_in) v(vdd) v(vss) v(ramp) v(xdut.mid) v(xdut.gate_top) v(xdut.gate_bottom)
+ v(xdut.nbias) v(xdut.pbias) v(xdut.up) v(xdut.down) v(xdut.sink)
+ i(vfeed_in_sense) i(vchip_sense) i(vfeed_sense) @nstage[p_load]

* Only p_load is read from the model, so its carrier need not be resolved. A 5 ns step gave
* the same edge times to 0.001 us at the three corners.
tran 20n $&t_stop 0 20n

let t_end = time[length(time) - 1]
if t_end lt t_stop - 1e-12
  echo run ended early
  quit 1
end

let amplitude = sqrt(2*50*@nstage[p_load])

* FULL POWER
* The last 10 us before ramp falls.
let t_top = t_fall - 10u
let feed_top = -1
let amplitude_top = -1
let feed_in_top = -1
let feed_current = -1
meas tran feed_top avg v(feed) from=$&t_top to=$&t_fall > /dev/null
meas tran feed_in_top avg v(feed_in) from=$&t_top to=$&t_fall > /dev/null
meas tran amplitude_top avg amplitude from=$&t_top to=$&t_fall > /dev/null
meas tran feed_current avg i(vfeed_sense) from=$&t_top to=$&t_fall > /dev/null
if feed_top le 0 or amplitude_top le 0 or feed_current le 0
  echo no feed or no carrier at full power
  quit 1
end
let drop = feed_in_top - feed_top
let header_drop_mv = 1e3*drop
let header_ron_ohm = drop/feed_current
let header_loss_pct = 100*drop/feed_in_top
let feed_current_ma = 1e3*feed_current
echo feed_top_v = $&feed_top
echo amplitude_top_v = $&amplitude_top
echo feed_current_ma = $&feed_current_ma
echo header_drop_mv = $&header_drop_mv
echo header_ron_ohm = $&header_ron_ohm
echo header_loss_pct = $&header_loss_pct

* IDLE
* The block's own current from feed_in and vdd in the last 3 us before ramp rises.
let t_idle = t_rise - 3u
let block_current = i(vfeed_in_sense) + i(vchip_sense)
let idle_current = -1
let feed_idle = -1
meas tran idle_current avg block_current from=$&t_idle to=$&t_rise > /dev/null
meas tran feed_idle avg v(feed) from=$&t_idle to=$&t_rise > /dev/null
if idle_current le 0 or feed_idle lt -0.1
  echo no idle current or feed level before ramp rises
  quit 1
end
let idle_ua = 1e6*idle_current
let feed_idle_mv = 1e3*feed_idle
echo idle_ua = $&idle_ua
echo feed_idle_mv = $&feed_idle_mv

* EDGES
* Times of the 10 and 90 percent points from the ramp edge that starts them, and the 10 to
* 90 percent rise and fall. A point that is never reached is reported and not printed.
let feed_signal = v(feed)
let amplitude_signal = amplitude
foreach edge_name feed amplitude
  let edge_signal = {$edge_name}_signal
  let low = 0.1*{$edge_name}_top
  let high = 0.9*{$edge_name}_top
  let rise_low = -1
  let rise_high = -1
  let fall_high = -1
  let fall_low = -1
  meas tran rise_low when edge_signal=$&low rise=1 td=$&t_rise > /dev/null
  meas tran rise_high when edge_signal=$&high rise=1 td=$&t_rise > /dev/null
  meas tran fall_high when edge_signal=$&high fall=1 td=$&t_fall > /dev/null
  meas tran fall_low when edge_signal=$&low fall=1 td=$&t_fall > /dev/null
  if rise_low gt t_rise and rise_high gt rise_low and rise_high lt t_fall
    let rise_low_us = 1e6*(rise_low - t_rise)
    let rise_high_us = 1e6*(rise_high - t_rise)
    let rise_us = 1e6*(rise_high - rise_low)
    echo {$edge_name}_rise_10_us = $&rise_low_us
    echo {$edge_name}_rise_90_us = $&rise_high_us
    echo {$edge_name}_rise_us = $&rise_us
  else
    echo $edge_name does not rise through 10 and 90 percent
  end
  if fall_high gt t_fall and fall_low gt fall_high
    let fall_high_us = 1e6*(fall_high - t_fall)
    let fall_low_us = 1e6*(fall_low - t_fall)
    let fall_us = 1e6*(fall_low - fall_high)
    echo {$edge_name}_fall_90_us = $&fall_high_us
    echo {$edge_name}_fall_10_us = $&fall_low_us
    echo {$edge_name}_fall_us = $&fall_us
  else
    echo $edge_name does not fall through 90 and 10 percent within t_ramp_down
  end
end

* AMPLITUDE LEFT AT THE END OF T_RAMP_DOWN
let amplitude_end_pct = 100*amplitude[length(amplitude) - 1]/amplitude_top
echo amplitude_end_pct = $&amplitude_end_pct

* DEVICE STRESS
* Drain-source of lv and hv devices, hv drain and source to gate, lv terminals to bulk over
* the whole run, then lv gate to source and drain. The lv gates see the full supply only
* while the block is on, as in any logic gate.
.include benches/measure/stress.ctl
.include benches/measure/bulk_stress.ctl
if stress_valid = 0 or stress_bulk_valid = 0
  echo device lists of unequal length
  quit 1
end
let gate_lv_max = 0
let device = 0
foreach gate_node $lv_gate
  let device = device + 1
  set drain_node = $lv_drain[$&device]
  set source_node = $lv_source[$&device]
  let gate_lv_max = max(gate_lv_max, vecmax(abs(v($gate_node) - v($source_node))))
  let gate_lv_max = max(gate_lv_max, vecmax(abs(v($gate_node) - v($drain_node))))
end
echo vds_lv_max_v = $stress_vds_lv
echo worst lv drain-source between $stress_vds_lv_pair
echo bulk_lv_max_v = $stress_bulk_lv
echo gate_lv_max_v = $&gate_lv_max
echo vds_hv_max_v = $stress_vds_hv
echo vdg_hv_max_v = $stress_vdg_hv

* OFF STATE
* Every pair of terminals of every lv device just before ramp rises, with the header off and
* feed held near zero.
let t_off_state = t_rise - 0.1u
let off_lv_max = 0
let device = 0
foreach drain_node $lv_drain
  let device = device + 1
  set gate_node = $lv_gate[$&device]
  set source_node = $lv_source[$&device]
  set bulk_node = $lv_bulk[$&device]
  let terminals = vector(4)
  let terminal = -10
  meas tran terminal find v($drain_node) at=$&t_off_state > /dev/null
  let terminals[0] = terminal
  let terminal = -10
  meas tran terminal find v($gate_node) at=$&t_off_state > /dev/null
  let terminals[1] = terminal
  let terminal = -10
  meas tran terminal find v($source_node) at=$&t_off_state > /dev/null
  let terminals[2] = terminal
  let terminal = -10
  meas tran terminal find v($bulk_node) at=$&t_off_state > /dev/null
  let terminals[3] = terminal
  if vecmin(terminals) lt -1
    echo no off-state voltage on $drain_node $gate_node $source_node $bulk_node
    quit 1
  end
  let off_lv_max = max(off_lv_max, vecmax(terminals) - vecmin(terminals))
end
echo off_lv_max_v = $&off_lv_max
.endc
.end
