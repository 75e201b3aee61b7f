abitx class E amplifier, high and low range

.include circuits/abitx.sp
.include circuits/network.sp
.include circuits/wires.sp
.include benches/sequence.sp

.param range=1
.param f0=433.92e6
.csparam f0={f0}
.csparam supply_level={vdd}

* CARRIER, 0 DBM AVAILABLE
vcarrier carrier 0 sin(0 0.632 {f0})

* CONTROL
* Range is set first and en follows one range setup time later, as pa_ctrl gives them. The
* run ends 250 ns after en and the window of 20 periods opens 204 ns after en, past the
* 200 ns that cbias_startup allows. At tt and ss on the extracted core, against a window of
* 40 periods opening 273 ns after en, output power and step moved by at most 0.004 dB, h2 by
* 0.06 dB, the turn-on by 8 mV and the frequency by 20 kHz, and the stress at 1.32 V was the
* same to the last printed digit.
.param t_range=1n
.param t_enable={t_range + t_setup}
.csparam t_enable={t_enable}
venable enable_step vss pwl(0 0 {t_enable-50p} 0 {t_enable+50p} {vdd})
vrange range_step vss pwl(0 0 {t_range-50p} 0 {t_range+50p} {vdd*range})

.include benches/harness.sp
.include benches/stress_devices.sp

* THRESHOLD FIXTURE
* A diode-connected switch device at 100 nA times W/L gives the lv threshold at the corner and
* temperature of the run, against chip vss like the switch's own source.
xvth vth_lv vth_lv vss vss sg13_lv_nmos w=1u l=0.13u ng=1
ivth 0 vth_lv 769.2n

.options method=gear reltol=1e-4
.control
set num_threads=1

* TIME STEP AND TOLERANCE
* The stress rows are judged at the top supply, so the stress is read there alone, with a
* 5 ps step. At a lower supply (the corners' own and the mismatch samples) the bench reads
* power, harmonics and the turn-on with a 10 ps step, which at tt moved the output power by
* 0.005 dB and the step by 0.006 dB and took a third less time. These runs also take
* reltol=1e-3. Against 1e-4 it moved the output power by 0.002 dB, the step by 0.004 dB,
* h2 by 0.12 dB, the drain efficiency by 0.02 points and the turn-on by 5 mV at tt and ss,
* and took 21 to 29 percent less time. Peaks are read at 1e-4 alone.
let stress_run = supply_level gt 1.3
let max_step = 10e-12
set tolerance = 1e-3
if stress_run
  let max_step = 5e-12
  set tolerance = 1e-4
end

save v(out) v(drain) v(vss) v(supply) i(vfeed) i(vchip) v(vth_lv) v(xdut.g_hi) v(xdut.g_lo) v(xdut.cg_hi) v(xdut.cg_lo)
if stress_run
  foreach node $lv_drain $lv_gate $lv_source $lv_bulk $hv_drain $hv_gate $hv_source $hv_bulk
    save v($node)
  end
end

let periods = 20
let t_stop = t_enable + 250n
let t_start = t_stop - periods/f0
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
  option reltol=$tolerance
  tran $&max_step $&t_stop 0 $&max_step

  * FUNDAMENTAL AND SECOND HARMONIC AT THE LOAD
  let harmonic_signal = v(out)
  let harmonic_f0 = f0
  let harmonic_from = t_start
  let harmonic_to = t_stop
  .include benches/measure/harmonics.ctl
  let amp1 = harmonic_first
  let amp2 = harmonic_second
  let pout = amp1^2/(2*50)

  * SUPPLY
  let i_feed = -1
  let i_chip = -1
  let v_supply = -1
  meas tran i_feed avg i(vfeed) from=$&t_start to=$&t_stop > /dev/null
  meas tran i_chip avg i(vchip) from=$&t_start to=$&t_stop > /dev/null
  meas tran v_supply avg v(supply) from=$&t_start to=$&t_stop > /dev/null

  * FREQUENCY, 18 PERIODS OF ZERO CROSSINGS
  let frequency_signal = v(out)
  let frequency_from = t_start
  let frequency_periods = 18
  .include benches/measure/frequency.ctl

  * TURN-ON
  * The switch starts to conduct where its gate, against chip vss, rises through the lv
  * threshold of the fixture. The slope is taken 10 ps either side. The last 50 ps of the
  * gate are left out, because a rise there has no drain reading after it and the
  * measurement refuses it (the low range at ss ended on one).
  let drain_chip = v(drain) - v(vss)
  let gate_chip = v(xdut.g_$side) - v(vss)
  let vth_chip = v(vth_lv) - v(vss)
  let vth_lv = -1
  meas tran vth_lv avg vth_chip from=$&t_start to=$&t_stop > /dev/null
  let turn_gate = gate_chip*(time lt t_stop - 50e-12)
  let turn_drain = drain_chip
  let turn_level = vth_lv
  let turn_from = t_start
  let turn_step = 10e-12
  .include benches/measure/turn_on.ctl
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
  * The worst of each kind is carried over from the high range into the low range.
  if stress_run
    .include benches/measure/stress.ctl
    .include benches/measure/bulk_stress.ctl
    .include benches/measure/terminal_stress.ctl
    if stress_valid = 0 or stress_bulk_valid = 0 or stress_terminal_valid = 0
      echo device lists of unequal length in the $side range
      set failed = 1
    end
  end

  if harmonic_valid = 1 and amp1 > 0 and i_feed > 0 and i_chip > 0 and v_supply > 0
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
      if frequency_valid = 1
        let fout_mhz = frequency_hz/1e6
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
  if turn_valid = 1 and cascode_min > 0
    let slope_on_v_ns = turn_slope*1e-9
    if $range = 1
      echo vth_lv_v = $&vth_lv
    end
    echo drain_on_{$side}_v = $&turn_voltage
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

if $failed = 0 and stress_run
  echo worst lv device from $stress_vds_lv_pair[1] to $stress_vds_lv_pair[2]
  echo worst hv device from $stress_vds_hv_pair[1] to $stress_vds_hv_pair[2]
  echo "worst lv bulk pair at the terminal of the device from $stress_bulk_lv_device[1] to $stress_bulk_lv_device[2], against $stress_bulk_lv_device[3]"
  echo worst lv gate pair at the device from $stress_gate_lv_device[1] to $stress_gate_lv_device[2]
  echo "worst hv bulk pair at the terminal of the device from $stress_bulk_hv_device[1] to $stress_bulk_hv_device[2], against $stress_bulk_hv_device[3]"
  echo vds_lv_max_v = $stress_vds_lv
  echo vds_hv_max_v = $stress_vds_hv
  echo vdg_hv_max_v = $stress_vdg_hv
  echo bulk_lv_max_v = $stress_bulk_lv
  echo gate_lv_max_v = $stress_gate_lv
  echo bulk_hv_max_v = $stress_bulk_hv
end
.endc
.end
