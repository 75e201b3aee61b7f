# Measurements

The benches compute their figures in their own .control blocks. Each measurement is written once, as a file of control-language lines in benches/measure/, and the bench and its test deck both pull it in with `.include benches/measure/NAME.ctl` inside their .control block. ngspice inlines the file in place, also inside a loop, and signoff inlines it into the deck of each run. The inputs are vectors or variables that the caller sets just before the include, and the outputs are left behind under the file's own prefix.

## Files

| File | Used by | Inputs | Outputs |
|---|---|---|---|
| harmonics.ctl | tb_pa, model_point, model_check | harmonic_signal, harmonic_f0, harmonic_from, harmonic_to | harmonic_first, harmonic_second (amplitudes in V), harmonic_valid |
| frequency.ctl | tb_pa | frequency_signal, frequency_from, frequency_periods | frequency_hz, frequency_valid |
| stress.ctl | tb_pa, tb_carrier | lists lv_drain, lv_source, hv_drain, hv_gate, hv_source | variables stress_vds_lv, stress_vds_hv, stress_vdg_hv and their pairs (stress_vds_lv_pair and so on), stress_valid |
| bulk_stress.ctl | tb_pa | lists lv_drain, lv_gate, lv_source, lv_bulk | variable stress_bulk_lv, stress_bulk_lv_device (drain, source, bulk), stress_bulk_valid |
| terminal_stress.ctl | tb_pa | lists lv_drain, lv_gate, lv_source, hv_drain, hv_gate, hv_source, hv_bulk | variables stress_gate_lv (lv gate to drain or source), stress_bulk_hv (hv terminals to bulk), their devices, stress_terminal_valid |
| event_peaks.ctl | tb_carrier | event_signal, event_times, event_end | event_peaks, event_valid |
| window_means.ctl | tb_carrier | window_signal, window_from, window_to | window_means, window_largest, window_valid |
| edge.ctl | tb_cbias_start | edge_signal, edge_before, edge_after, edge_swing | edge_time, edge_valid |
| turn_on.ctl | tb_pa | turn_gate, turn_drain, turn_level, turn_from, turn_step | turn_time, turn_voltage (V), turn_slope (V/s), turn_valid |
| settling_periods.ctl | tb_cbias_start | settling_signal, settling_reference, settling_points, settling_step, settling_period, settling_start, settling_band, settling_final_count | settling_status, settling_time, settling_final, settling_reference_final, settling_index, settling_after |
| settling_samples.ctl | tb_inbuf_start | settling_signal, settling_start, settling_final_from, settling_band, settling_wander_limit, settling_latest | settling_status, settling_time, settling_final, settling_wander |
| loop_margin.ctl | tb_inbuf_loop | loop_v1, loop_i1 (voltage run), loop_v2, loop_i2 (current run) | loop_margin (deg), loop_unity (Hz), loop_crossings, loop_dc_gain (dB), loop_valid |
| splatter.ctl | the ramp's splatter rows | splatter_envelope, splatter_f0, splatter_low, splatter_high | splatter_db (out-of-band share of the burst's energy), splatter_valid |
| envelope_edges.ctl | the ramp's rise and fall rows | envelope_signal, envelope_from, envelope_to | envelope_top, envelope_rise, envelope_fall (s), envelope_valid |

The device lists are the ones that benches/stress_list.tcl writes into benches/stress_devices.sp. The stress files keep the worst so far in variables, which carry over from one run of a deck to the next, so tb_pa gets the worst of both ranges from two includes. A deck that starts a new set of devices unsets stress_vds_lv, stress_vds_hv, stress_vdg_hv, stress_bulk_lv, stress_gate_lv or stress_bulk_hv first.

The cascode gate minimum, the coupling share and the supply means of tb_pa are still computed in the bench itself, with no test of their own.

tb_pa takes turn_level from a diode-connected sg13_lv_nmos (1 um by 0.13 um, fed 769.2 nA, which is 100 nA times W/L) in the same run, so the turn-on follows the threshold of the corner and temperature. turn_on.ctl picks the last rise of the gate through that level and reads the drain there and turn_step either side.

splatter.ctl takes the envelope of a burst (the carrier's amplitude at the load) on the run's own time points. The carrier is a real sinusoid under it, so the spectrum around the carrier is the envelope's own, shifted. The file resamples the envelope by linear interpolation on a grid of 2^n steps of at most 5 ns across the whole run, and ngspice's fft (with specwindow set to none, which stays set for the caller) pads it with as many zeros, so the window is twice the run. The energy of the bins above splatter_high - splatter_f0 on one side and above splatter_f0 - splatter_low on the other is summed directly and divided by the energy of all bins. The sum over all bins must equal the energy of the grid within 1e-6, which checks fft's scaling. One pass over a 100 us burst on a run of 160 us (65537 grid points) took about 15 ms here. fft prints its two lines of sizes into the log.

envelope_edges.ctl takes the top of the burst as the envelope's mean over envelope_from to envelope_to, which the bench places where the carrier has settled. The rise runs from the first rise through 10 percent of the top to the first rise through 90 percent after it, and the fall from the last fall through 90 percent to the last fall through 10 percent. Each crossing is interpolated linearly between the time points either side of it.

## Refusals

A measurement checks its input before it asks meas for anything. A meas that fails voids a sign-off run, and so does any ngspice error, so a garbled input must end as a flag that the bench turns into a missing figure.

| File | Refuses |
|---|---|
| harmonics.ctl | a window that leaves the run or holds no whole number of periods |
| frequency.ctl | fewer rising zero crossings after the start than frequency_periods + 1, which covers a flat or absent carrier |
| stress.ctl, bulk_stress.ctl, terminal_stress.ctl | empty device lists or lists of unequal length |
| event_peaks.ctl | an event before the run, a last window past it, or a window with no time point (events out of order) |
| window_means.ctl | a window outside the run or with fewer than two time points |
| edge.ctl | a level read outside the run, no rise through half the swing, a swing under edge_swing, or a rise before edge_before |
| turn_on.ctl | a level of zero or less (the fixture's meas failed), a start outside the run, no rise through the level after turn_from, or a drain read outside the run |
| settling_periods.ctl | status 1, the first period mean after the start is already inside the band |
| settling_periods.ctl | status 2, not settled before the final periods, or fewer than 100 periods after the start |
| settling_periods.ctl | status 3, no linearized grid of settling_points per period, or a start that does not fit the run |
| settling_samples.ctl | status 1, the sample at the start is already inside the band |
| settling_samples.ctl | status 2, the end of the run still wanders by settling_wander_limit or more |
| settling_samples.ctl | status 3, the signal enters the band for good only after settling_latest |
| settling_samples.ctl | status 4, the start lies after the run |
| splatter.ctl | a missing input, an envelope not on the plot's time points, a NaN or infinity in it, an envelope that is zero everywhere or not within 1e-3 of its peak at both ends of the run (the burst is cut off), a band that does not hold the carrier, a run that needs more than 2^21 grid steps, an fft whose bins do not add up to the grid's energy |
| envelope_edges.ctl | a missing input, a window outside the run or with fewer than two time points, a top of zero or less, a rise that reaches 90 percent only after envelope_from, a fall that leaves 90 percent before envelope_to or never reaches 10 percent |

A node that never leaves its band therefore reads as a failure, not as a settling time of zero. A dead pump, which leaves the cascode gate on its floor resistor at VDD, gives no settling time in tb_cbias_start.

A device node that the deck did not save is not caught this way. ngspice stops on it with an error, which voids the run, so it fails as well.

## Notes for editing

- The arithmetic is the benches' own, in the same order. meas reads its limits (from, to, td, at and the level of when) as text of six digits from `$&`, so the checks read those rounded values too, and meas is never asked for what it cannot find.
- The last time point of a transient run can fall short of its stop time by rounding (1e-23 s in the harmonics test), so windows that end at the stop time are allowed 1 fs.
- The stress worst is held as its printed text, and a peak replaces it only when it is greater than that text. The printed worst is then the largest peak, rounded, whatever the order of the lists.
- A `>` or `<` in a `let` line is a redirection in ngspice's control language, so comparisons in `let` use gt and lt.
- A vector used as a list index (`$lv_source[$&device]`) must have a name without an underscore.
- The loop margin is taken from the continuous phase at the crossing, which starts from the phase at the lowest frequency, without wrapping it into plus or minus 180 deg. A loop whose phase has passed -180 deg at its crossing reads as a negative margin. With the phase wrapped, as tb_inbuf_loop had it before, the three-pole test loop read +72.78 deg instead of -72.78 deg. The input buffer crosses at about -107 to -114 deg, where both forms give the same figure.
- tb_cbias_start linearizes only the vectors it uses, so ngspice no longer warns about the scalars in the plot.

## Tests

The model's fit (benches/model_fit.tcl) is tested by tests/cases/model_fit.tcl, a command bench (test_model_fit) that fits points made by the model's own equations and prints the fitted values, the worst of two errors in both orders, and the count of garbled inputs refused.

Each measurement has a test deck in tests/cases/, a [[bench]] of signoff/abitx.toml whose figures are held by rows at the typical corner. The decks drive ideal sources with known answers, run the include exactly as the bench does, and run the garbled cases after the good ones.

| Deck | Known answers | Orders | Garbled cases |
|---|---|---|---|
| harmonics.sp | 1 V and 0.1 V, then 0.5 V and 0.05 V with the phases swapped, on a DC offset | | window past the run, 39.5 periods |
| frequency.sp | 433.92 MHz, 200 MHz on an offset | | one crossing short, flat line, line at exactly zero |
| stress.sp | lv peaks 1.1 and 1.3 V, hv drain-source 2.0 and 3.0 V, hv gate 3.3 V from source and 2.8 V from drain, bulk peaks of 1.2, 1.5 and 1.7 V from drain, gate and source | both list orders, both orders over two runs | short source list, short bulk list |
| windows.sp | peaks of 1.0, 2.0 and 0.5 V between events, means of 1 and 3 V under a 0.5 V ripple | both orders of peaks and of means | last window past the run, events out of order, window past the run, window reversed |
| edge.sp | rise at 100 ns, also after a fall at 50 ns | | fall, 0.3 V rise, flat line, level read before the run |
| turn_on.sp | drain falling at 2 V/ns through 0.3 V and rising at 3 V/ns through -0.2 V where the gate rises through 0.45 V at 49.95 ns | an earlier gate pulse with another drain level, which must not be picked | gate under the level, gate only falling, rises only before the window, no level |
| settling_periods.sp | 1.2 to 1.5 V with a 20 ns time constant settles in 45.93 ns (2 percent band, period means) | | grid as tran leaves it, start inside the band, step inside the final periods |
| settling_samples.sp | 0 to 0.46 V with a 5 ns time constant settles in 19.2 ns (10 mV band, 0.1 ns samples) | | start inside the band, drift at the end, entry after 700 ns, start after the run |
| loop_margin.sp | two-pole loop, 52.56 deg at 78.61 MHz; three-pole loop, -72.78 deg at 9.950 MHz | margins of 80 and 60 deg in both orders of frequency | no crossing |
| splatter.sp | 100 us bursts against 433.05 to 434.79 MHz around 433.92 MHz: hard keying -29.34 dB, raised-cosine edges of 1 and 2 us -44.18 and -59.04 dB, RC edges of 2 and 5 us (10 to 90 percent) -48.11 and -55.92 dB; raised-cosine edges of 1 us against 433.64 to 434.79 MHz, -30.76 dB | an RC rise and a raised-cosine fall of 2 us (-50.71 dB), and the same burst reversed in time | missing envelope, zero envelope, burst still on at the end, NaN, band edges swapped |
| envelope_edges.sp | linear edges of 2.5 and 5 us, 2 and 4 us from 10 to 90 percent, top 1 V | RC edges of 1 us up and 3 us down, and 3 us up and 1 us down | missing envelope, rise still under way in the window, burst that stays on, window past the run |

The settling answers are the end of the first period (or sample) past the time at which the exponential enters the band: 2.30 time constants for the 2 percent band and 3.83 for 10 mV out of 0.46 V. The splatter answers are those of a discrete Fourier transform of each envelope alone, sampled at 200 MHz over 21 ms, which we ran in numpy outside the project. The test deck reproduces them within 0.03 dB. The loop answers follow from the loops' transfer functions. The two-crossing loops are given to the measurement through the voltage-run probe voltage alone (loop_v1 = T/(1 + T), the other three zero), which makes the double-injection formula return T itself.

## Checked against the earlier benches

We ran every bench that uses an include once at tt with `signoff sim` on the extracted core (tb_carrier at 1.32 V, tb_pa at 1.2 V and again at 1.32 V) and compared each log line by line with the log of the same run in the clean-clone sign-off run of commit 816bc71, which used the same circuits, benches and extracted netlists. The logs of tb_pa, tb_carrier, tb_inbuf_loop and tb_inbuf_start are identical. The log of tb_cbias_start is identical except for the six linearize warnings about scalars, which are gone. The other corners and the mismatch samples were not rerun.
