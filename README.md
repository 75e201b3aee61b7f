# abitx

abitx is a 433.92 MHz class E power amplifier macro on IHP SG13G2 for the transmit path of a sensor-node microcontroller. It runs from one 1.2 V rail (1.08 V to 1.32 V, -40 C to 85 C) and delivers at least 7 dBm into 50 ohm in its high range and about 8 dB less in its low range. It is built at transistor level on the kit's devices. The core (driver, switch and cascode bias) is drawn in Magic from the kit's device generators, passes the kit's DRC and LVS, and every bench of the sign-off simulates its extracted netlist. The input buffer and the output capacitors stay schematic. A Verilog-A model, fitted to the transistors at every corner, gives output power and efficiency against supply, temperature and range, and pa_ctrl, a small SystemVerilog sequencer taken through the kit's stock OpenROAD flow, drives en and range_hi from the microcontroller's requests. The datasheet is doc/datasheet.md.

## Block diagram

```
            +------------------------- abitx (macro) ---------------------------+
 rf_in -->--| inbuf --> driver --+--> g_hi --> lv switch / hv cascode --+       |
            |   |                +--> g_lo --> lv switch, rppd / hv ----+--> drain --> L_feed --+
 en    -->--|   |                +--> pump clocks --> casc_bias (lift, |   \--> C0 --> tank --> L0 --> L-match --> 50 ohm
 range -->--|   |                                     clamp, gating) ---+   \--> C2 --> trap --> L2 --> vss
            |   +-- quiet rail (switched rppd and cmim) for inbuf and driver         |          |
 ramp  -->--| feed_ramp: gate current --> two lv pmos in series, feed_in --> feed ----|--> C_feed (board)
 feed_in ->-|                                                                         |
            +---------------------------------------------------------------------+
```

| Block | Ports | Contents | Drawn |
|---|---|---|---|
| inbuf | in out en vdd vss | 1 pF cmim coupling, first inverter self-biased by rhigh with an rppd offset divider, second inverter with a low trip point so that a resting buffer holds the switches off, rail load with an hv diode shunt | no |
| driver | in en range_hi g_hi g_lo pump pumpb vq vdd vss | quiet rail with its switch and standby divider, segment select, restart hold-off of the high segment after a missed or shortened pulse, on-time limit of the high segment, high chain for about 1 pF of gate, low chain, pump clocks | yes |
| switch | g_hi g_lo cg_hi cg_lo drain vss | high segment 400u lv under 1600u hv with 2.5 pF on the mid node, low segment 120u lv and about 25 ohm of rppd under 1000u hv | yes |
| casc_bias | cg_hi cg_lo drain pump pumpb en range_hi vdd vss | rhigh floor from VDD, cross-coupled doubler with 1 pF flying caps, precharge of the lift and both gate banks while disabled, hv and lv diode clamp that runs only while the pump does, gate banks of 15.4 pF and 5.1 pF, 54 fF coupling from the drain, range gating that pulls cg_hi to vss only while en is high in the low range | yes |
| outcaps | drain tank trap vss | series tank capacitor C0, trap capacitor C2, shunt trim | no |
| feed_ramp | ramp feed_in feed vdd vss | header of two 6800u lv pmos in series on the stage's feed, its top gate slewed by about 6.5 uA into a 15.4 pF Miller capacitor to feed, the bottom gate one hv threshold below through a follower, a resistor-biased mirror reference, an hv bleed that holds feed at zero while the header is off | yes |
| abitx | rf_in en range_hi ramp drain tank trap feed_in feed vdd vss | the macro, with 20 pF of decoupling on vdd | no |
| network | drain tank trap feed_in feed vdd vss rf_in out feed_board vdd_board rf_board gnd | board models: L_feed, L0, L2, L-match with Q = 30, C_feed (1 nF 0402 at the foot of L_feed), 1 nH bond wires | board |
| pa_ctrl | clk rst_n en_req range_req en range_hi ramp | rtl/pa_ctrl.sv: two-flop synchronisers, range loaded one clock after the synchronised en_req is first seen, en and ramp RANGE_SETUP clocks later (one), ramp lowered first and en RAMP_DOWN clocks (600) later, range held while en is high | flow |

In the high range both segments switch, and in the low range only the low one, with the high segment's lv gate and cascode gate at vss. While en is low both cascode gates rest on the precharged lift at VDD, whatever the range. The wires between the blocks are not drawn, so their estimated loads stay in circuits/wires.sp, which the benches instantiate beside the macro.

The cascode gates are lifted above VDD by the doubler, and the drain coupling is small. The cascode gate moves by 5.9 to 7.3 percent of the drain swing on cg_hi and 9.8 to 11.6 percent on cg_lo, most of it through the hv devices' own gate-drain capacitance, so the peak is shared between the two devices of each stack by the static lift.

## Using the macro

- The carrier may arrive before or after en rises, and it may stop and return while en is high, with edges of about 90 ps from 10 to 90 percent or slower, as in the carrier benches. A faster return near the carrier's positive peak is failing at ss and 1.32 V, where the input buffer's second inverter passes the lv limit. Once the buffer's output has stayed low for longer than between two pulses (about 1.45 ns at ff to 1.95 ns at ss, against 1.3 ns in steady operation, from probe runs outside CI of the extracted driver alone and of the whole amplifier), the driver holds the high segment off, and when the carrier returns the low segment and the pump run alone until the cascode lift is back. When the buffer's first pulse after en comes later than that, the en rise is held off too. A gap that only shortens a pulse a little is not held off. Restores after gaps from 0.5 ns to 1.04 us are run at every corner (tb_carrier_short, tb_carrier_gap).
- A burst may end by en falling or by the carrier stopping, at any phase. The high segment's on-time limit keeps the last pulse from winding up the feed inductor.
- range_hi must be steady while en is high. pa_ctrl keeps it so.
- ramp rises with en and must fall at least 12 us before en (pa_ctrl's RAMP_DOWN), so that the carrier is down when the stage stops. The board needs its capacitor at the foot of L_feed (1 nF). A much larger one slows the ramp with the stage's DC load.

## Drawn core

Each block is one Magic Tcl script in layout/, run by `make layout`. The scripts place the kit's generator cells and wire them by coordinates. The switch draws both segments' hv fingers in one row of 26 units of 10 fingers (16 high, 10 low, interleaved, dummies at both ends), and its lv fingers in one row of 13 units of 8 fingers. The doubler's pairs, flying capacitors and pump resistors in the cascode bias are mirrored about one axis. The ramp block draws each half of its header as 34 units of 20 fingers in rows A B B A, with dummies at the row ends, under its twelve Miller capacitor units. Every port and every net that a bench probes carries a label in the block's top cell.

| Block | Size | Wiring capacitance | Block row | Worst, extracted |
|---|---|---|---|---|
| driver | 180 x 187 um | 732 fF | 20 to 80 percent edge at g_hi into the switch, fed through the input buffer, at most 120 ps | 81.7 ps at ss |
| switch | 261 x 54 um | 1516 fF | on-resistance at 20 mA, at most 4 ohm | 3.52 ohm at ff, 3.88 ohm at ff and 1.08 V |
| casc_bias | 260 x 112 um | 477 fF | cascode lift above VDD, clocked by the driver's pump stage, at least 100 mV; both gates within 30 mV of VDD after the shortest time with en low | 123 mV at ff; 7.3 mV at ss |
| feed_ramp | 258 x 160 um | 6951 fF | header on-resistance at 17 mA with both gates at full ramp, at most 0.8 ohm | 0.755 ohm at ss |

![driver](doc/images/driver.png)
![switch](doc/images/switch.png)
![cascode bias](doc/images/casc_bias.png)
![ramp block](doc/images/feed_ramp.png)

The pictures are made from the built GDS by layout/render.py (`make images`).

Magic's extraction gives one device per finger, which made a whole-amplifier run about ten times slower. `make extract` therefore merges parallel fingers back into the drawn units (layout/merge_fingers.tcl), and signoff checks that the merged netlist matches the schematic and holds at least half of Magic's capacitance. The finger count matters to the kit's models. In tb_pa at ss and 1.32 V, on an earlier version of the circuit with only the switch drawn, the finger-by-finger netlist gave 10.08 dBm, 61.4 percent drain efficiency and a step of 8.46 dB, the switch merged into its drawn units 10.10 dBm, 60.6 percent and 8.32 dB, and the switch merged into single devices 10.01 dBm, 56.4 percent and 8.03 dB. The drawn units are used. The ramp block's header is the exception: it sits in the DC feed, and it is merged into one device for each half, as in its schematic, because its 68 units made every whole-amplifier run about half as long again.

## Ramp

A burst ramps its carrier up and down instead of keying it, so that its spectrum stays inside the 433.05 to 434.79 MHz band. The ramp block (circuits/feed_ramp.sp) is a header on the stage's DC feed, between the feed_in pin and the feed pin that a bond wire takes to C_feed at the foot of L_feed. The class E carrier follows the feed, so the header sets the envelope, and the driver and the cascode bias run at full strength from en onwards.

- The header is two lv pmos in series, because one lv device would hold the whole supply with the header off and the feed at zero. The bottom gate follows the top gate one hv threshold lower, so the off-state voltage splits between them. An hv pmos would need 6 to 14 times the width for the same on-resistance.
- The top gate is slewed by a mirrored current of about 6.5 uA at tt into a 15.4 pF Miller capacitor to feed, so the feed rises and falls at a rate set by current over capacitance, soft at the threshold and in triode. The current comes from a 510 kohm rppd reference.
- An hv nmos bleed holds the feed at zero whenever the top gate is high, against the header's leakage (12 uA at ff and 85 C).
- Against the sign-off run of aad5a27, which had no header, the sign-off run of 306eb90 reads 0.08 dB less output power and 0.8 points less drain efficiency at tt, 0.07 dB and 0.6 points at ss, and 0.07 dB and 0.8 points at ff, in the high range. That is the header, the two new bond wires and C_feed together.

The other benches hold ramp high from the start, so the header is fully on and every event runs at full power, the state that the ramp reaches a few us after en. tb_ramp runs the ramp itself: the extracted ramp block with the Verilog-A model's feed pin as its DC load (the model draws the stage's feed current for the present feed voltage), C_feed and the bond wires, through one burst with pa_ctrl's timing from benches/sequence.sp (ramp high for 100 us, en low 12 us after ramp falls). The carrier amplitude at the load is the model's, from its p_load, with the model's defaults (the fit at tt) at every corner. tb_ramp measures the envelope's 10 to 90 percent rise and fall (benches/measure/envelope_edges.ctl), the share of the burst's energy outside the band (benches/measure/splatter.ctl, an FFT of the envelope), the time left when the carrier is down to 0.1 percent, and the block's own device voltages at 1.32 V. Both measurements are tested on known answers (tests/cases/splatter.sp, tests/cases/envelope_edges.sp).

In the clean-clone sign-off run of commit 306eb90 (extracted core) the carrier's rise and fall were at least 1.93 and 1.92 us (limits 1 to 5 us), the splatter at most -59.8 dB (limit -50 dB), and at least 41 percent of pa_ctrl's ramp-down time was left when the carrier was down (row at least 30 percent). The ramp block's devices saw at most 0.86 V lv drain-source and 1.33 V hv at 1.32 V.

The stage's own stress and output power through a ramp rest on one argument: the ramp's edges last microseconds against a carrier period of 2.3 ns and a network that settles in tens of ns, so every carrier cycle in a ramp is the steady state at that feed level. tb_model holds the feed at static levels at 1.32 V at every corner (see Verilog-A model). In the same sign-off run the stage's devices saw at most 1.20 V lv drain-source, 1.84 V hv drain-source and 1.82 V hv drain-gate over those levels, and the model was within 0.22 dB of the transistors at half the supply.

With the feed held at zero and en high, the carrier at the load is 45.0 dB (ss) to 51.7 dB (tt) below full power in tb_model's zero level at 1.32 V (sign-off run of 306eb90), so the en edges at the ends of a burst add less than -74 dB of splatter.

`make whole-ramp` runs the whole amplifier on transistors at tt and 1.32 V through one ramp-up and ramp-down (benches/tb_ramp_whole.sp, outside CI). It has no result yet. A first start, at reltol 1e-4, was stopped after 26 minutes of CPU, when its memory held roughly a tenth of the run's time points, and a second start at 1e-3 was stopped before CI. It stands in signoff/pending.

`make ramp-plots` draws the burst's envelope and spectrum at tt from tb_ramp:

![Burst envelope](doc/images/ramp_envelope_tt.png)
![Burst spectrum](doc/images/ramp_spectrum_tt.png)

The planted fault tests/faults/ramp_reference_length.patch draws the reference resistor with 2 of its 20 segments, a tenth of its value. In a run at tt the rise read 0.37 us and the splatter -39 dB, and the row ramp_rise catches it.

## Verilog-A model

model/abitx.va (module abitx_model, pins en range_hi vdd feed vss out) is compiled by OpenVAF and uses only continuous-time operators. The stage runs from feed and the driver from vdd, and each pin draws the current that the model gives it and drives out with the 433.92 MHz carrier behind 50 ohm, so that the power into an external 50 ohm load is its modelled output power. en and range_hi switch at half the supply.

- The stack's on-resistance in each range is r_on (1 + kv (VDD - 1.2 V)) (1 + tc (T - 27 C)).
- The stage runs from v_eff = feed - v_knee, where feed is the voltage that the ramp block gives the stage (the supply less the header's drop at full power). The power into the load is eta_net 8/(pi^2 + 4) v_eff^2 / r_ds x loss^2, with loss = r_ds / (r_ds + k_sw r_on), and the drain efficiency is eta_net (v_eff / VDD) loss.
- The driver and buffer draw c_drv f0 (VDD - v_rail), c_drv for each range. v_rail is the fit's intercept (0.6 to 0.7 V), not the quiet rail's drop, which a run at ss read as 0.12 to 0.21 V.

tb_model (benches/tb_model.tcl, a command bench) fits these at each corner. It runs the extracted switch alone (benches/tb_switch.sp) at 1.08, 1.2 and 1.32 V and at -40, 27 and 85 C for r_on, kv and tc of both ranges, and the whole amplifier (benches/model_point.sp, the extracted core, 20 periods from 204 ns after en, 10 ps steps, reltol 1e-3) at 1.08 and 1.32 V in both ranges at the corner's temperature for the rest. It then compiles the model, simulates it at 1.2 V (benches/model_check.sp), runs the whole amplifier there too, and prints the worse of the two ranges' errors as pout_error_db. The check holds out the whole amplifier at 1.2 V alone. The stage's points take the feed at the foot of L_feed and the current through L_feed, and the model is checked at the feed that the transistors had there. tb_model also runs benches/model_levels.sp, the whole amplifier in the high range at 1.32 V with the foot of L_feed held at a quarter, a half and three quarters of the supply and at zero (the header off), each level settled for 30 ns and read over 10 periods at a 5 ps step. The quarter and three-quarter levels join the fit, the half is held out as the mid-ramp check (row ramp_model_agreement), the zero level gives the feed-through, and the device stress over the level windows gives the rows ramp_stage_vds_lv, ramp_stage_vds_hv and ramp_stage_vdg_hv. The stack's own fit does see 1.2 V, because it runs the switch alone at all three supplies. The fit itself is benches/model_fit.tcl, tested by tests/cases/model_fit.tcl. The model file's defaults are the fit at tt. In the sign-off run of 7598d69, tb_model gave errors at 1.2 V of 0.089, 0.254 and 0.032 dB at tt, ss and ff, and at mid-ramp of 0.009, 0.210 and 0.024 dB.

Fitted parameters and the check at 1.2 V, from `make model-records` on commit e1eff80 (extracted core, circuits as in c2cdc13):

| Parameter | Meaning | tt | ss | ff |
|---|---|---|---|---|
| r_on_hi | high range stack, ohm | 3.436 | 3.809 | 3.178 |
| r_on_lo | low range stack with its rppd, ohm | 36.87 | 40.18 | 34.08 |
| kv_on_hi, kv_on_lo | supply coefficients, 1/V | -0.532, -0.191 | -0.599, -0.220 | -0.449, -0.161 |
| tc_on_hi, tc_on_lo | temperature coefficients, ppm/K | 2673, 578 | 2687, 615 | 2674, 567 |
| eta_net | network efficiency | 0.894 | 0.936 | 0.865 |
| r_ds | class E resistance at the drain, ohm | 41.08 | 45.44 | 38.88 |
| k_sw | loss weight of r_on | 2.80 | 1.57 | 3.36 |
| v_knee_hi, v_knee_lo | knees, V | 0.141, -0.016 | 0.306, 0.392 | 0.067, -0.185 |
| c_drv_hi, c_drv_lo | driver switched capacitance, pF | 8.08, 7.51 | 7.74, 6.90 | 8.47, 8.07 |
| v_rail | intercept of the driver current, V | 0.649 | 0.695 | 0.600 |

| Corner | Range | Transistors, dBm | Model, dBm | Error, dB | Drain efficiency, transistors / model |
|---|---|---|---|---|---|
| tt | high | 9.719 | 9.660 | -0.060 | 61.7 / 63.9 % |
| tt | low | 1.771 | 1.774 | 0.004 | 26.7 / 25.8 % |
| ss | high | 9.015 | 8.883 | -0.132 | 61.8 / 62.9 % |
| ss | low | 1.951 | 1.532 | -0.420 | 28.3 / 27.0 % |
| ff | high | 9.812 | 9.773 | -0.040 | 58.6 / 62.0 % |
| ff | low | 1.715 | 1.779 | 0.063 | 26.0 / 24.7 % |

The knees are fitted numbers and go negative where the power rises with the supply faster than the square law. The low range at ss is the weak point: its power rises 1.9 dB from 1.08 to 1.2 V and 0.9 dB from 1.2 to 1.32 V, which the square law with one knee cannot follow, and the model reads 0.42 dB low at 1.2 V against the specification's 0.5 dB (doc/failures/model_supply_law.md). The model's drain efficiency is within 3.4 points of the transistors in the high range.

tb_model_step runs the switch alone and takes the stage from the model's defaults, and prints the model's range step. It takes seconds, so the planted fault tests/faults/switch_rppd_length.patch (the low segment's rppd at twice its length, in the schematic and the layout) is aimed at it: the project's row model_step (6.5 to 9.5 dB) read 10.36 to 11.35 dB at the three corners in the fault run of the clean-clone sign-off of commit aad5a27.

`make model-records` runs tb_model at the three corners and sweeps each fitted model over 1.08 to 1.32 V (at 27 C and at the corner's temperature) and -40 to 85 C (at 1.2 V) in both ranges into doc/model_records.csv, and `make datasheet-plots` draws doc/images/model_vs_supply.png and model_vs_temperature.png from it. The temperature curves rest on the switch's own temperature coefficients; the whole amplifier was run only at each corner's own temperature.

## Control logic

rtl/pa_ctrl.sv samples en_req and range_req through two flops each. One clock after it first sees the synchronised en_req high it loads range_hi, and RANGE_SETUP clocks later (one, 20 ns at 50 MHz) it raises en and ramp together. When the synchronised en_req falls, ramp falls on the next clock and en RAMP_DOWN clocks later (600, 12 us), whatever en_req does in the meantime, so the amplifier runs until the carrier is down. A request that returns in a ramp-down starts the next burst through the usual sequence once en has fallen. range_hi is held while en is high, and reset (rst_n low, asynchronous) gives en = 0, ramp = 0 and range_hi = 0. A range request and an enable request made in the same cycle may reach the logic a cycle apart, and the extra clock before the load covers that. The shortest time with en low between two bursts is 2 + RANGE_SETUP clocks (60 ns).

The benches take this sequence from benches/sequence.sp, which benches/sequence.tcl writes from RANGE_SETUP and RAMP_DOWN in the RTL and the clock period in flow/pa_ctrl.sdc. `.ci/run` fails when the file is stale. The cascode bias precharges both gates while en is low, so one clock of setup is enough: tb_cbias_start starts from a low-range burst, holds en low for the shortest time, loads the range one setup time before en, and times the settling from there.

| Bench | What it does |
|---|---|
| logic_bench | pa_ctrl in Icarus through ngspice's d_cosim, driving the Verilog-A model: twelve bursts with both requests in one cycle in each range, the range request a cycle before and after the enable request, a range request while enabled, a reset in a burst, an enable request that drops for one clock, en_req falling in a ramp-up, en_req and range_req changing in a ramp-down, and a reset in a ramp-down; 157 checks of the sequence (the setup clocks before each en, ramp rising with en, ramp falling on the third edge after en_req drops and en exactly RAMP_DOWN clocks later, ramp never high with en low, the shortest time with en low) and of each burst's power against the model in the requested range (benches/logic_bench.sp) |
| logic_reset | pa_ctrl in Icarus with unknown and random requests before and during reset, counting x and z outputs after it (benches/logic_reset.tcl) |
| logic_flow | the kit's stock OpenROAD flow (flow/pa_ctrl.tcl, flow/config.mk) to a routed and filled 100 x 100 um block with a 20 ns clock, then OpenSTA on the routed design with the slow and the fast Liberty, one at a time, with a 5 % derate on cells and nets |

The flow gives no routing violation, and with the 5 % derate a setup slack of 14.32 ns and a hold slack of 0.285 ns with the slow Liberty, and 14.72 ns and 0.120 ns with the fast one (clean-clone sign-off run of commit 306eb90). The picture is drawn from the flow's GDS by `make pa_ctrl-image`.

![pa_ctrl](doc/images/pa_ctrl.png)

The planted fault tests/faults/pa_ctrl_early_range.patch loads range_hi on the clock that first sees en_req, which logic_bench catches in the burst whose range request comes a cycle late.

## Results

The tables are the spec/table.md of the sign-off run (`make test`, called by `.ci/run` on a clean clone of commit 7598d69 with an empty HOME) made on 2026-12-25. The driver, the switch, the cascode bias and the ramp block are simulated from their extracted netlists (capacitance only, fingers merged into the drawn units), and the input buffer, the output capacitors, the macro's decoupling and the wires between blocks from their schematics and estimated loads. signoff's own table marks every row of signoff/abitx.toml "on the schematic", its wording for a configuration of kind models, although the netlists of that run were the extracted ones. Worst, least and greatest are taken over tt (1.2 V, 27 C), ss (1.08 V, -40 C) and ff (1.32 V, 85 C), each stress row also at 1.32 V, and eight mismatch samples at tt. The 131 known-answer rows of the measurement, fit and step-bound tests were all met and are left out here.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High range output power into 50 ohm | at least 7 | 7.4745 | dBm | ss_1p08V_m40C | 7.4745 | 10.694 | met on the schematic |
| High range drain efficiency | at least 40 | 58.8 | % | ff_1p32V_85C | 58.8 | 60.896 | met on the schematic |
| High range PAE, driver and buffer counted, 1 mW input subtracted | at least 28 | 42.554 | % | ss_1p08V_m40C | 42.554 | 47.014 | met on the schematic |
| High range supply power | at most 30 | 17.43 | mW | tt | 17.43 | 17.43 | met on the schematic |
| High range PAE, stretch goal | at least 40 | 47.014 | % | tt | 47.014 | 47.014 | met on the schematic (stretch) |
| Range step, high range over low range | at least 6.5, at most 9.5 | 7.4264 | dB | ss_1p08V_m40C | 7.4264 | 7.7881 | met on the schematic |
| Second harmonic at the 50 ohm load, high range | at most -30 | -35.588 | dBc | ss_1p08V_m40C | -52.352 | -35.588 | met on the schematic |
| Second harmonic at the 50 ohm load, low range | at most -30 | -34.613 | dBc | ss_1p08V_m40C | -50.845 | -34.613 | met on the schematic |
| Peak drain-source voltage of every sg13_lv device, both ranges | at most 1.32 | 1.2411 | V | ss_1p08V_m40C vdd=1.32 | 1.1944 | 1.2411 | met on the schematic |
| Peak drain-source voltage of every sg13_hv device, both ranges | at most 3.6 | 3.0423 | V | ff_1p32V_85C vdd=1.32 | 2.8817 | 3.0423 | met on the schematic |
| Peak drain-gate voltage of every sg13_hv device, both ranges | at most 3.6 | 2.5982 | V | ff_1p32V_85C vdd=1.32 | 2.3269 | 2.5982 | met on the schematic |
| Whole circuit delivers the carrier, typical corner | at least 433.8, at most 434.04 | 433.92 | MHz | tt | 433.92 | 433.92 | met on the schematic |
| Whole circuit delivers the carrier | at least 433.8, at most 434.04 | 433.9 | MHz | ss_1p08V_m40C | 433.9 | 433.92 | met on the schematic |
| Range step over mismatch | at least 6.5, at most 9.5 | 7.4849 | dB | tt sample 8 | 7.4849 | 7.695 | met on the schematic |
| High range output power over mismatch | at least 7 | 9.6036 | dBm | tt sample 4 | 9.6036 | 9.6463 | met on the schematic |
| Phase margin of the input buffer's self-bias loop | at least 60 | 66.115 | deg | ss_1p08V_m40C | 66.115 | 72.605 | met on the schematic |
| Input buffer bias settled after power-up | at most 500 | 34.5 | ns | ss_1p08V_m40C | 13.7 | 34.5 | met on the schematic |
| Cascode gate bias settled after enable | at most 200 | 172.19 | ns | ss_1p08V_m40C | 9.0766 | 172.19 | met on the schematic |
| Verilog-A model against the transistors, output power, worst of both ranges | at most 0.5 | 0.2543 | dB | ss_1p08V_m40C | 0.0323 | 0.2543 | met on the schematic |
| Failures in the control logic's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations of the control logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack at the slow corner | at least 0 | 14.322 | ns | tt | 14.322 | 14.322 | met |
| Hold slack at the slow corner | at least 0 | 0.2845 | ns | tt | 0.2845 | 0.2845 | met |
| Setup slack at the fast corner | at least 0 | 14.717 | ns | tt | 14.717 | 14.717 | met |
| Hold slack at the fast corner | at least 0 | 0.1199 | ns | tt | 0.1199 | 0.1199 | met |
| On-chip variation derate applied in the flow's timing | at least 5 | 5 | % | tt | 5 | 5 | met |
| Peak lv drain-source voltage through carrier stops at 0 and 270 deg | at most 1.32 | 1.2951 | V | ss_1p08V_m40C vdd=1.32 | 1.2613 | 1.2951 | met on the schematic |
| Peak hv drain-source voltage through carrier stops at 0 and 270 deg | at most 3.6 | 3.0597 | V | ff_1p32V_85C vdd=1.32 | 2.9204 | 3.0597 | met on the schematic |
| Peak hv drain-gate voltage through carrier stops at 0 and 270 deg | at most 3.6 | 2.5399 | V | ff_1p32V_85C vdd=1.32 | 2.2237 | 2.5399 | met on the schematic |
| Supply current, enabled with no carrier | at most 2 | 1.2754 | mA | ff_1p32V_85C vdd=1.32 | 0.70771 | 1.2754 | met on the schematic |
| Peak lv drain-source voltage through carrier stops at 180 and 90 deg and an enable toggle | at most 1.32 | 1.288 | V | ss_1p08V_m40C vdd=1.32 | 1.2498 | 1.288 | met on the schematic |
| Peak hv drain-source voltage through carrier stops at 180 and 90 deg and an enable toggle | at most 3.6 | 3.0686 | V | ff_1p32V_85C vdd=1.32 | 2.9202 | 3.0686 | met on the schematic |
| Peak hv drain-gate voltage through carrier stops at 180 and 90 deg and an enable toggle | at most 3.6 | 2.4884 | V | ff_1p32V_85C vdd=1.32 | 2.2234 | 2.4884 | met on the schematic |
| Peak lv drain-source voltage, a carrier restored after gaps of about 1 us and 28 ns | at most 1.32 | 1.2868 | V | ff_1p32V_85C vdd=1.32 | 1.2449 | 1.2868 | met on the schematic |
| Peak hv drain-source voltage, a carrier restored after gaps of about 1 us and 28 ns | at most 3.6 | 3.074 | V | ff_1p32V_85C vdd=1.32 | 2.8892 | 3.074 | met on the schematic |
| Peak hv drain-gate voltage, a carrier restored after gaps of about 1 us and 28 ns | at most 3.6 | 2.5399 | V | ff_1p32V_85C vdd=1.32 | 2.0752 | 2.5399 | met on the schematic |
| Peak lv drain-source voltage, a carrier restored after gaps of 0.5 to 16 ns | at most 1.32 | 1.3063 | V | ss_1p08V_m40C vdd=1.32 | 1.2614 | 1.3063 | met on the schematic |
| Peak hv drain-source voltage, a carrier restored after gaps of 0.5 to 16 ns | at most 3.6 | 3.1439 | V | tt vdd=1.32 | 2.9865 | 3.1439 | met on the schematic |
| Peak hv drain-gate voltage, a carrier restored after gaps of 0.5 to 16 ns | at most 3.6 | 2.5405 | V | ff_1p32V_85C vdd=1.32 | 2.1836 | 2.5405 | met on the schematic |
| Peak lv drain-source voltage, a carrier that first arrives about 1 us after en | at most 1.32 | 1.2951 | V | ss_1p08V_m40C vdd=1.32 | 1.2267 | 1.2951 | met on the schematic |
| Peak hv drain-source voltage, a carrier that first arrives about 1 us after en | at most 3.6 | 3.0725 | V | ff_1p32V_85C vdd=1.32 | 2.8866 | 3.0725 | met on the schematic |
| Peak hv drain-gate voltage, a carrier that first arrives about 1 us after en | at most 3.6 | 2.4929 | V | ff_1p32V_85C vdd=1.32 | 2.073 | 2.4929 | met on the schematic |
| Settled cascode gate mean above VDD after enable | at least 100 | 121.4 | mV | ff_1p32V_85C | 121.4 | 518.06 | met on the schematic |
| High range drain voltage where the switch starts to conduct | at least -0.3, at most 0.3 | 2.1806 | V | ff_1p32V_85C | 0.42514 | 2.1806 | missed on the schematic |
| High range drain voltage where the switch starts to conduct, top supply | at least -0.3, at most 0.3 | 2.1806 | V | ff_1p32V_85C vdd=1.32 | 0.83974 | 2.1806 | missed on the schematic |
| Model's range step, switch fitted at the corner, stage at the model's defaults | at least 6.5, at most 9.5 | 7.5758 | dB | ff_1p32V_85C | 7.5758 | 8.2244 | met |
| Verilog-A model against the transistors, output power at 1.32 V with the stage's feed held at half the supply | at most 0.5 | 0.2102 | dB | ss_1p08V_m40C | 0.0088 | 0.2102 | met on the schematic |
| Peak lv drain-source voltage at 1.32 V, stage's feed held at static levels through a ramp | at most 1.32 | 1.1936 | V | ss_1p08V_m40C | 1.153 | 1.1936 | met on the schematic |
| Peak hv drain-source voltage at 1.32 V, stage's feed held at static levels through a ramp | at most 3.6 | 1.8353 | V | ff_1p32V_85C | 1.7078 | 1.8353 | met on the schematic |
| Peak hv drain-gate voltage at 1.32 V, stage's feed held at static levels through a ramp | at most 3.6 | 1.8191 | V | ss_1p08V_m40C | 1.5837 | 1.8191 | met on the schematic |
| Rise of the carrier's amplitude at the load, 10 to 90 percent | at least 1, at most 5 | 1.9336 | us | ff_1p32V_85C | 1.9336 | 3.5652 | met on the schematic |
| Fall of the carrier's amplitude at the load, 90 to 10 percent | at least 1, at most 5 | 1.9183 | us | ff_1p32V_85C | 1.9183 | 3.3881 | met on the schematic |
| Energy of one 100 us burst outside 433.05 to 434.79 MHz, as a share of the burst's energy | at most -50 | -59.797 | dB | ff_1p32V_85C | -69.196 | -59.797 | met on the schematic |
| Share of pa_ctrl's ramp-down time left when the carrier is down to 0.1 percent | at least 30 | 40.977 | % | ss_1p08V_m40C | 40.977 | 61.625 | met on the schematic |
| Peak drain-source voltage of the ramp block's lv devices through a burst | at most 1.32 | 0.85693 | V | ff_1p32V_85C vdd=1.32 | 0.80077 | 0.85693 | met on the schematic |
| Peak drain-source voltage of the ramp block's hv devices through a burst | at most 3.6 | 1.3258 | V | ss_1p08V_m40C vdd=1.32 | 1.32 | 1.3258 | met on the schematic |
| Peak drain-gate voltage of the ramp block's hv devices through a burst | at most 3.6 | 1.3317 | V | ss_1p08V_m40C vdd=1.32 | 1.3276 | 1.3317 | met on the schematic |

The drawn blocks alone, from the same run of signoff/pa_core.toml, each loaded by its next stage:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Switch on-resistance, both segments on at 20 mA, cascode gates at 1.45 V | at most 4 | 3.5234 | ohm | ff_1p32V_85C | 3.367 | 3.5234 | met |
| Switch on-resistance as above, fast devices at 85 C and 1.08 V | at most 4 | 3.8762 | ohm | ff_1p32V_85C vdd=1.08 | 3.8762 | 3.8762 | met |
| Slower 20 to 80 percent edge at the high segment's gate, driving the switch, fed by the input buffer | at most 120 | 81.7 | ps | ss_1p08V_m40C | 43.2 | 81.7 | met |
| Cascode gate lift above VDD, clocked by the driver's pump stage | at least 100 | 122.81 | mV | ff_1p32V_85C | 122.81 | 471.86 | met |
| Ramp header on-resistance at 17 mA, both gates at full ramp | at most 0.8 | 0.75517 | ohm | ss_1p08V_m40C | 0.46418 | 0.75517 | met |
| Worse cascode gate away from VDD after the shortest time with en low, from a low-range burst | at most 30 | 7.298 | mV | ss_1p08V_m40C | 0.045 | 7.298 | met |

## Running

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), Magic, Netgen, KLayout with its Python module in `$PYTHON_EXE`, tclsh, OpenVAF, Icarus Verilog, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), and `signoff`, the sign-off command installed on the machine, which runs every bench at every corner and judges the figures against the specification's rows. Only a run whose last line is SIGNOFF PASS is signed off.

```
make sim          # both ranges of the whole amplifier at tt, 1.2 V and 1.32 V
make layout       # GDS of the drawn core in build/layout
make extract      # LVS match and extracted netlists in build/extracted
make test         # signoff run on signoff/pa_core.toml, then on signoff/abitx.toml
make crossings    # the crossings of doc/crossings.md, outside CI
make images       # the layout pictures in doc/images
make stress-list  # benches/stress_devices.sp from the circuits
make model        # the Verilog-A model compiled by OpenVAF, build/model/abitx.osdi
make logic        # pa_ctrl compiled by Icarus for logic_bench
make flow         # pa_ctrl through the kit's stock OpenROAD flow, in build/flow
make check-flow   # tests of how the flow script reads its figures
make model-records    # tb_model at three corners and the model's records, outside CI
make datasheet-plots  # the model's curves in doc/images, in a virtual environment with matplotlib
make waveforms        # the waveforms at tt of doc/images/waveforms_tt.png, outside CI
make ramp-plots       # the burst's envelope and spectrum at tt in doc/images, outside CI
make whole-ramp       # one whole ramp of the amplifier on transistors at tt and 1.32 V, outside CI
make pa_ctrl-image    # the picture of the routed pa_ctrl
```

`.ci/run` checks the tools, the stress lists and the generated sequence, runs `make test`, prints signoff/pending, the wall time and the user time of the layout, extraction and sign-off, and fails unless both configurations end in SIGNOFF PASS or SIGNOFF OPEN (every failure listed as pending).

CI is over both of its aims, 30 minutes on 8 cores and 180 core-minutes of user time. The clean-clone run of commit 7598d69, which added tb_carrier_short (three runs of about 10 minutes each), took 34 min 20 s and 223.7 core-minutes. The clean-clone run of commit 306eb90, with the ramp block drawn into the feed and its benches, took 35 min 50 s and 210.2 core-minutes. The clean-clone run of commit aad5a27 on an otherwise idle machine took 28 min 56 s of wall time and 194.5 core-minutes of user time, against 34 min 47 s and 235.4 core-minutes for c2cdc13. An earlier run of commit 9c86461, whose abitx sign-off stopped on an error in its own configuration (out_of_reach named text, not records), took 28 min 20 s and 190.9 core-minutes. These changes saved time:
- KLU solves the whole-amplifier benches (benches/harness.sp) about a third faster, with tb_pa's figures at tt the same to the last printed digit.
- tb_pa reads its stress at the top supply alone with 5 ps steps, and its power, harmonics and turn-on at lower supplies and in the mismatch samples with 10 ps steps.
- tb_pa's window of 20 periods opens 204 ns after en and the run ends 250 ns after en (a window of 40 periods ending 365 ns after en before). Output power and step moved by at most 0.004 dB at tt and ss, and the stress figures at 1.32 V were the same to the last printed digit.
- The carrier benches hold 5 ps steps while the carrier runs and for 30 ns after each stop, and 100 ps through idle stretches (benches/step_limit.va), so a 1 us gap costs little. tb_carrier_enable and tb_carrier_gap run the start-up they share with tb_carrier at 20 ps and read from ten periods before their first stop, which moved their peaks by at most 4 mV at ss.
- tb_driver runs at 5 ps (2 ps before), tb_cbias at 20 ps to 300 ns (5 ps to 400 ns), tb_cbias_precharge at 20 ps and tb_cbias_start at 20 ps after a 50 ns low-range burst. Each deck gives the comparison with its finer run beside its step.
- The precharge fault is caught by a one-minute bench of the cascode bias alone, and the drawn blocks' sign-off runs on two cores beside the whole amplifier's.

The largest parts are tb_pa (fourteen whole-amplifier runs, with the fast corner's own supply and its 1.32 V run the same deck run twice, because signoff runs each row's supply separately), the fifteen carrier runs (five benches at three corners, each 0.8 to 1.7 us long, at 5 ps wherever the carrier runs), and tb_model (six whole-amplifier runs per corner, two at a time, so one core more than the slot signoff gives it). No row, corner or mismatch sample was dropped, and no step was coarsened where a peak is read.

## Benches

| Bench | Figures |
|---|---|
| tb_pa | both ranges in one deck: output power, efficiency, PAE, supply power, step, second harmonics, frequency (printed only above a floor of delivered power), device stress including every lv device's terminals to its bulk (at 1.32 V alone, with 5 ps steps; the other runs take 10 ps), the lv threshold from a diode-connected fixture and the drain voltage and slope where the segment's gate rises through it, cascode gate minimum in the on phase and its share of the drain swing |
| tb_inbuf_loop | phase margin of the buffer's self-bias loop (Tian's double injection at the in-cell probe) |
| tb_inbuf_start | buffer bias settling after a 1 ns supply ramp |
| tb_cbias_start | cascode gate settling after en and the settled lift, from the gate's mean over each period, starting from a low-range burst and the shortest time with en low |
| tb_carrier | device stress through carrier stops at 0 and 270 deg with restores after 144 ns, and the no-carrier supply current |
| tb_carrier_enable | device stress through stops at 180 and 90 deg with their restores, and an en toggle with the shortest time with en low |
| tb_carrier_gap | device stress through a restore after a 1.04 us gap and one after a 28 ns gap |
| tb_carrier_short | device stress through restores after gaps of 0.5, 0.7, 2.3, 9.5, 12.0, 15.0 and 16.0 ns, each from a stop at 0 deg |
| tb_carrier_late | device stress with the carrier first arriving 1.04 us after en |
| tb_ramp | the ramp block with the model's feed pin as its load through one 100 us burst: rise and fall of the carrier amplitude, splatter outside the band, time left when the carrier is down, header loss, idle current and the block's device stress |
| tb_switch | the switch alone: on-resistance in both ranges and off-state drain capacitance |
| tb_driver | the driver fed through the input buffer, into the switch, with the cascode bias on its pump stage: edges and duty at g_hi |
| tb_cbias | the cascode bias with the switch's gates as load, clocked by the driver's pump stage on the quiet rail: lift above VDD |
| tb_cbias_precharge | the cascode bias alone after a low-range burst: both gates' distance from VDD after the shortest time with en low |
| tb_ramp_core | the ramp block alone: the header's on-resistance at 17 mA with both gates at full ramp |
| tb_model | the model fitted to the switch and the whole amplifier at the corner, and its error against the transistors at 1.2 V |
| tb_model_step | the model's range step with the switch fitted at the corner and the stage at the model's defaults |
| logic_bench, logic_reset, logic_flow | pa_ctrl's self-checking bench around the model, its reset test and its flow |
| test_* | known answers for each measurement of the benches (tests/cases/, doc/measurements.md) |

benches/harness.sp holds the supplies, control, macro and board lines that the whole-amplifier benches share, and benches/sequence.sp the control timing of pa_ctrl. The carrier benches bound the time step with benches/step_limit.va (compiled by `make model`): 5 ps while the carrier runs and for 30 ns after it stops, 100 ps through idle stretches, where nothing peaks. tb_carrier_enable and tb_carrier_gap start up exactly as tb_carrier does, so they run that start-up at 20 ps without saving it, and read from ten periods before their first stop. tb_carrier reads the start-up at 5 ps. benches/stress_devices.sp lists the terminals of every lv and hv device of the macro and is written by benches/stress_list.tcl from the circuits. The measurements that the benches compute themselves (harmonics, frequency, device stress, event peaks, settling, loop margin, turn-on, envelope edges, splatter) are each one file in benches/measure/, included by the bench and by its known-answer test deck in tests/cases/ (doc/measurements.md). The planted faults in tests/faults/ tie the precharge gate to vdd (caught by cbias_precharge in signoff/pa_core.toml), put the tank capacitor's plate on vss (caught by function_tt), draw the low segment's rppd at twice its length (caught by model_step), load range_hi on the clock that first sees en_req (caught by logic_bench), draw the ramp block's reference resistor at a tenth of its length (caught by ramp_rise) and leave out the vias of the low segment's lv drains (caught by LVS of the switch).

## Open items

signoff/pending lists every row that is not met, with its figure and reason. Two project rows are missed on the extracted core: drain_on_hi and drain_on_hi_top. The stage still does not switch at zero voltage. Where the high segment's gate rises through the lv threshold, the drain is at 0.43 V at ss, 0.94 V at tt and 2.18 V at ff (sign-off run of 7598d69). The low segment turns on 110 to 300 ps ahead of the high one and pulls the drain down through its rppd to a floor of 0.12 to 0.45 V, and the stack's own capacitance with the trap is several times the class E shunt capacitance. The stack cannot shrink, because switch_ron is already at 3.4 to 3.9 ohm against its 4 ohm. Three attempts on the load network and the high chain are kept as records in doc/failures/turn_on/ and listed under out_of_reach in signoff/abitx.toml, so both rows are still run and printed. doc/failures/turn_on_floor.md gives the cause and what is left. Every row of the specification is met, and every carrier and enable row, including the restores after 144 ns, 28 ns and 1.04 us, those after gaps of 0.5 to 16 ns and a carrier that arrives 1.04 us after en, is met at every corner at 1.32 V. The model's error in the low range at ss is 0.25 dB against 0.5 dB (doc/failures/model_supply_law.md). CI took 34 min 20 s and 223.7 core-minutes, over both of its aims. `make whole-ramp` has no recorded result (signoff/pending).

`signoff run --release` on a clean clone of commit aad5a27 gave SIGNOFF PASS on signoff/pa_core.toml and SIGNOFF OPEN on signoff/abitx.toml, where the two turn-on rows are unmet and recorded as out of reach. That release run predates the ramp block, and no release run was made on 306eb90. `make crossings` (doc/crossings.md), `make model-records` and `make waveforms` were run on commit e1eff80, whose circuits are those of aad5a27, before the ramp block was in the feed, and were not run again.

Design failures met on the way are in doc/failures/, the reviews of the plan, the first circuit and the drawn core are in doc/design_review.rst, and the datasheet, with the device voltages against the kit's model-card marks and what is not characterised, is doc/datasheet.md.
