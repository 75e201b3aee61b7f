abitx with the stage's feed held at static levels, for the model's ramp check

.include circuits/abitx.sp
.include circuits/network.sp
.include circuits/wires.sp
.include benches/sequence.sp
.include benches/stress_devices.sp

* A ramp's edges last microseconds, against a carrier period of 2.3 ns and a load network that
* settles in tens of ns, so every carrier cycle in a ramp is the steady state at its feed
* level. A few static levels therefore give the stage's output power and device stress
* through a ramp-up and a ramp-down. The foot of L_feed is held at each level from a stiff
* source with the header off. In a ramp the header, in saturation, feeds the same board
* capacitor, and that capacitor is what the stage sees at the carrier.

.param range=1
.param f0=433.92e6
.param period={1/f0}
.csparam f0={f0}
.csparam period={period}

* CARRIER, 0 DBM AVAILABLE
vcarrier carrier 0 sin(0 0.632 {f0})

* CONTROL
* Range first and en one range setup time later. The first window opens 204 ns after en, as
* in tb_pa, past the 200 ns that cbias_startup allows.
.param t_range=1n
.param t_enable={t_range + t_setup}
venable enable_step vss pwl(0 0 {t_enable-50p} 0 {t_enable+50p} {vdd})
vrange range_step vss pwl(0 0 {t_range-50p} 0 {t_range+50p} {vdd*range})

* FEED LEVELS
* Zero, then a quarter, a half and three quarters of the supply. Each move is a tanh edge
* that is within 0.1 percent of its ends 5 ns either side of its centre, and each level
* settles for 30 ns before its window of 10 periods. The levels rise, because a falling foot
* pulls the header's gates down through the Miller capacitor far faster than the gate current
* restores them. Run from three quarters down at tt, the header then carried 17 mA into the
* held foot at a quarter and 127 mA at zero. A rising foot pushes the gates further off.
.param window_periods=10
.param t_window={window_periods*period}
.param t_move=10n
.param t_edge={t_move/8}      ; its own parameter, because ngspice pastes {t_move/8} into a B source without parentheses
.param t_settle=30n
.param t_pitch={t_window + t_move + t_settle}
.param t_first={t_enable + 204n}
.param t_stop={t_first + 3*t_pitch + t_window}
.param move1={t_first + t_window + t_move/2}
.param move2={move1 + t_pitch}
.param move3={move2 + t_pitch}
.csparam window_periods={window_periods}
.csparam t_pitch={t_pitch}
.csparam t_window={t_window}
.csparam t_first={t_first}
.csparam t_stop={t_stop}
bfeed feed_set 0 v={vdd/4}*(1.5 + 0.5*(tanh((time - {move1})/{t_edge})
+ + tanh((time - {move2})/{t_edge}) + tanh((time - {move3})/{t_edge})))
rhold feed_set xnetwork.feed_foot 10m

* TIME STEP
* 20 ps through the warm-up and the moves, which are not read, and 5 ps from two periods
* before each window to its end. In a run at tt with the levels falling, 5 ps through the
* moves as well moved the power by at most 0.0014 dB and no stress figure, and a settling
* time of 20 ns moved the carrier at zero feed by 0.48 dB and vdg_hv by 11 mV.
.param lead={2*period}
vfine fine_control 0 pwl(0 0
+ {t_first-lead} 0 {t_first-lead+0.1n} 1 {t_first+t_window} 1 {t_first+t_window+0.1n} 0
+ {t_first+t_pitch-lead} 0 {t_first+t_pitch-lead+0.1n} 1 {t_first+t_pitch+t_window} 1 {t_first+t_pitch+t_window+0.1n} 0
+ {t_first+2*t_pitch-lead} 0 {t_first+2*t_pitch-lead+0.1n} 1 {t_first+2*t_pitch+t_window} 1 {t_first+2*t_pitch+t_window+0.1n} 0
+ {t_first+3*t_pitch-lead} 0 {t_first+3*t_pitch-lead+0.1n} 1)
nfine fine_control fine_model
.model fine_model step_limit fine=5p coarse=20p

.include benches/harness.sp

.options method=gear reltol=1e-4
.control
pre_osdi $ROOT/build/model/step_limit.osdi
set num_threads=1

* DEVICES FOR THE STRESS
* The ramp block's own devices are left out. The moves step the foot a thousand times faster
* than a ramp, and the Miller capacitor carries each step onto the header's gates, so the
* block's gate circuit is not in any state that a ramp gives it. Rising levels at ss pushed
* its gate_bottom to 1.326 V. tb_ramp holds the block's devices through a whole burst.
set kept_drain = ( )
set kept_source = ( )
let device = 0
foreach node $lv_drain
  let device = device + 1
  set gate = $lv_gate[$&device]
  set source = $lv_source[$&device]
  strstr in_drain $node xdut.xramp.
  strstr in_gate $gate xdut.xramp.
  strstr in_source $source xdut.xramp.
  if $in_drain < 0 and $in_gate < 0 and $in_source < 0
    set kept_drain = ( $kept_drain $node )
    set kept_source = ( $kept_source $source )
  end
end
set lv_drain = ( $kept_drain )
set lv_source = ( $kept_source )

set kept_drain = ( )
set kept_gate = ( )
set kept_source = ( )
let device = 0
foreach node $hv_drain
  let device = device + 1
  set gate = $hv_gate[$&device]
  set source = $hv_source[$&device]
  strstr in_drain $node xdut.xramp.
  strstr in_gate $gate xdut.xramp.
  strstr in_source $source xdut.xramp.
  if $in_drain < 0 and $in_gate < 0 and $in_source < 0
    set kept_drain = ( $kept_drain $node )
    set kept_gate = ( $kept_gate $gate )
    set kept_source = ( $kept_source $source )
  end
end
set hv_drain = ( $kept_drain )
set hv_gate = ( $kept_gate )
set hv_source = ( $kept_source )
echo stress of $#lv_drain lv and $#hv_drain hv devices

save v(out) v(vss) v(xnetwork.feed_foot) i(l.xnetwork.lfeed)
foreach node $lv_drain $lv_source $hv_drain $hv_gate $hv_source
  save v($node)
end

* The header is off, so the held foot alone sets the stage's feed.
alterparam ramp_on = 0
reset

* The step bound can leave the last point a few ps short of the stop time, so the run goes
* on 20 ps past it. Saving starts with the first window's fine step.
let t_run = t_stop + 20e-12
let t_save = t_first - 1.5*period
tran 20p $&t_run $&t_save 20p

let t_end = time[length(time) - 1]
if t_end lt t_stop - 1e-12
  echo run ended early
  quit 1
end

* EACH LEVEL
set level_names = ( feed0 feed25 feed50 feed75 )
set failed = 0
let level = 0
while level lt 4
  let slot = level + 1
  set name = $level_names[$&slot]
  let window_from = t_first + level*t_pitch
  let window_to = window_from + t_window

  let harmonic_signal = v(out)
  let harmonic_f0 = f0
  let harmonic_from = window_from
  let harmonic_to = window_to
  .include benches/measure/harmonics.ctl
  let amp1 = harmonic_first
  let pout = amp1^2/(2*50)

  let feed_v = -1
  let i_feed = -1
  meas tran feed_v avg v(xnetwork.feed_foot) from=$&window_from to=$&window_to > /dev/null
  meas tran i_feed avg i(l.xnetwork.lfeed) from=$&window_from to=$&window_to > /dev/null

  if harmonic_valid = 1 and amp1 > 0 and feed_v > -0.5 and i_feed > -0.5
    let pout_dbm = 10*log10(pout/1e-3)
    let i_feed_ma = 1e3*i_feed
    echo {$name}_pout_dbm = $&pout_dbm
    echo {$name}_feed_v = $&feed_v
    echo {$name}_i_feed_ma = $&i_feed_ma
    * no drain efficiency without a feed
    if feed_v > 0.1 and i_feed > 0
      let de_pct = 100*pout/(feed_v*i_feed)
      echo {$name}_de_pct = $&de_pct
    end
  else
    echo no carrier or no feed in the window of $name
    set failed = 1
  end
  let level = level + 1
end

* DEVICE STRESS
* From the first window to the end of the run. The moves between windows pass only through
* feeds between the levels around them.
.include benches/measure/stress.ctl
if stress_valid = 0
  echo device lists of unequal length
  set failed = 1
end

if $failed = 1
  quit 1
end
echo worst lv device from $stress_vds_lv_pair[1] to $stress_vds_lv_pair[2]
echo worst hv device from $stress_vds_hv_pair[1] to $stress_vds_hv_pair[2]
echo worst hv drain-gate pair from $stress_vdg_hv_pair[1] to $stress_vdg_hv_pair[2]
echo vds_lv_max_v = $stress_vds_lv
echo vds_hv_max_v = $stress_vds_hv
echo vdg_hv_max_v = $stress_vdg_hv
.endc
.end
