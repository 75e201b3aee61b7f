abitx at one supply, temperature and range, for the model's fit

.include circuits/abitx.sp
.include circuits/network.sp
.include circuits/wires.sp
.include benches/sequence.sp

.param range=1
.param f0=433.92e6
.param t_max_step=10p
.csparam f0={f0}
.csparam t_max_step={t_max_step}

* CARRIER, 0 DBM AVAILABLE
vcarrier carrier 0 sin(0 0.632 {f0})

* CONTROL
* Range first and en one range setup time later, and the window of 20 periods from 204 ns
* after en, as in tb_pa, with its 10 ps step and reltol=1e-3.
.param t_range=1n
.param t_enable={t_range + t_setup}
.param t_stop={t_enable + 250n}
.csparam t_stop={t_stop}
venable enable_step vss pwl(0 0 {t_enable-50p} 0 {t_enable+50p} {vdd})
vrange range_step vss pwl(0 0 {t_range-50p} 0 {t_range+50p} {vdd*range})

.include benches/harness.sp

.options method=gear reltol=1e-4
.control
set num_threads=1

save v(out) v(xnetwork.feed_foot) i(l.xnetwork.lfeed) i(vchip)
let periods = 20
let t_start = t_stop - periods/f0
option reltol=1e-3
tran $&t_max_step $&t_stop 0 $&t_max_step

let t_end = time[length(time) - 1]
if t_end lt t_stop - 1e-12
  echo run ended early
  quit 1
end

* FUNDAMENTAL AT THE LOAD
let harmonic_signal = v(out)
let harmonic_f0 = f0
let harmonic_from = t_start
let harmonic_to = t_stop
.include benches/measure/harmonics.ctl
let amp1 = harmonic_first
let pout = amp1^2/(2*50)

* STAGE AND CHIP SUPPLY
* The stage's feed is taken at the foot of L_feed and its current through L_feed, past the
* header's drop.
let feed_v = -1
let i_feed = -1
let i_chip = -1
meas tran feed_v avg v(xnetwork.feed_foot) from=$&t_start to=$&t_stop > /dev/null
meas tran i_feed avg i(l.xnetwork.lfeed) from=$&t_start to=$&t_stop > /dev/null
meas tran i_chip avg i(vchip) from=$&t_start to=$&t_stop > /dev/null

if amp1 > 0 and feed_v > 0 and i_feed > 0 and i_chip > 0
  let pout_dbm = 10*log10(pout/1e-3)
  let de_pct = 100*pout/(feed_v*i_feed)
  let i_feed_ma = i_feed*1e3
  let i_chip_ma = i_chip*1e3
  echo pout_dbm = $&pout_dbm
  echo de_pct = $&de_pct
  echo feed_v = $&feed_v
  echo i_feed_ma = $&i_feed_ma
  echo i_chip_ma = $&i_chip_ma
else
  echo no output or no supply current
  quit 1
end
.endc
.end
