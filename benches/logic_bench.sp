pa_ctrl bursts through the abitx model, self-checking

.include benches/sequence.sp

.param f0=433.92e6
.csparam f0={f0}
.csparam vdd_level={vdd}

vsupply vdd 0 {vdd}

* BURST TIMELINE
* Times are in clocks. The clock crosses half supply on its rising edge at k + 1/2, and
* every request edge takes 0.5 ns and is centred on its time. Every burst holds en for
* ramp_down_clocks after ramp falls, so the later bursts start from that count.
*   burst 1 (high), en_req and range_req together
*   burst 2 (low), en_req and range_req together
*   burst 3 (high), range_req 2 ns after the clock edge that first samples en_req, which
*     comes 2 ns before it
*   burst 4 (low), range_req 2 ns before a clock edge, en_req 2 ns after it
*   burst 5 (high), range_req falls while en is high
*   burst 6 (low), reset with en_req held, range_req rises in the reset
*   burst 7 (high), en_req still held after the reset, then low for one clock at the start
*     of the ramp-down, together with range_req
*   burst 8 (low), follows burst 7 after the shortest time with en low
*   burst 9 (high), reset in the middle of the ramp-down
*   burst 10 (high), range_req falls and en_req returns in the middle of the ramp-down
*   burst 11 (low), follows burst 10 after the shortest time with en low
*   burst 12 (high), en_req falls 100 clocks after en rises, in the middle of a ramp-up
* A burst's range differs from the one before, or from the low range after a reset, so that
* every load shows on range_hi.
.param half_down={floor(ramp_down_clocks/2)}
.param start_1=10
.param release_1={start_1 + 12}
.param start_2={release_1 + ramp_down_clocks + 18}
.param release_2={start_2 + 12}
.param start_3={release_2 + ramp_down_clocks + 18}
.param release_3={start_3 + 12}
.param start_4={release_3 + ramp_down_clocks + 18}
.param release_4={start_4 + 12}
.param start_5={release_4 + ramp_down_clocks + 18}
.param release_5={start_5 + 16}
.param start_6={release_5 + ramp_down_clocks + 18}
.param reset_6={start_6 + 7.75}
.param release_7={reset_6 + 15.25}
.param release_8={release_7 + ramp_down_clocks + 17}
.param start_9={release_8 + ramp_down_clocks + 18}
.param release_9={start_9 + 12}
.param reset_9={release_9 + 2.75 + half_down}
.param start_10={reset_9 + 18.25}
.param release_10={start_10 + 12}
.param release_11={release_10 + ramp_down_clocks + 18}
.param start_12={release_11 + ramp_down_clocks + 18}
.param release_12={start_12 + 105}
.param stop_clocks={release_12 + ramp_down_clocks + 8}
.csparam release_1={release_1}
.csparam release_2={release_2}
.csparam release_3={release_3}
.csparam release_4={release_4}
.csparam release_5={release_5}
.csparam reset_6={reset_6}
.csparam release_7={release_7}
.csparam release_8={release_8}
.csparam release_9={release_9}
.csparam reset_9={reset_9}
.csparam release_10={release_10}
.csparam release_11={release_11}
.csparam release_12={release_12}
.csparam stop_clocks={stop_clocks}

* CLOCK AND REQUESTS
vclock clock 0 pulse(0 {vdd} {t_clock/2-0.25n} 0.5n 0.5n {t_clock/2-0.5n} {t_clock})
vreset reset_n 0 pwl(0 0
+ {2.75*t_clock-0.25n} 0 {2.75*t_clock+0.25n} {vdd}
+ {reset_6*t_clock-0.25n} {vdd} {reset_6*t_clock+0.25n} 0 {(reset_6+3)*t_clock-0.25n} 0 {(reset_6+3)*t_clock+0.25n} {vdd}
+ {reset_9*t_clock-0.25n} {vdd} {reset_9*t_clock+0.25n} 0 {(reset_9+3)*t_clock-0.25n} 0 {(reset_9+3)*t_clock+0.25n} {vdd})
venable en_request 0 pwl(0 0
+ {start_1*t_clock-0.25n} 0 {start_1*t_clock+0.25n} {vdd} {release_1*t_clock-0.25n} {vdd} {release_1*t_clock+0.25n} 0
+ {start_2*t_clock-0.25n} 0 {start_2*t_clock+0.25n} {vdd} {release_2*t_clock-0.25n} {vdd} {release_2*t_clock+0.25n} 0
+ {(start_3+0.5)*t_clock-2n-0.25n} 0 {(start_3+0.5)*t_clock-2n+0.25n} {vdd} {release_3*t_clock-0.25n} {vdd} {release_3*t_clock+0.25n} 0
+ {(start_4+0.5)*t_clock+2n-0.25n} 0 {(start_4+0.5)*t_clock+2n+0.25n} {vdd} {release_4*t_clock-0.25n} {vdd} {release_4*t_clock+0.25n} 0
+ {start_5*t_clock-0.25n} 0 {start_5*t_clock+0.25n} {vdd} {release_5*t_clock-0.25n} {vdd} {release_5*t_clock+0.25n} 0
+ {start_6*t_clock-0.25n} 0 {start_6*t_clock+0.25n} {vdd} {release_7*t_clock-0.25n} {vdd} {release_7*t_clock+0.25n} 0
+ {(release_7+1)*t_clock-0.25n} 0 {(release_7+1)*t_clock+0.25n} {vdd} {release_8*t_clock-0.25n} {vdd} {release_8*t_clock+0.25n} 0
+ {start_9*t_clock-0.25n} 0 {start_9*t_clock+0.25n} {vdd} {release_9*t_clock-0.25n} {vdd} {release_9*t_clock+0.25n} 0
+ {start_10*t_clock-0.25n} 0 {start_10*t_clock+0.25n} {vdd} {release_10*t_clock-0.25n} {vdd} {release_10*t_clock+0.25n} 0
+ {(release_10+2+half_down)*t_clock-0.25n} 0 {(release_10+2+half_down)*t_clock+0.25n} {vdd} {release_11*t_clock-0.25n} {vdd} {release_11*t_clock+0.25n} 0
+ {start_12*t_clock-0.25n} 0 {start_12*t_clock+0.25n} {vdd} {release_12*t_clock-0.25n} {vdd} {release_12*t_clock+0.25n} 0)
vrange range_request 0 pwl(0 0
+ {start_1*t_clock-0.25n} 0 {start_1*t_clock+0.25n} {vdd}
+ {start_2*t_clock-0.25n} {vdd} {start_2*t_clock+0.25n} 0
+ {(start_3+0.5)*t_clock+2n-0.25n} 0 {(start_3+0.5)*t_clock+2n+0.25n} {vdd}
+ {(start_4+0.5)*t_clock-2n-0.25n} {vdd} {(start_4+0.5)*t_clock-2n+0.25n} 0
+ {start_5*t_clock-0.25n} 0 {start_5*t_clock+0.25n} {vdd} {(start_5+7.5)*t_clock-0.25n} {vdd} {(start_5+7.5)*t_clock+0.25n} 0
+ {(reset_6+1.25)*t_clock-0.25n} 0 {(reset_6+1.25)*t_clock+0.25n} {vdd} {release_7*t_clock-0.25n} {vdd} {release_7*t_clock+0.25n} 0
+ {start_9*t_clock-0.25n} 0 {start_9*t_clock+0.25n} {vdd}
+ {(release_10+2+floor(half_down/2))*t_clock-0.25n} {vdd} {(release_10+2+floor(half_down/2))*t_clock+0.25n} 0
+ {start_12*t_clock-0.25n} 0 {start_12*t_clock+0.25n} {vdd})

* CONTROL LOGIC IN ICARUS
* The bridges default to 1 ns delays. They are cut to 1 ps so that the request edges keep
* their 2 ns offsets from the clock edge inside the logic.
abridge [clock reset_n en_request range_request] [clock_d reset_n_d en_request_d range_request_d] input_bridge
.model input_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
acontrol [clock_d reset_n_d en_request_d range_request_d] [en_d range_hi_d ramp_d] pa_ctrl_cosim
.model pa_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pa_ctrl.vvp"]
aoutput [en_d range_hi_d ramp_d] [en range_hi ramp] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)

* AMPLIFIER MODEL AND 50 OHM LOADS
* The two reference copies are held on in one range each and give the power that every
* burst must reach. The feed stays on vdd, so the ramp output drives nothing here.
.model abitx_va abitx_model
ndut en range_hi vdd vdd 0 out abitx_va
rload out 0 50
nref_high vdd vdd vdd vdd 0 out_high abitx_va
rload_high out_high 0 50
nref_low vdd 0 vdd vdd 0 out_low abitx_va
rload_low out_low 0 50

* TIME STEP
* The carrier needs period/64 steps only where a power is read, from one clock before each
* burst's expected en rise to three after it. Elsewhere the clock's own corners set the step.
* A power read at a coarser step fails its check.
.param window_1={start_1 + 2.5 + setup_clocks}
.param window_2={start_2 + 2.5 + setup_clocks}
.param window_3={start_3 + 2.5 + setup_clocks}
.param window_4={start_4 + 3.5 + setup_clocks}
.param window_5={start_5 + 2.5 + setup_clocks}
.param window_6={start_6 + 2.5 + setup_clocks}
.param window_7={reset_6 + 6.75 + setup_clocks}
.param window_8={release_7 + ramp_down_clocks + 1.5 + off_clocks}
.param window_9={start_9 + 2.5 + setup_clocks}
.param window_10={start_10 + 2.5 + setup_clocks}
.param window_11={release_10 + ramp_down_clocks + 1.5 + off_clocks}
.param window_12={start_12 + 2.5 + setup_clocks}
vfine fine 0 pwl(0 1 {8*t_clock} 1 {8*t_clock+0.1n} 0
+ {window_1*t_clock} 0 {window_1*t_clock+0.1n} 1 {(window_1+4)*t_clock} 1 {(window_1+4)*t_clock+0.1n} 0
+ {window_2*t_clock} 0 {window_2*t_clock+0.1n} 1 {(window_2+4)*t_clock} 1 {(window_2+4)*t_clock+0.1n} 0
+ {window_3*t_clock} 0 {window_3*t_clock+0.1n} 1 {(window_3+4)*t_clock} 1 {(window_3+4)*t_clock+0.1n} 0
+ {window_4*t_clock} 0 {window_4*t_clock+0.1n} 1 {(window_4+4)*t_clock} 1 {(window_4+4)*t_clock+0.1n} 0
+ {window_5*t_clock} 0 {window_5*t_clock+0.1n} 1 {(window_5+4)*t_clock} 1 {(window_5+4)*t_clock+0.1n} 0
+ {window_6*t_clock} 0 {window_6*t_clock+0.1n} 1 {(window_6+4)*t_clock} 1 {(window_6+4)*t_clock+0.1n} 0
+ {window_7*t_clock} 0 {window_7*t_clock+0.1n} 1 {(window_7+4)*t_clock} 1 {(window_7+4)*t_clock+0.1n} 0
+ {window_8*t_clock} 0 {window_8*t_clock+0.1n} 1 {(window_8+4)*t_clock} 1 {(window_8+4)*t_clock+0.1n} 0
+ {window_9*t_clock} 0 {window_9*t_clock+0.1n} 1 {(window_9+4)*t_clock} 1 {(window_9+4)*t_clock+0.1n} 0
+ {window_10*t_clock} 0 {window_10*t_clock+0.1n} 1 {(window_10+4)*t_clock} 1 {(window_10+4)*t_clock+0.1n} 0
+ {window_11*t_clock} 0 {window_11*t_clock+0.1n} 1 {(window_11+4)*t_clock} 1 {(window_11+4)*t_clock+0.1n} 0
+ {window_12*t_clock} 0 {window_12*t_clock+0.1n} 1 {(window_12+4)*t_clock} 1 {(window_12+4)*t_clock+0.1n} 0)
.param t_fine={1/(64*f0)}
.param t_coarse=2n
.csparam t_fine={t_fine}
.csparam t_coarse={t_coarse}
nbound fine bound_model
.model bound_model step_limit fine={t_fine} coarse={t_coarse}

.control
pre_osdi $ROOT/build/model/abitx.osdi
pre_osdi $ROOT/build/model/step_limit.osdi
set num_threads=1
save v(en) v(range_hi) v(ramp) v(out) v(out_high) v(out_low) @nref_high[p_load] @nref_low[p_load]

let period = 1/f0
let t_stop = stop_clocks*t_clock
tran $&t_fine $&t_stop 0 $&t_coarse

* tran takes t_stop through $& with six digits, so the end is checked to a nanosecond.
let t_end = time[length(time) - 1]
if t_end lt t_stop - 1n
  echo run ended early
  quit 1
end

* BURSTS
* The release is the en_req fall that ends a burst, and 0 where a reset ends it before any
* release. The reset is 0 for the bursts without one. compose reads a minus sign between two
* values as a subtraction, so no marker may be negative.
compose release_clocks values $&release_1 $&release_2 $&release_3 $&release_4 $&release_5 0 $&release_7 $&release_8 $&release_9 $&release_10 $&release_11 $&release_12
compose reset_clocks values 0 0 0 0 0 $&reset_6 0 0 $&reset_9 0 0 0
compose wanted_high values 1 0 1 0 1 0 1 0 1 1 0 1
let bursts = length(release_clocks)
let checks = 12*bursts + 13
let passed = 0

* Each slot closes half a clock after its en is due to fall, well before the next en can
* rise. A reset's slot closes as the reset is released.
let slot_end_clocks = release_clocks + 2.5 + ramp_down_clocks + 0.5
let slot_end_clocks[5] = reset_6 + 3
let slot_end_clocks[8] = reset_9 + 3
let slot_end_clocks[11] = stop_clocks

* EDGES AT HALF SUPPLY
let half = vdd_level/2
let last = length(time) - 1
let before = last - 1
let t = time[1,$&last]
let steps = time[1,$&last] - time[0,$&before]
let en_high = v(en) gt half
let range_level = v(range_hi) gt half
let ramp_high = v(ramp) gt half
let en_now = en_high[1,$&last]
let en_before = en_high[0,$&before]
let range_now = range_level[1,$&last]
let range_before = range_level[0,$&before]
let ramp_now = ramp_high[1,$&last]
let ramp_before = ramp_high[0,$&before]
let en_rises = en_now gt en_before
let en_falls = en_before gt en_now
let ramp_rises = ramp_now gt ramp_before
let ramp_falls = ramp_before gt ramp_now
let range_changes = abs(range_now - range_before)

* POWER OVER WHOLE CARRIER PERIODS
* Each burst is measured over eight periods from 2 ns after en crosses half supply, by the
* trapezoidal rule over the steps that lie in the window. meas is not used, because its
* window would pass through $& with six digits, which is a nanosecond at 100 us.
let settle = 2n
let span = 8*period
let tolerance_db = 0.2
let t_previous = time[0,$&before]
let power_point = v(out)*v(out)/50
let power_high_point = v(out_high)*v(out_high)/50
let power_low_point = v(out_low)*v(out_low)/50
let power = (power_point[1,$&last] + power_point[0,$&before])/2
let power_high = (power_high_point[1,$&last] + power_high_point[0,$&before])/2
let power_low = (power_low_point[1,$&last] + power_low_point[0,$&before])/2
let reference_from = 5*t_clock
let reference_to = reference_from + span
let in_reference = (t_previous ge reference_from)*(t le reference_to)
let reference_high = mean(power_high*steps*in_reference)/mean(steps*in_reference)
let reference_low = mean(power_low*steps*in_reference)/mean(steps*in_reference)
let reference_high_dbm = 10*log10(reference_high/1m)
let reference_low_dbm = 10*log10(reference_low/1m)
echo pout_high_ref_dbm = $&reference_high_dbm
echo pout_low_ref_dbm = $&reference_low_dbm

* REFERENCES
* The power must be read at the carrier's step, it must agree with the model's own p_load,
* and a wrong range must stand out from the tolerance.
let reference_step = vecmax(steps*in_reference)
let reference_span = mean(steps*in_reference)*length(t)
let model_high = @nref_high[p_load]
let model_low = @nref_low[p_load]
let model_high_dbm = 10*log10(mean(model_high[1,$&last]*in_reference)/mean(in_reference)/1m)
let model_low_dbm = 10*log10(mean(model_low[1,$&last]*in_reference)/mean(in_reference)/1m)
if reference_step gt 1.01*t_fine or reference_span lt 0.95*span
  echo the reference power was read over $&reference_span s with steps of up to $&reference_step s
else
  let error_high_db = reference_high_dbm - model_high_dbm
  let error_low_db = reference_low_dbm - model_low_dbm
  if abs(error_high_db) lt 0.02 and abs(error_low_db) lt 0.02
    let passed = passed + 1
  else
    echo the reference powers are $&error_high_db dB and $&error_low_db dB away from the p_load of the model
  end
end
if reference_high_dbm - reference_low_dbm gt 5*tolerance_db
  let passed = passed + 1
else
  echo the model's two ranges are within 5 tolerances of each other
end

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

* NO RAMP WITHOUT EN
let ramp_alone = floor(mean(ramp_now*(1 - en_now))*length(t) + 0.5)
if ramp_alone eq 0
  let passed = passed + 1
else
  echo ramp was high with en low at $&ramp_alone points
end

* EVERY BURST
let burst = 0
let slot_from = 7.5*t_clock
while burst lt bursts
  let number = burst + 1
  let slot_to = slot_end_clocks[burst]*t_clock
  let t_release = release_clocks[burst]*t_clock
  let t_reset = reset_clocks[burst]*t_clock
  let inside = (t ge slot_from)*(t lt slot_to)
  let rises = floor(mean(en_rises*inside)*length(t) + 0.5)
  let falls = floor(mean(en_falls*inside)*length(t) + 0.5)
  let ramp_ups = floor(mean(ramp_rises*inside)*length(t) + 0.5)
  let ramp_downs = floor(mean(ramp_falls*inside)*length(t) + 0.5)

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
  if ramp_ups eq 1
    let passed = passed + 1
  else
    echo burst $&number: ramp rose $&ramp_ups times
  end
  if ramp_downs eq 1
    let passed = passed + 1
  else
    echo burst $&number: ramp fell $&ramp_downs times
  end

  if rises eq 1
    let t_rise = vecmax(t*en_rises*inside)
    let t_split = t_rise + t_clock/2
    let ahead = inside*(t lt t_split)
    let loads = floor(mean(range_changes*ahead)*length(t) + 0.5)

    * A reset clears range_hi, so the range is held only up to it.
    let held = inside*(t ge t_split)
    if t_reset gt 0
      let held = held*(t lt t_reset)
    end
    let later = floor(mean(range_changes*held)*length(t) + 0.5)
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

    if ramp_ups eq 1
      let t_ramp_up = vecmax(t*ramp_rises*inside)
      let lead_clocks = (t_ramp_up - t_rise)/t_clock
      if abs(lead_clocks) lt 0.1
        let passed = passed + 1
      else
        echo burst $&number: ramp rose $&lead_clocks clocks after en
      end
    else
      echo burst $&number: no ramp edge to compare with en
    end

    * The window must lie in the run and en must hold through it, so that a short en
    * pulse or a late one can't pass on the power alone.
    let window_from = t_rise + settle
    let window_to = window_from + span
    let in_window = (t_previous ge window_from)*(t le window_to)
    let en_drops = floor(mean((1 - en_now)*in_window)*length(t) + 0.5)
    let window_step = vecmax(steps*in_window)
    let window_span = mean(steps*in_window)*length(t)
    if window_to gt t_stop
      echo burst $&number: en rose too late to measure the power
    else
      if en_drops gt 0
        echo burst $&number: en fell inside the power window
      else
        if window_step gt 1.01*t_fine or window_span lt 0.95*span
          echo burst $&number: the power was read over $&window_span s with steps of up to $&window_step s
        else
          let burst_power = mean(power*steps*in_window)/mean(steps*in_window)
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
    end
  else
    echo burst $&number: no sequencing, ramp or power checks without a single en rise
  end

  * END OF THE BURST
  * ramp falls on the third clock edge after the release, the first after the
  * synchroniser's output falls, and en follows ramp_down_clocks later. A reset drops
  * both within half a clock.
  if falls eq 1 and ramp_downs eq 1
    let t_fall = vecmax(t*en_falls*inside)
    let t_ramp_down = vecmax(t*ramp_falls*inside)
    let t_fall_ns = t_fall/1n
    let t_ramp_down_ns = t_ramp_down/1n
    echo burst $&number: ramp fell at $&t_ramp_down_ns ns and en fell at $&t_fall_ns ns

    if t_release gt 0
      let release_lag = (t_ramp_down - t_release)/t_clock
      if release_lag gt 2 and release_lag lt 3
        let passed = passed + 1
      else
        echo burst $&number: ramp fell $&release_lag clocks after en_req
      end
    else
      let reset_lag = (t_ramp_down - t_reset)/t_clock
      if reset_lag gt 0 and reset_lag lt 0.5
        let passed = passed + 1
      else
        echo burst $&number: ramp fell $&reset_lag clocks after the reset
      end
    end

    if t_reset gt 0
      let reset_lag = (t_fall - t_reset)/t_clock
      if reset_lag gt 0 and reset_lag lt 0.5
        let passed = passed + 1
      else
        echo burst $&number: en fell $&reset_lag clocks after the reset
      end
    else
      let down_measured = (t_fall - t_ramp_down)/t_clock
      if abs(down_measured - ramp_down_clocks) lt 0.1
        let passed = passed + 1
      else
        echo burst $&number: en fell $&down_measured clocks after ramp instead of $&ramp_down_clocks
      end
    end
  else
    echo burst $&number: no end checks without a single en fall and ramp fall
  end

  let slot_from = slot_to
  let burst = burst + 1
end

* RESETS
* Burst 6 is reset while ramped up in the low range, burst 9 in its ramp-down in the high
* range, where the reset must also clear range_hi.
let t_before_reset = (reset_6 - 0.25)*t_clock
let t_in_reset = (reset_6 + 2.75)*t_clock
meas tran en_before_reset_6 find v(en) at=$&t_before_reset > /dev/null
meas tran en_in_reset_6 find v(en) at=$&t_in_reset > /dev/null
meas tran ramp_in_reset_6 find v(ramp) at=$&t_in_reset > /dev/null
if en_before_reset_6 gt half
  let passed = passed + 1
else
  echo burst 6: en was low before the reset
end
if en_in_reset_6 lt half
  let passed = passed + 1
else
  echo burst 6: en stayed high in the reset
end
if ramp_in_reset_6 lt half
  let passed = passed + 1
else
  echo burst 6: ramp stayed high in the reset
end

let t_before_reset = (reset_9 - 0.25)*t_clock
let t_in_reset = (reset_9 + 2.75)*t_clock
meas tran en_before_reset_9 find v(en) at=$&t_before_reset > /dev/null
meas tran en_in_reset_9 find v(en) at=$&t_in_reset > /dev/null
meas tran range_in_reset_9 find v(range_hi) at=$&t_in_reset > /dev/null
if en_before_reset_9 gt half
  let passed = passed + 1
else
  echo burst 9: en was low before the reset
end
if en_in_reset_9 lt half
  let passed = passed + 1
else
  echo burst 9: en stayed high in the reset
end
if range_in_reset_9 lt half
  let passed = passed + 1
else
  echo burst 9: range_hi stayed high in the reset
end

* SHORTEST TIME WITH EN LOW
* en_req is back in the ramp-down of bursts 7 and 10, so the next burst follows as soon
* as the logic allows, the figure that the benches take as t_off.
compose first_of_pair values 6 9
let pair = 0
while pair lt length(first_of_pair)
  let first = first_of_pair[pair]
  let second = first + 1
  let first_number = first + 1
  let second_number = first + 2
  let first_from = 7.5*t_clock
  if first gt 0
    let first_from = slot_end_clocks[first - 1]*t_clock
  end
  let first_to = slot_end_clocks[first]*t_clock
  let second_to = slot_end_clocks[second]*t_clock
  let slot_first = (t ge first_from)*(t lt first_to)
  let slot_second = (t ge first_to)*(t lt second_to)
  let off_falls = floor(mean(en_falls*slot_first)*length(t) + 0.5)
  let off_rises = floor(mean(en_rises*slot_second)*length(t) + 0.5)
  if off_falls eq 1 and off_rises eq 1
    let off_time = vecmax(t*en_rises*slot_second) - vecmax(t*en_falls*slot_first)
    let off_measured = off_time/t_clock
    if abs(off_measured - off_clocks) lt 0.1
      let passed = passed + 1
    else
      echo en stayed low $&off_measured clocks between bursts $&first_number and $&second_number instead of $&off_clocks
    end
  else
    echo no single en edge on each side of the gap between bursts $&first_number and $&second_number
  end
  let pair = pair + 1
end

let failures = checks - passed
echo failures = $&failures
.endc

.end
