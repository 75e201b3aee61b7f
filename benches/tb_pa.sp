abitx class E amplifier, high and low range

.include circuits/abitx.sp
.include circuits/network.sp
.include circuits/wires.sp

.param range=1
.param f0=433.92e6
.csparam f0={f0}

* CARRIER, 0 DBM AVAILABLE
vcarrier carrier 0 sin(0 0.632 {f0})

* CONTROL
* Range is set first and en follows at 15 ns, so the window opens 273 ns after en,
* clear of the 200 ns that cbias_startup allows and of the lift's last few mV of settling.
venable enable_step vss pwl(0 0 15n 0 15.1n {vdd})
vrange range_step vss pwl(0 0 1n 0 1.1n {vdd*range})

.include benches/harness.sp
.include benches/stress_devices.sp

.options method=gear reltol=1e-4
.control
set num_threads=1

save v(out) v(drain) v(vss) v(supply) i(vfeed) i(vchip) v(xdut.g_hi) v(xdut.g_lo) v(xdut.cg_hi) v(xdut.cg_lo)
foreach node $lv_drain $lv_gate $lv_source $lv_bulk $hv_drain $hv_gate $hv_source
  save v($node)
end

let periods = 40
let t_stop = 380n
let t_start = t_stop - periods/f0
set vds_lv_worst = 0
set vds_hv_worst = 0
set vdg_hv_worst = 0
set bulk_lv_worst = 0
set failed = 0

* FLOORS FOR A DELIVERED CARRIER
* A working amplifier clears these at every corner by several dB. With the output path
* open or the switch idle the load sees -30 dBm or less, and no frequency is printed.
foreach range 1 0
  if $range = 1
    set side = hi
    set floor_dbm = 0
  else
    set side = lo
    set floor_dbm = -10
  end
  alterparam range = $range
  reset
  tran 5p $&t_stop 0 5p

  * FUNDAMENTAL AND SECOND HARMONIC AT THE LOAD
  let window = t_stop - t_start
  let w0 = 2*pi*f0
  let out_c1 = v(out)*cos(w0*time)
  let out_s1 = v(out)*sin(w0*time)
  let out_c2 = v(out)*cos(2*w0*time)
  let out_s2 = v(out)*sin(2*w0*time)
  let c1 = 0
  let s1 = 0
  let c2 = 0
  let s2 = 0
  meas tran c1 integ out_c1 from=$&t_start to=$&t_stop > /dev/null
  meas tran s1 integ out_s1 from=$&t_start to=$&t_stop > /dev/null
  meas tran c2 integ out_c2 from=$&t_start to=$&t_stop > /dev/null
  meas tran s2 integ out_s2 from=$&t_start to=$&t_stop > /dev/null
  let amp1 = 2*sqrt(c1^2 + s1^2)/window
  let amp2 = 2*sqrt(c2^2 + s2^2)/window
  let pout = amp1^2/(2*50)

  * SUPPLY
  let i_feed = -1
  let i_chip = -1
  let v_supply = -1
  meas tran i_feed avg i(vfeed) from=$&t_start to=$&t_stop > /dev/null
  meas tran i_chip avg i(vchip) from=$&t_start to=$&t_stop > /dev/null
  meas tran v_supply avg v(supply) from=$&t_start to=$&t_stop > /dev/null

  * FREQUENCY, 30 PERIODS OF ZERO CROSSINGS
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(out)=0 rise=1 td=$&t_start > /dev/null
  meas tran t_last when v(out)=0 rise=31 td=$&t_start > /dev/null

  * TURN-ON
  * Drain voltage and slope, both against chip vss, as the switch gate crosses half the rail.
  * The slope is the difference of the drain 10 ps either side of that instant (at least
  * four 5 ps steps), because ngspice's deriv fits polynomials that fail on the uneven steps.
  let drain_chip = v(drain) - v(vss)
  let gate_chip = v(xdut.g_$side) - v(vss)
  let t_on = -1
  meas tran t_on when gate_chip=0.5 rise=last > /dev/null
  let t_on_before = t_on - 10e-12
  let t_on_after = t_on + 10e-12
  let drain_on = -100
  let drain_before = -100
  let drain_after = -100
  meas tran drain_on find drain_chip at=$&t_on > /dev/null
  meas tran drain_before find drain_chip at=$&t_on_before > /dev/null
  meas tran drain_after find drain_chip at=$&t_on_after > /dev/null
  let slope_on = (drain_after - drain_before)/20e-12
  let cascode_chip = v(xdut.cg_$side) - v(vss)
  let cascode_on = cascode_chip*(gate_chip gt 0.5) + 10*(gate_chip le 0.5)
  let cascode_min = -1
  meas tran cascode_min min cascode_on from=$&t_start to=$&t_stop > /dev/null

  * DRAIN COUPLING INTO THE CASCODE GATE
  let cascode_pp = -1
  let drain_pp = -1
  meas tran cascode_pp pp cascode_chip from=$&t_start to=$&t_stop > /dev/null
  meas tran drain_pp pp drain_chip from=$&t_start to=$&t_stop > /dev/null

  * DEVICE STRESS
  let index = 0
  foreach node $lv_drain
    let index = index + 1
    set source = $lv_source[$&index]
    set gate = $lv_gate[$&index]
    set bulk = $lv_bulk[$&index]
    let peak = vecmax(abs(v($node) - v($source)))
    if peak > $vds_lv_worst
      set vds_lv_worst = $&peak
      set vds_lv_where = "$node to $source"
    end
    let peak = vecmax(abs(v($node) - v($bulk)))
    let peak = max(peak, vecmax(abs(v($gate) - v($bulk))))
    let peak = max(peak, vecmax(abs(v($source) - v($bulk))))
    if peak > $bulk_lv_worst
      set bulk_lv_worst = $&peak
      set bulk_lv_where = "terminal of the device from $node to $source, against $bulk"
    end
  end
  let index = 0
  foreach node $hv_drain
    let index = index + 1
    set source = $hv_source[$&index]
    set gate = $hv_gate[$&index]
    let peak = vecmax(abs(v($node) - v($source)))
    if peak > $vds_hv_worst
      set vds_hv_worst = $&peak
      set vds_hv_where = "$node to $source"
    end
    let peak = vecmax(abs(v($node) - v($gate)))
    if peak > $vdg_hv_worst
      set vdg_hv_worst = $&peak
    end
    let peak = vecmax(abs(v($source) - v($gate)))
    if peak > $vdg_hv_worst
      set vdg_hv_worst = $&peak
    end
  end

  if amp1 > 0 and i_feed > 0 and i_chip > 0 and v_supply > 0
    let pout_dbm = 10*log10(pout/1e-3)
    let h2_dbc = 20*log10(amp2/amp1)
    echo pout_{$side}_dbm = $&pout_dbm
    echo h2_{$side}_dbc = $&h2_dbc
    if $range = 1
      set pout_hi_dbm = $&pout_dbm
      let de_hi_pct = 100*pout/(v_supply*i_feed)
      let psupply = v_supply*(i_feed + i_chip)
      let pae_hi_pct = 100*(pout - 1e-3)/psupply
      let psupply_hi_mw = psupply*1e3
      echo de_hi_pct = $&de_hi_pct
      echo pae_hi_pct = $&pae_hi_pct
      echo psupply_hi_mw = $&psupply_hi_mw
    else
      let step_db = $pout_hi_dbm - pout_dbm
      echo step_db = $&step_db
    end
    if pout_dbm < $floor_dbm
      echo no carrier delivered in the $side range: $&pout_dbm dBm at the load
      set failed = 1
    else
      if t_first > 0 and t_last > t_first
        let fout_mhz = 30/(t_last - t_first)/1e6
        echo fout_{$side}_mhz = $&fout_mhz
      else
        echo no zero crossings at the load in the $side range
        set failed = 1
      end
    end
  else
    echo no output or no supply current in the $side range
    set failed = 1
  end
  if t_on > 0 and cascode_min > 0 and drain_on > -50 and drain_before > -50 and drain_after > -50
    let slope_on_v_ns = slope_on*1e-9
    echo drain_on_{$side}_v = $&drain_on
    echo drain_slope_on_{$side}_v_ns = $&slope_on_v_ns
    echo cascode_on_min_{$side}_v = $&cascode_min
  else
    echo no switch turn-on in the $side range
    set failed = 1
  end
  if cascode_pp > 0 and drain_pp > 0
    let share_pct = 100*cascode_pp/drain_pp
    echo coupling_{$side}_pct = $&share_pct
  else
    echo no cascode gate or drain swing in the $side range
    set failed = 1
  end
  destroy all
end

if $failed = 0
  echo worst lv device from $vds_lv_where
  echo worst hv device from $vds_hv_where
  echo worst lv bulk pair at the $bulk_lv_where
  echo vds_lv_max_v = $vds_lv_worst
  echo vds_hv_max_v = $vds_hv_worst
  echo vdg_hv_max_v = $vdg_hv_worst
  echo bulk_lv_max_v = $bulk_lv_worst
end
.endc
.end
