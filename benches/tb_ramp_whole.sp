abitx through one whole ramp at 1.32 V, high range

.include circuits/abitx.sp
.include circuits/network.sp
.include circuits/wires.sp
.include benches/sequence.sp

.param f0=433.92e6
.csparam f0={f0}

* TIMELINE
* pa_ctrl raises en and ramp on one clock edge. ramp falls once the carrier has reached its
* top (90 percent 4.2 us after ramp at tt in tb_ramp), and the run ends 6.5 us later, when
* the carrier is down. en would stay
* high until t_ramp_down after the fall, with nothing left to see.
.param t_range=1n
.param t_enable={t_range + t_setup}
.param t_ramp_fall={t_enable + 4.5u}
.param t_stop={t_ramp_fall + 6.5u}
.csparam t_enable={t_enable}
.csparam t_ramp_fall={t_ramp_fall}
.csparam t_stop={t_stop}

* CARRIER, 0 DBM AVAILABLE
vcarrier carrier 0 sin(0 0.632 {f0})

* SUPPLIES
vsupply supply 0 {vdd}
vfeed supply feed_board 0
vchip supply vdd_board 0
rsource carrier rf_board 50

* CONTROL
* As benches/harness.sp, but with ramp driven as pa_ctrl drives it.
vlogic logic vss {vdd}
venable enable_step vss pwl(0 0 {t_enable-50p} 0 {t_enable+50p} {vdd})
vrange range_step vss pwl(0 0 {t_range-50p} 0 {t_range+50p} {vdd})
vramp ramp_step vss pwl(0 0 {t_enable-50p} 0 {t_enable+50p} {vdd} {t_ramp_fall-50p} {vdd} {t_ramp_fall+50p} 0)
xenable en enable_step logic vss sg13g2_buf_1
xrange range_hi range_step logic vss sg13g2_buf_1
xramp ramp ramp_step logic vss sg13g2_buf_1

* MACRO, BOARD AND LOAD
xdut rf_in en range_hi ramp drain tank trap feed_in feed vdd vss abitx
xnetwork drain tank trap feed_in feed vdd vss rf_in out feed_board vdd_board rf_board 0 network
xwires drain xdut.g_hi xdut.g_lo xdut.cg_hi xdut.cg_lo xdut.buffered xdut.pump xdut.pumpb vss abitx_wires
rload out 0 50
.options klu

.include benches/stress_devices.sp

.options method=gear reltol=1e-4
.control
set num_threads=1

save v(out) v(feed)
foreach node $lv_drain $lv_gate $lv_source $lv_bulk $hv_drain $hv_gate $hv_source $hv_bulk
  save v($node)
end

* A whole ramp is about 5000 carrier periods. A start at reltol 1e-4 was on course for about
* four hours, so it runs at 1e-3. That moved tb_pa's power by 0.002 dB and its turn-on by 5 mV
* at tt and ss, and was not compared on stress peaks.
option reltol=1e-3
tran 5p $&t_stop 0 5p

let t_end = time[length(time) - 1]
if t_end lt t_stop - 1e-12
  echo run ended early
  quit 1
end

* DEVICE STRESS OVER THE WHOLE RUN
.include benches/measure/stress.ctl
if stress_valid = 0
  echo device lists of unequal length
  quit 1
end
echo worst lv device from $stress_vds_lv_pair[1] to $stress_vds_lv_pair[2]
echo worst hv device from $stress_vds_hv_pair[1] to $stress_vds_hv_pair[2]
echo vds_lv_max_v = $stress_vds_lv
echo vds_hv_max_v = $stress_vds_hv
echo vdg_hv_max_v = $stress_vdg_hv

* ENVELOPE
* Half the peak-to-peak of the load voltage over each 50 ns, against the middle of the stretch.
let window = 50e-9
let t_from = 0
while t_from + window le t_stop
  let t_to = t_from + window
  let swing = -1
  let feed_mean = -1
  meas tran swing pp v(out) from=$&t_from to=$&t_to > /dev/null
  meas tran feed_mean avg v(feed) from=$&t_from to=$&t_to > /dev/null
  let t_mid_us = 1e6*(t_from + window/2)
  let amplitude = swing/2
  echo envelope $&t_mid_us $&amplitude $&feed_mean
  let t_from = t_to
end
.endc
.end
