measurement test: out-of-band share of a burst's energy

.param t_start=10u t_end=110u
.param tau_2u={2u/ln(9)} tau_5u={5u/ln(9)}

* HARD KEYING AND RAISED-COSINE EDGES OF 1 AND 2 US
vrectangle rectangle 0 pwl(0 0 {t_start} 0 {t_start + 1n} 1 {t_end} 1 {t_end + 1n} 0)
bcosine_1u cosine_1u 0 v = time < t_start ? 0 : time < t_start + 1u ? 0.5*(1 - cos(pi*(time - t_start)/1u)) :
+ time < t_end - 1u ? 1 : time < t_end ? 0.5*(1 - cos(pi*(t_end - time)/1u)) : 0
bcosine_2u cosine_2u 0 v = time < t_start ? 0 : time < t_start + 2u ? 0.5*(1 - cos(pi*(time - t_start)/2u)) :
+ time < t_end - 2u ? 1 : time < t_end ? 0.5*(1 - cos(pi*(t_end - time)/2u)) : 0

* RC EDGES OF 2 AND 5 US, 10 TO 90 PERCENT
* Each rises from the start of the burst and decays from its end.
brc_2u rc_2u 0 v = time < t_start ? 0 : time < t_end ? 1 - exp(-(time - t_start)/tau_2u) :
+ (1 - exp(-(t_end - t_start)/tau_2u))*exp(-(time - t_end)/tau_2u)
brc_5u rc_5u 0 v = time < t_start ? 0 : time < t_end ? 1 - exp(-(time - t_start)/tau_5u) :
+ (1 - exp(-(t_end - t_start)/tau_5u))*exp(-(time - t_end)/tau_5u)

* RC RISE AND RAISED-COSINE FALL OF 2 US, AND THE SAME BURST REVERSED IN TIME
bforward forward 0 v = time < t_start ? 0 : time < t_end - 2u ? 1 - exp(-(time - t_start)/tau_2u) :
+ time < t_end ? (1 - exp(-(time - t_start)/tau_2u))*0.5*(1 - cos(pi*(t_end - time)/2u)) : 0
breversed reversed 0 v = time < t_start ? 0 : time < t_start + 2u ? (1 - exp(-(t_end - time)/tau_2u))*0.5*(1 - cos(pi*(time - t_start)/2u)) :
+ time < t_end ? 1 - exp(-(t_end - time)/tau_2u) : 0

* BURST STILL ON AT THE END OF THE RUN
vlate late 0 pwl(0 0 120u 0 {120u + 1n} 1)

.control
set num_threads=1
save v(rectangle) v(cosine_1u) v(cosine_2u) v(rc_2u) v(rc_5u) v(forward) v(reversed) v(late)
tran 5n 170u 0 5n
let splatter_f0 = 433.92e6
let splatter_low = 433.05e6
let splatter_high = 434.79e6

* KNOWN SHARES
let splatter_envelope = v(rectangle)
.include benches/measure/splatter.ctl
if splatter_valid = 1
  echo splatter_rectangle_db = $&splatter_db
end
let splatter_envelope = v(cosine_1u)
.include benches/measure/splatter.ctl
if splatter_valid = 1
  echo splatter_cosine_1u_db = $&splatter_db
end
let splatter_envelope = v(cosine_2u)
.include benches/measure/splatter.ctl
if splatter_valid = 1
  echo splatter_cosine_2u_db = $&splatter_db
end
let splatter_envelope = v(rc_2u)
.include benches/measure/splatter.ctl
if splatter_valid = 1
  echo splatter_rc_2u_db = $&splatter_db
end
let splatter_envelope = v(rc_5u)
.include benches/measure/splatter.ctl
if splatter_valid = 1
  echo splatter_rc_5u_db = $&splatter_db
end

* BOTH ORDERS OF UNEQUAL EDGES
let splatter_envelope = v(forward)
.include benches/measure/splatter.ctl
let forward_valid = splatter_valid
let forward_db = splatter_db
let splatter_envelope = v(reversed)
.include benches/measure/splatter.ctl
if forward_valid = 1 and splatter_valid = 1
  let reversal_db = splatter_db - forward_db
  echo splatter_forward_db = $&forward_db
  echo splatter_reversed_db = $&splatter_db
  echo splatter_reversal_db = $&reversal_db
end

* BAND PLACED OFF THE CARRIER
* 280 kHz below the carrier and 870 kHz above it, so that each edge is used on its own side.
let splatter_envelope = v(cosine_1u)
let splatter_low = 433.64e6
.include benches/measure/splatter.ctl
if splatter_valid = 1
  echo splatter_offset_band_db = $&splatter_db
end
let splatter_low = 433.05e6

* MISSING, ZERO AND UNFINISHED ENVELOPES
unlet splatter_envelope
.include benches/measure/splatter.ctl
let refused = 1 - splatter_valid
echo splatter_missing_refused = $&refused
let splatter_envelope = 0*v(rectangle)
.include benches/measure/splatter.ctl
let refused = 1 - splatter_valid
echo splatter_zero_refused = $&refused
let splatter_envelope = v(late)
.include benches/measure/splatter.ctl
let refused = 1 - splatter_valid
echo splatter_unfinished_refused = $&refused

* NOT A NUMBER IN THE ENVELOPE, BAND EDGES SWAPPED
let splatter_envelope = v(cosine_2u)
let splatter_envelope[10000] = ln(0) - ln(0)
.include benches/measure/splatter.ctl
let refused = 1 - splatter_valid
echo splatter_nan_refused = $&refused
let splatter_envelope = v(cosine_2u)
let splatter_low = 434.79e6
let splatter_high = 433.05e6
.include benches/measure/splatter.ctl
let refused = 1 - splatter_valid
echo splatter_swapped_band_refused = $&refused
.endc
.end
