abitx Verilog-A model at one supply, temperature and range

.param range=1
.param v_feed={vdd}
.param f0=433.92e6
.csparam f0={f0}
.csparam vdd={vdd}
.csparam v_feed={v_feed}

vsupply vdd 0 {vdd}
vfeed feed 0 {v_feed}
venable en 0 {vdd}
vrange range_hi 0 {vdd*range}
nmodel en range_hi vdd feed 0 out abitx
rload out 0 50

.control
set num_threads=1
save v(out) i(vsupply) i(vfeed)
let periods = 20
let t_stop = 60n
let t_start = t_stop - periods/f0
tran 10p $&t_stop 0 10p

* FUNDAMENTAL AT THE LOAD
let harmonic_signal = v(out)
let harmonic_f0 = f0
let harmonic_from = t_start
let harmonic_to = t_stop
.include benches/measure/harmonics.ctl
let amp1 = harmonic_first
let pout = amp1^2/(2*50)
let i_supply = 1
let i_feed = 1
meas tran i_supply avg i(vsupply) from=$&t_start to=$&t_stop > /dev/null
meas tran i_feed avg i(vfeed) from=$&t_start to=$&t_stop > /dev/null

if amp1 > 0 and i_supply < 0 and i_feed < 0
  let pout_dbm = 10*log10(pout/1e-3)
  let de_pct = 100*@nmodel[drain_eff]
  let psupply_mw = -1e3*(i_supply*vdd + i_feed*v_feed)
  echo pout_dbm = $&pout_dbm
  echo de_pct = $&de_pct
  echo psupply_mw = $&psupply_mw
else
  echo no output or no supply current from the model
  quit 1
end
.endc
.end
