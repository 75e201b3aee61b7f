Design review
=============

These faults were found in the plan before any circuit was drawn, by working concrete cases
through it at the worst corner. A second reading of the plan and the specification added
cases 11 to 13. Each fault was fixed in the plan or in the first transistor circuit, or is
still open where the table says so. The last column names the row or bench that covers it,
and every row named here runs in CI through ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - ss, 1.08 V, -40 C, high range. With its gate at VDD the hv cascode gets under 1 V of
       gate drive in the on phase and cannot carry the class E peak, so output power and
       efficiency miss.
     - serious
     - The cascode gate is lifted above VDD by a doubler clocked from the carrier, with
       rhigh from VDD as the floor and cmim coupling from the drain kept. The on-phase
       minimum is 1.45 V at this corner in the sign-off run on the schematic.
     - pout_hi, de_hi, pae_hi at ss; cbias_startup; tb_pa prints cascode_on_min_hi_v
   * - 2
     - The gate bypass ignored the hv device's own Cgd, so the drain pulled the cascode
       gate down to about 0.83 V in the on phase.
     - serious
     - 15 pF of cmim on the high cascode gate and 5 pF right at the low one, many times
       the coupling including Cgd.
     - tb_pa prints the cascode gate's on-phase minimum in both ranges
   * - 3
     - 50 kohm of rhigh into about 9 pF settles in 450 to 650 ns, longer than the
       measurement window, and a settled run would make CI too slow.
     - serious
     - The gate banks are precharged to VDD while en is low, the doubler carries the last
       few hundred mV, and tb_pa's window opens 204 ns after en.
     - cbias_startup; the run time printed by .ci/run
   * - 4
     - 1.32 V at every corner. The drain peak puts 3.8 to 4.0 V on the hv device, and the
       mid node rises to 1.4 to 1.6 V at ff.
     - serious
     - 2.4 pF of cmim on the high mid node, and a clamp of one hv and one lv diode that
       holds the lift lower where thresholds are low. In the sign-off run on the schematic at 1.32 V the hv
       devices see at most 3.07 V and the lv devices 1.29 V.
     - vds_lv, vds_hv and vdg_hv at vdd = 1.32 at every corner
   * - 5
     - The network was that of a large choke, the drain did not switch at zero voltage, and
       the hv device alone overfilled the shunt capacitance.
     - serious
     - The feed inductor, trap and trim were retuned on the transistor stack. The stack now
       brings the whole shunt capacitance, so the cmim trim is at its minimum.
     - tb_pa prints drain voltage and slope at turn-on in both ranges
   * - 6
     - A 1/12 low segment saturates and its resistance spreads over corners, so the range
       step runs from 5.8 to over 11 dB.
     - serious
     - The low range is set by about 38 ohm of rppd under a lifted hv cascode of its own.
       In the low range the high segment's lv gate and cascode gate are pulled to vss.
     - range_step at every corner, range_step_mc
   * - 7
     - An inverter on the bare supply already has 1.32 V across its off device, and
       overshoot and bond ringing push it over.
     - serious
     - Buffer, gating, chains and pump clocks sit on a quiet rail through rppd and cmim with
       a standing drop when enabled. Disabled, the rail is switched off and a divider holds
       it near 0.8 VDD.
     - vds_lv, which takes every lv device in the macro; carrier_vds_lv
   * - 8
     - Enabled with no carrier, mismatch picks the switches' state. If on, 51 to 92 mA flows
       through L_feed and the next edge kicks the drain past breakdown.
     - serious
     - The buffer's rest level sits well above the second inverter's trip point, so its
       output rests low and every switch is off.
     - carrier_idle at every corner and 1.32 V (tb_carrier)
   * - 9
     - The switch gate is about 0.75 pF with overlap and Miller, not 0.5 pF, so the last
       driver stage gives 150 ps edges.
     - minor
     - The last stage is sized for 1.05 pF including wiring.
     - de_hi and pae_hi
   * - 10
     - en_req and range_req changing in the same cycle can start a burst in the old range.
     - minor
     - Range is loaded one cycle before en rises and held while en is high
       (rtl/pa_ctrl.sv).
     - logic_bench, bursts 1 and 2 (both requests in one cycle, each range)
   * - 11
     - No row limited stress or supply current when the carrier stops or en toggles, and
       a buffer offset can keep the switch on after the carrier stops.
     - serious
     - Project rows on tb_carrier at every corner and 1.32 V. A stop stretched the high
       segment's last pulse and wound L_feed up to 47 mA, so the high segment now has an
       on-time limit of about 1.2 ns, and the lift clamp runs only while the pump does.
       On the extracted core every stop stays at 3.07 V or less and three rows are met,
       but a restore after a 144 ns gap still gives 3.68 V at ss (3.72 V before the
       switch's hv was widened), after three recorded attempts.
     - carrier_vds_lv, carrier_vdg_hv, carrier_idle; carrier_vds_hv (pending); the
       attempts in the failure note on the carrier stop
   * - 12
     - Every row can pass on the schematic while layout capacitance at the mid node or the
       cascode gate takes ss power under 7 dBm.
     - serious
     - The driver, switch and cascode bias are drawn, pass the kit's DRC and LVS in
       signoff/pa_core.toml, and every bench of signoff/abitx.toml simulates their
       extracted netlists. High range power at ss is 7.65 dBm on the extracted core.
     - pa_core (drc, lvs, pex, block rows); every row of abitx on the extracted core
   * - 13
     - Separate synchronisers on en_req and range_req can capture a one-cycle skew, so a
       whole burst runs in the old range.
     - serious
     - pa_ctrl loads range one cycle after the synchronised en_req is first seen high and
       raises en a cycle later. Its bench skews the synchronisers by one cycle in both
       directions.
     - logic_bench, bursts 3 and 4, and the planted fault that loads range a cycle early

Review of the first circuit
---------------------------

The first transistor circuit was reviewed again against the specification, with its
waveforms and held-out runs read at the same time. Cases 14 to 19 are that review's, and
25 to 27 come from the same pass over margins, stress lists and benches. Figures are from
the sign-off run on the extracted core unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 14
     - The function rows could not fail. With both switch gates tied low the bench still
       printed 433.917 MHz at -65.6 dBm, because the frequency came from zero crossings
       alone.
     - serious
     - tb_pa prints the frequency only when the fundamental at the load clears 0 dBm in
       the high range (-10 dBm in the low range), which a working amplifier clears by
       several dB at every corner.
     - function_tt and function; the fault outcaps_tank_open, which must fail
       function_tt
   * - 15
     - The drain coupling is nominal. xcc_hi and xcc_lo are 54 fF against 15.4 pF and
       5.1 pF of gate bank, while the documents said the coupling shares the peak.
     - serious
     - The ratio is stated instead of changed. tb_pa prints the cascode gate's swing as a
       share of the drain's: 5.9 to 7.3 percent on cg_hi and 9.8 to 11.6 percent on cg_lo,
       most of it through the hv devices' own Cgd. The peak is shared by the static lift,
       and vds_hv (2.94 V) and vdg_hv (2.74 V) show the split.
     - coupling_hi_pct and coupling_lo_pct in tb_pa; vds_hv, vdg_hv
   * - 16
     - The doubler's lv nmos carry the flying nodes on source and gate against a grounded
       body, past the 1.6 V that the kit's lv model cards mark for every terminal pair.
     - serious
     - tb_pa prints every lv device's worst gate-, source- and drain-bulk voltage. Only
       xn1 and xn2 pass 1.6 V (1.92 V at ss and 1.32 V). An hv nmos there did not start
       the doubler at ss and 1.08 V, so they are kept as the one recorded exception.
     - bulk_lv_max_v in tb_pa; failure note on the doubler's junctions
   * - 17
     - tb_cbias_start timed the gate to its own final value, so a lift that never rose
       read as settled at once.
     - minor
     - The bench times the gate's mean over each period, prints the settled lift above
       VDD, and times settling only from a start outside the band. The lift is 123 mV at
       ff and 519 mV at ss in the sign-off run of aad5a27.
     - cbias_lift (at least 100 mV), cbias_startup; the fault cbias_precharge_gate
   * - 18
     - tb_pa's window opened 188 ns after en, inside the 200 ns that cbias_startup allows.
     - minor
     - en rises one range setup time after range and the window opens 204 ns after it.
       cbias_startup is 172.2 ns at ss in the sign-off run of aad5a27.
     - tb_pa, cbias_startup
   * - 19
     - tb_pa and tb_cbias_start reached their operating point only through the transient
       fallback.
     - minor
     - No keeper was added. At ss, gmin stepping and the transient fallback give
       operating points that differ only on the disabled quiet rail and the clamp's middle
       node, and tb_pa run whole from each gave the same figures within 0.001 dB and 19 mV.
       The sign-off run on the extracted core needed no fallback, and an earlier version
       of it did at ss.
     - failure note on the operating point
   * - 25
     - Margins before layout: 0.59 dB on pout_hi and 32 mV on vds_lv at ss.
     - serious
     - The extracted core gives 7.66 dBm at ss (0.66 dB) and 1.237 V on the lv devices at
       ss and 1.32 V (83 mV). A shunt of an hv diode and rppd in the input buffer's rail
       load conducts only near the top of the supply, so the rail's drop grows with VDD.
     - pout_hi, vds_lv, carrier_vds_lv; the crossings in doc/crossings.md
   * - 26
     - The stress lists were typed by hand, so a device added later escaped every stress
       row, and an inner net of a drawn block keeps its name only if it is labelled.
     - serious
     - benches/stress_list.tcl writes the lists from the circuits, .ci/run fails when the
       committed file differs, and every net in the lists is labelled in the drawn
       blocks.
     - the stress list check in .ci/run; pa_core lvs
   * - 27
     - tb_pa, tb_carrier and tb_cbias_start repeated the same supply, carrier, control,
       macro and network lines.
     - minor
     - benches/harness.sp holds them once.
     - every whole-amplifier bench

Review of the drawn core, the model and the control logic
---------------------------------------------------------

With the core drawn and extracted, the model fitted and pa_ctrl built, the whole design was
read again for faults between the parts, and each finding was run on the extracted core
before it was kept. Figures are from signoff sim runs on the extracted core unless the row
names the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 20
     - pa_ctrl loads range_hi one clock (20 ns) before en, while tb_cbias_start gave the
       cascode bias 100 ns. From a low-range burst with a 20 ns setup the gate settled in
       245 ns at ss.
     - serious
     - The range gating pulls cg_hi to vss only while en is high in the low range, so the
       precharge lifts both gate banks to VDD between bursts. pa_ctrl's RANGE_SETUP and the
       clock of flow/pa_ctrl.sdc are the one source of the benches' timing
       (benches/sequence.sp, generated and checked in CI). tb_cbias_start starts from a
       low-range burst with the shortest time with en low (60 ns) and settles in 166 ns
       at ss.
     - cbias_startup and cbias_lift; cbias_precharge in pa_core with the precharge fault;
       logic_bench checks the setup clocks and the shortest time with en low
   * - 21
     - The stage does not switch at zero voltage. Taken where the high segment's gate
       rises through the lv threshold, the drain is at 0.92 V at tt, 0.42 V at ss and
       2.16 V at ff in the sign-off run.
     - serious
     - Open. The stack's own drain capacitance and the trap are several times the class E
       shunt capacitance, and the low segment turns on 110 to 300 ps ahead of the high one
       and pulls the drain down through its rppd to a floor of 0.12 to 0.45 V. A retune to
       21 nH of L_feed and a later high segment reached 0.21 to 0.45 V but took the carrier
       benches past two device rows, so it was reverted. A smaller trap capacitor did not
       move the turn-on and took h2 at ss past -30 dBc. The stack cannot shrink, because
       switch_ron is at 3.4 to 3.9 ohm against its 4 ohm. After three attempts, which are
       in the failure note on the turn-on, the rows stand as out of reach.
     - drain_on_hi and drain_on_hi_top (pending, out of reach); tb_pa prints the
       threshold, the drain and its slope in both ranges
   * - 22
     - A carrier that returns after a gap, or first arrives after en, restarts the stage at
       full strength into a tank at rest with a decayed lift. The hv cascode saw 3.68 V at
       ss and 1.32 V after 144 ns and after 1.04 us.
     - serious
     - The driver holds the high segment off once the buffer's output has stayed low for
       longer than between two pulses, and lets it on again when the carrier has run on the low segment and the
       pump long enough to bring the lift back. A first release of 25 to 40 ns left a 28 ns
       gap at 3.68 V, so the release was shortened. In the sign-off run the carrier rows
       read at most 3.29 V (a stop at 0 deg at ff), every restore and the late carrier at
       most 2.95 V.
     - carrier_vds_hv and the rows of tb_carrier_enable, tb_carrier_gap (with a 28 ns
       gap) and tb_carrier_late
   * - 23
     - The low range never went through the carrier and enable events.
     - minor
     - The carrier benches take a range parameter, and make crossings runs them in the
       low range at every corner and 1.32 V.
     - make crossings; doc/crossings.md
   * - 24
     - The README said the model's check point is never seen by the fit, the block
       benches drove their blocks from full-VDD standard cells, and the turn-on was taken
       at a fixed 0.5 V.
     - minor
     - The check holds out the whole amplifier at 1.2 V, which the README now says.
       tb_cbias is clocked by the driver's own pump stage on the quiet rail (124.7 mV of
       lift at ff against 123.4 mV in the amplifier), and tb_driver is fed through the
       input buffer. The turn-on is taken at the lv threshold that a fixture in tb_pa
       measures at the corner.
     - README; tb_driver, tb_cbias; tb_pa and the turn-on test
   * - 32
     - A one-period gap at tt, or a runt at ff, put 4.07 and 4.36 V on the hv cascode.
     - serious
     - The hold-off trips after 1.4 to 1.9 ns of in low, and the high NAND's keepers
       follow en.
     - carrier_short rows
   * - 33
     - A carrier returning with 40 ps edges near its positive peak passes the lv limit in
       the input buffer at ss.
     - minor
     - The documents name the benches' 90 ps edge and call faster returns failing.
     - README; datasheet

Review of the ramp plan
-----------------------

The ramped power-up and power-down changed the architecture: a header of two lv PMOS in
series now sits between a new feed_in pin and the stage's feed, its gates slewed by a
mirrored current, and pa_ctrl holds en high until the ramp is down. The plan was reviewed
before the block was built, by a reviewer who got only the specification and the plan. The
reviewer ran the header alone from the kit's models, with an ideal gate current and a
70 ohm load. Each finding below was then run on the block as built (tb_ramp on the
extracted ramp block, with the model's feed pin as its load, and tb_pa on the whole
amplifier).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 25
     - A fixed ramp-down of about 10 us ends before the carrier is down. With a linear
       gate ramp the feed needed 9.4 to 15.1 us to fall to 1 percent, and en falling at
       10 us cut it at 58 to 95 percent, about -38 dB of splatter.
     - serious
     - The built ramp slews the feed through a Miller capacitor, so the fall takes 2.5 to
       3.4 us (10 to 90 percent) and the carrier is below 0.1 percent 7.1 us after ramp
       falls at ss. pa_ctrl holds en for 600 clocks (12 us), which left at least 41 percent
       of that time over in the sign-off run of 306eb90. tb_ramp drives the model's en with pa_ctrl's timing from the
       generated sequence, so any carrier left when en falls enters the splatter.
     - ramp_down_margin (at least 30 percent); splatter
   * - 26
     - A weak bleed cannot hold the feed near zero against the header's leakage (6 to
       13 uA at ff and 85 C): a 100 kohm bleed leaves the idle feed at 0.54 V, and the
       next en then empties the board capacitor through the stage as a carrier pulse.
     - serious
     - The bleed is an hv nmos switched on by the header's top gate, on whenever the
       header is off. tb_ramp reads the idle feed before the burst at 0.06 mV at tt.
     - tb_ramp (feed_idle_mv printed)
   * - 27
     - The splatter row takes the amplitude from the model, which is zero below the knee,
       while en keys the driver hard at zero feed. A feed-through of -24 dBc (hand
       estimate) would add about -54 dB of splatter.
     - serious
     - Run on transistors: the whole amplifier with the feed held at zero and en high gave
       -40.5 dBm at the load at tt in the high range, -50 dBc of the full carrier, in a
       scratch run before the ramp block was in place. tb_model's zero level now prints it
       at every corner: -45.0 dBc at ss to -51.7 dBc at tt in the sign-off run of 306eb90,
       which adds less than -74 dB.
     - tb_model (feedthrough_dbc)
   * - 28
     - A planted fault of the gate capacitor at a tenth escapes both rows, because the
       header's own gate charge sets much of the slew.
     - serious
     - The fault is the reference resistor at a tenth of its length (2 of its 20
       segments), which scales every gate current. In a run of the fault at tt the rise
       read 0.37 us, the fall 0.55 us and the splatter -39 dB.
     - tests/faults/ramp_reference_length.patch, caught by ramp_rise
   * - 29
     - The stress rows never see the header's devices, because the static levels run it
       fully on.
     - minor
     - tb_ramp reads every device of the ramp block through a whole burst at 1.32 V at
       every corner, and the macro's stress lists now include them.
     - ramp_vds_lv, ramp_vds_hv, ramp_vdg_hv; the stress rows of tb_pa
   * - 30
     - The loss budget leaves out the two new bond wires, and the plan quotes no
       efficiency or PAE margins.
     - minor
     - Against the sign-off run of aad5a27, the sign-off run of 306eb90 reads 0.07 to
       0.08 dB less output power and 0.6 to 0.8 points less drain efficiency in the high
       range at the three corners, for the header, the bond wires and C_feed together. The
       worst figures are 7.50 dBm (ss), 58.7 percent drain efficiency (ff) and 42.7 percent
       PAE (ss).
     - pout_hi, de_hi, pae_hi
   * - 31
     - The static-level runs could add 24 whole-amplifier transients, more than CI's
       180 core-minutes allow.
     - minor
     - One transient per corner steps the feed through its levels, after a warm-up at a
       coarse step that is not read.
     - CI time printed by .ci/run
