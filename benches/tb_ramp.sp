ramp block on the stage's feed, one 100 us burst into the Verilog-A model

.include circuits/feed_ramp.sp

* BURST
* pa_ctrl raises en and ramp on one clock edge, lowers ramp 100 us later, and lowers en
* t_ramp_down after that (benches/sequence.sp). The run goes on 2 us past en, so that the
* envelope is at rest at both ends.
.include benches/sequence.sp
.param t_rise=5u
.param t_burst=100u
.param t_fall={t_rise + t_burst}
.param t_en_off={t_fall + t_ramp_down}
.param t_stop={t_en_off + 2u}
.csparam t_rise={t_rise}
.csparam t_fall={t_fall}
.csparam t_en_off={t_en_off}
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
venable enable_step vss pwl(0 0 {t_rise-50p} 0 {t_rise+50p} {vdd} {t_en_off-50p} {vdd} {t_en_off+50p} 0)
xenable en enable_step logic vss sg13g2_buf_1

* RAMP BLOCK AND FEED BOND
xdut ramp feed_in feed vdd vss feed_ramp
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
* carrier power into 50 ohm is the opvar p_load. en follows pa_ctrl's and range_hi is high.
* The model takes its defaults, the fit at tt, at every corner.
.model abitx_va abitx_model
nstage en supply supply feed_board 0 out abitx_va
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

* EDGES OF THE CARRIER
* 10 to 90 percent of the amplitude's mean over the last 10 us before ramp falls.
let envelope_signal = amplitude
let envelope_from = t_top
let envelope_to = t_fall
.include benches/measure/envelope_edges.ctl
if envelope_valid = 1
  let rise_us = 1e6*envelope_rise
  let fall_us = 1e6*envelope_fall
  echo amplitude_rise_us = $&rise_us
  echo amplitude_fall_us = $&fall_us
else
  echo no rise or fall of the carrier through 10 and 90 percent
end

* CARRIER LEFT WHEN EN FALLS
* The carrier is down when it last falls through 0.1 percent of the top. The margin is the
* share of t_ramp_down still left then.
let amplitude_at_en = -1
meas tran amplitude_at_en find amplitude at=$&t_en_off > /dev/null
let rest_level = 1e-3*amplitude_top
let t_down = -1
meas tran t_down when amplitude=$&rest_level fall=last > /dev/null
if amplitude_at_en ge 0 and t_down gt t_fall and t_down lt t_en_off
  let residual_pct = 100*amplitude_at_en/amplitude_top
  let down_us = 1e6*(t_down - t_fall)
  let down_margin_pct = 100*(t_en_off - t_down)/(t_en_off - t_fall)
  echo residual_pct = $&residual_pct
  echo down_us = $&down_us
  echo down_margin_pct = $&down_margin_pct
else
  echo the carrier is not down before en falls
end

* ENVELOPE FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
let amplitude_v = amplitude
wrdata envelope.txt amplitude_v

* SPLATTER
* The whole burst, from ramp's rise to en's fall, against the band.
let splatter_envelope = amplitude
let splatter_f0 = 433.92e6
let splatter_low = 433.05e6
let splatter_high = 434.79e6
.include benches/measure/splatter.ctl
if splatter_valid = 1
  echo splatter_db = $&splatter_db
else
  echo no splatter figure for the burst
end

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
