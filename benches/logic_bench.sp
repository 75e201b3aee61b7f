pa_ctrl bursts through the abitx model, self-checking

.include benches/sequence.sp

.param f0=433.92e6
.csparam f0={f0}
.csparam vdd_level={vdd}

vsupply vdd 0 {vdd}

* CLOCK AND REQUESTS
* The clock crosses half supply on its rising edge at (k + 1/2) t_clock, and every request
* edge takes 0.5 ns and is centred on the time named below, in clocks.
*   burst 1 (high), en_req and range_req together at 10
*   burst 2 (low), en_req and range_req together at 30
*   burst 3 (high), range_req 2 ns after the clock edge at 50.5 that first samples en_req,
*     which comes 2 ns before it
*   burst 4 (low), range_req 2 ns before the clock edge at 70.5, en_req 2 ns after it
*   burst 5 (high), range_req falls at 97.5 while en is high
*   burst 6 (low), reset from 122.75 to 125.75 with en_req held, range_req rises at 124
*   burst 7 (high), en_req still held after the reset
*   burst 8 (low), en_req and range_req fall together at 138 and en_req returns one clock
*     later, so that en stays low for the shortest time that the logic allows
vclock clock 0 pulse(0 {vdd} {t_clock/2-0.25n} 0.5n 0.5n {t_clock/2-0.5n} {t_clock})
vreset reset_n 0 pwl(0 0
+ {2.75*t_clock-0.25n} 0 {2.75*t_clock+0.25n} {vdd} {122.75*t_clock-0.25n} {vdd} {122.75*t_clock+0.25n} 0 {125.75*t_clock-0.25n} 0 {125.75*t_clock+0.25n} {vdd})
venable en_request 0 pwl(0 0
+ {10*t_clock-0.25n} 0 {10*t_clock+0.25n} {vdd} {22*t_clock-0.25n} {vdd} {22*t_clock+0.25n} 0
+ {30*t_clock-0.25n} 0 {30*t_clock+0.25n} {vdd} {42*t_clock-0.25n} {vdd} {42*t_clock+0.25n} 0
+ {50.5*t_clock-2n-0.25n} 0 {50.5*t_clock-2n+0.25n} {vdd} {62*t_clock-0.25n} {vdd} {62*t_clock+0.25n} 0
+ {70.5*t_clock+2n-0.25n} 0 {70.5*t_clock+2n+0.25n} {vdd} {82*t_clock-0.25n} {vdd} {82*t_clock+0.25n} 0
+ {90*t_clock-0.25n} 0 {90*t_clock+0.25n} {vdd} {106*t_clock-0.25n} {vdd} {106*t_clock+0.25n} 0
+ {115*t_clock-0.25n} 0 {115*t_clock+0.25n} {vdd} {138*t_clock-0.25n} {vdd} {138*t_clock+0.25n} 0
+ {139*t_clock-0.25n} 0 {139*t_clock+0.25n} {vdd} {146*t_clock-0.25n} {vdd} {146*t_clock+0.25n} 0)
vrange range_request 0 pwl(0 0
+ {10*t_clock-0.25n} 0 {10*t_clock+0.25n} {vdd}
+ {30*t_clock-0.25n} {vdd} {30*t_clock+0.25n} 0
+ {50.5*t_clock+2n-0.25n} 0 {50.5*t_clock+2n+0.25n} {vdd}
+ {70.5*t_clock-2n-0.25n} {vdd} {70.5*t_clock-2n+0.25n} 0
+ {90*t_clock-0.25n} 0 {90*t_clock+0.25n} {vdd} {97.5*t_clock-0.25n} {vdd} {97.5*t_clock+0.25n} 0
+ {124*t_clock-0.25n} 0 {124*t_clock+0.25n} {vdd} {138*t_clock-0.25n} {vdd} {138*t_clock+0.25n} 0)

* CONTROL LOGIC IN ICARUS
* The bridges default to 1 ns delays. They are cut to 1 ps so that the request edges keep
* their 2 ns offsets from the clock edge inside the logic.
abridge [clock reset_n en_request range_request] [clock_d reset_n_d en_request_d range_request_d] input_bridge
.model input_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
acontrol [clock_d reset_n_d en_request_d range_request_d] [en_d range_hi_d] pa_ctrl_cosim
.model pa_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pa_ctrl.vvp"]
aoutput [en_d range_hi_d] [en range_hi] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)

* AMPLIFIER MODEL AND 50 OHM LOADS
* The two reference copies are held on in one range each and give the power that every
* burst must reach.
.model abitx_va abitx_model
ndut en range_hi vdd vdd 0 out abitx_va
rload out 0 50
nref_high vdd vdd vdd vdd 0 out_high abitx_va
rload_high out_high 0 50
nref_low vdd 0 vdd vdd 0 out_low abitx_va
rload_low out_low 0 50

.control
pre_osdi $ROOT/build/model/abitx.osdi
set num_threads=1
save v(en) v(range_hi) v(out) v(out_high) v(out_low)

let period = 1/f0
let t_step = period/64
let t_stop = 150*t_clock
tran $&t_step $&t_stop 0 $&t_step

let t_end = time[length(time) - 1]
if t_end lt t_stop - 1e-12
  echo run ended early
  quit 1
end

* BURST WINDOWS AND REQUESTED RANGES
compose slot_clocks values 7.5 27.5 47.5 67.5 87.5 112.5 125.75 141 150
let slot_start = t_clock*slot_clocks[0,7]
let slot_end = t_clock*slot_clocks[1,8]
compose wanted_high values 1 0 1 0 1 0 1 0
let bursts = length(slot_start)
let checks = 7*bursts + 6
let passed = 0

* POWER OVER WHOLE CARRIER PERIODS
* Each burst is measured over eight periods from 2 ns after en crosses half supply.
let settle = 2n
let span = 8*period
let tolerance_db = 0.2
let power = v(out)*v(out)/50
let power_high = v(out_high)*v(out_high)/50
let power_low = v(out_low)*v(out_low)/50
let reference_from = 5*t_clock
let reference_to = reference_from + span
meas tran reference_high avg power_high from=$&reference_from to=$&reference_to > /dev/null
meas tran reference_low avg power_low from=$&reference_from to=$&reference_to > /dev/null
let reference_high_dbm = 10*log10(reference_high/1m)
let reference_low_dbm = 10*log10(reference_low/1m)
echo pout_high_ref_dbm = $&reference_high_dbm
echo pout_low_ref_dbm = $&reference_low_dbm

* A wrong range must stand out from the tolerance.
if reference_high_dbm - reference_low_dbm gt 5*tolerance_db
  let passed = passed + 1
else
  echo the model's two ranges are within 5 tolerances of each other
end

* EDGES AT HALF SUPPLY
let half = vdd_level/2
let last = length(time) - 1
let before = last - 1
let t = time[1,$&last]
let en_high = v(en) gt half
let range_level = v(range_hi) gt half
let en_now = en_high[1,$&last]
let en_before = en_high[0,$&before]
let range_now = range_level[1,$&last]
let range_before = range_level[0,$&before]
let en_rises = en_now gt en_before
let en_falls = en_before gt en_now
let range_changes = abs(range_now - range_before)

* ONE EN PULSE FOR EACH BURST AND NONE ELSE
let all_rises = floor(mean(en_rises)*length(t) + 0.5)
if all_rises eq bursts
  let passed = passed + 1
else
  echo en rose $&all_rises times in $&bursts bursts
end

* RANGE STEADY WHILE EN IS HIGH
let changes_on = floor(mean(range_changes*en_now*en_before)*length(t) + 0.5)
if changes_on eq 0
  let passed = passed + 1
else
  echo range_hi changed $&changes_on times while en was high
end

* EVERY BURST
let burst = 0
while burst lt bursts
  let number = burst + 1
  let slot_from = slot_start[burst]
  let slot_to = slot_end[burst]
  let inside = (t ge slot_from)*(t lt slot_to)
  let rises = floor(mean(en_rises*inside)*length(t) + 0.5)
  let falls = floor(mean(en_falls*inside)*length(t) + 0.5)

  if rises eq 1
    let passed = passed + 1
  else
    echo burst $&number: en rose $&rises times
  end
  if falls eq 1
    let passed = passed + 1
  else
    echo burst $&number: en fell $&falls times
  end

  if rises eq 1
    let t_rise = vecmax(t*en_rises*inside)
    let t_split = t_rise + t_clock/2
    let ahead = inside*(t lt t_split)
    let loads = floor(mean(range_changes*ahead)*length(t) + 0.5)
    let later = floor(mean(range_changes*inside*(t ge t_split))*length(t) + 0.5)
    let t_load = vecmax(t*range_changes*ahead)
    let gap_ns = (t_rise - t_load)/1n
    let t_rise_ns = t_rise/1n
    let t_load_ns = t_load/1n
    echo burst $&number: range_hi changed at $&t_load_ns ns and en rose at $&t_rise_ns ns
    if loads eq 1
      let passed = passed + 1
    else
      echo burst $&number: range_hi changed $&loads times before en rose
    end
    if later eq 0
      let passed = passed + 1
    else
      echo burst $&number: range_hi changed $&later times after en rose
    end
    if gap_ns gt t_clock/2/1n
      let passed = passed + 1
    else
      echo burst $&number: en rose $&gap_ns ns after range_hi changed
    end

    * Both edges leave the logic on a clock edge through the same bridge, so the gap is a
    * whole number of clocks to within the bridge's own spread.
    let gap_clocks = (t_rise - t_load)/t_clock
    if abs(gap_clocks - setup_clocks) lt 0.1
      let passed = passed + 1
    else
      echo burst $&number: en rose $&gap_clocks clocks after range_hi changed instead of $&setup_clocks
    end

    * The window must lie in the run and en must hold through it, so that a short en
    * pulse or a late one can't pass on the power alone.
    let window_from = t_rise + settle
    let window_to = window_from + span
    let in_window = (t ge window_from)*(t le window_to)
    let en_drops = floor(mean((1 - en_now)*in_window)*length(t) + 0.5)
    if window_to gt t_stop
      echo burst $&number: en rose too late to measure the power
    else
      if en_drops gt 0
        echo burst $&number: en fell inside the power window
      else
        meas tran burst_power avg power from=$&window_from to=$&window_to > /dev/null
        let burst_dbm = 10*log10(burst_power/1m)
        echo burst $&number: $&burst_dbm dBm
        if wanted_high[burst] eq 1
          let error_db = burst_dbm - reference_high_dbm
        else
          let error_db = burst_dbm - reference_low_dbm
        end
        if abs(error_db) lt tolerance_db
          let passed = passed + 1
        else
          echo burst $&number: output power $&error_db dB away from the requested range
        end
      end
    end
  else
    echo burst $&number: no sequencing or power checks without a single en edge
  end

  let burst = burst + 1
end

* RESET DURING BURST 6
let t_before_reset = 122.5*t_clock
let t_in_reset = 125.5*t_clock
meas tran en_before_reset find v(en) at=$&t_before_reset > /dev/null
meas tran en_in_reset find v(en) at=$&t_in_reset > /dev/null
if en_before_reset gt half
  let passed = passed + 1
else
  echo burst 6: en was low before the reset
end
if en_in_reset lt half
  let passed = passed + 1
else
  echo burst 6: en stayed high in the reset
end

* SHORTEST TIME WITH EN LOW
* en_req is low for one clock between bursts 7 and 8, which the logic turns into its
* shortest time with en low, the figure that the benches take as t_off.
let slot_7 = (t ge slot_start[6])*(t lt slot_end[6])
let slot_8 = (t ge slot_start[7])*(t lt slot_end[7])
let off_falls = floor(mean(en_falls*slot_7)*length(t) + 0.5)
let off_rises = floor(mean(en_rises*slot_8)*length(t) + 0.5)
if off_falls eq 1 and off_rises eq 1
  let off_time = vecmax(t*en_rises*slot_8) - vecmax(t*en_falls*slot_7)
  let off_measured = off_time/t_clock
  if abs(off_measured - off_clocks) lt 0.1
    let passed = passed + 1
  else
    echo en stayed low $&off_measured clocks between bursts 7 and 8 instead of $&off_clocks
  end
else
  echo no single en edge on each side of the gap between bursts 7 and 8
end

let failures = checks - passed
echo failures = $&failures
.endc

.end
