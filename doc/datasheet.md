# abitx datasheet

abitx is a 433.92 MHz class E power amplifier macro on IHP SG13G2 for the transmit path of a sensor-node microcontroller. It runs from one supply of 1.08 to 1.32 V over -40 to 85 C and delivers at least 7 dBm into 50 ohm in its high range, and about 8 dB less in its low range. The switch is an sg13_lv device under an sg13_hv cascode whose gate is lifted above VDD by a clocked doubler, so that the two devices share the drain's peak. A self-biased input buffer takes a 0 dBm carrier from 50 ohm, a tapered driver switches the stack, and a header on the stage's DC feed ramps the carrier up and down over a few microseconds, so that a burst's spectrum stays inside the 433.05 to 434.79 MHz band. A small state machine, pa_ctrl, sequences the enable, the range and the ramp from the microcontroller's requests. The inductors and the L-match are off chip.

Every figure below names its source:
- **extracted**: the transistor circuit with the driver, the switch, the cascode bias and the ramp block from their extracted layout (capacitance only), and the input buffer, output capacitors and wires from their schematic and estimated loads;
- **model**: the Verilog-A model (model/abitx.va) with the parameters that tb_model fitted at that corner;
- **flow** and **Icarus**: pa_ctrl after the kit's OpenROAD flow, and in simulation.

Unless a figure says otherwise, the extracted, flow and Icarus figures come from the sign-off run (`.ci/run`, which calls `make test`) on a clean clone of commit 7598d69 with an empty HOME, made on 2026-12-25, and the model figures from `make model-records` on commit e1eff80, whose circuits and model benches are those of aad5a27, before the ramp block was in the feed. The model's rows of the table below are from the 7598d69 run. Typical is tt (1.2 V, 27 C); the minimum and maximum are taken over tt, ss (1.08 V, -40 C, wcs passives) and ff (1.32 V, 85 C, bcs passives), and rows marked 1.32 V are run at 1.32 V at each of them.

## Pins

### abitx

| Pin | Direction | Description |
|---|---|---|
| rf_in | input | carrier, 433.92 MHz, 0 dBm available from 50 ohm, AC coupled on chip |
| en | input | enable, CMOS level on the VDD domain, active high |
| range_hi | input | range select, high for the high range; must be steady while en is high |
| ramp | input | ramp request, CMOS level on the VDD domain; high ramps the carrier up, low ramps it down |
| drain | output | switch drain, to the DC feed inductor and the pad |
| tank | output | series tank capacitor, to L0 |
| trap | output | second harmonic trap capacitor, to L2 |
| feed_in | supply | the output stage's supply, 1.08 to 1.32 V, into the ramp block's header |
| feed | output | the header's output, to the board capacitor at the foot of L_feed |
| vdd | supply | 1.08 to 1.32 V, input buffer, driver, cascode bias and the ramp's bias |
| vss | ground | four bond wires |

### pa_ctrl

| Pin | Direction | Description |
|---|---|---|
| clk | input | the microcontroller's clock, 50 MHz |
| rst_n | input | asynchronous reset, active low; gives en = 0 and range_hi = 0 |
| en_req | input | enable request, may change at any time; synchronised by two flops |
| range_req | input | range request; synchronised by two flops |
| en | output | to abitx en |
| range_hi | output | to abitx range_hi |
| ramp | output | to abitx ramp |

pa_ctrl loads range_hi one clock after it first sees the synchronised en_req high and raises en and ramp together RANGE_SETUP clocks later (one clock, 20 ns). When en_req falls, ramp falls one clock after the synchroniser, and en follows RAMP_DOWN clocks later (600 clocks, 12 us), so the stage runs until the carrier is down. An en_req that returns during the ramp-down does not cut it short. Between two bursts en stays low for at least 2 + RANGE_SETUP clocks (60 ns). While en is high range_hi is held, and a new range request waits for the next burst.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Carrier frequency | | 433.92 | | MHz |
| Carrier power available from 50 ohm | | 0 | | dBm |
| Load | | 50 | | ohm |
| pa_ctrl clock | | 50 | | MHz |

The carrier may arrive before or after en rises, and may stop and return while en is high, with edges of about 90 ps from 10 to 90 percent or slower, as in the carrier benches. A faster return near the carrier's positive peak is failing at ss and 1.32 V, where the input buffer's second inverter passes the lv limit. Once the buffer's output has stayed low for longer than between two pulses (1.45 to 1.95 ns over the corners, from probe runs of the extracted driver outside CI), the high segment is held off, and when the carrier returns the low segment and the cascode lift run alone first. A gap that only shortens a pulse a little is not held off. Restores after gaps from 0.5 ns to 1.04 us stay within the device limits at every corner. A burst may end by en falling or by the carrier stopping at any phase.

## Application network

The board network that every bench uses, with Q = 30 on each inductor and on the match capacitor (circuits/network.sp), and 1 nH with 0.1 ohm for each bond wire (one on each signal pin, four on vss).

| Element | Between | Value |
|---|---|---|
| L_feed | feed to drain | 30 nH |
| C_feed | foot of L_feed to ground | 1 nF, 0402 (0.1 ohm ESR, 0.5 nH mounted ESL) |
| L0 | tank to the match | 82.4 nH |
| L2 | trap to ground | 22.1 nH |
| C_m | match to ground | 3.31 pF |
| L_m | match to the 50 ohm load | 11.6 nH |
| C0 (on chip) | drain to tank | 1.73 pF cap_cmim |
| C2 (on chip) | drain to trap | 1.44 pF cap_cmim |
| Supply decoupling (on chip) | vdd to vss | 4 x 5 pF cap_cmim |

## Electrical characteristics

| Parameter | Condition | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output power, high range |  | 7.47 (ss) | 9.64 | 10.69 (ff) | dBm | extracted |
| Output power, low range |  | 0.05 (ss) | 2.09 | 2.91 (ff) | dBm | extracted |
| Range step |  | 7.43 (ss) | 7.54 | 7.79 (ff) | dB | extracted |
| Range step, 8 mismatch samples | tt | 7.48 | | 7.70 | dB | extracted |
| Output power, high range, 8 mismatch samples | tt | 9.60 | | 9.65 | dBm | extracted |
| Drain efficiency, high range |  | 58.8 (ff) | 60.9 | 60.9 (tt) | % | extracted |
| PAE, high range, 1 mW input subtracted |  | 42.6 (ss) | 47.0 | 47.0 (tt) | % | extracted |
| Supply power, high range |  | 10.79 (ss) | 17.43 | 23.36 (ff) | mW | extracted |
| Second harmonic at the load, high range |  | | -52.4 | -35.6 (ss) | dBc | extracted |
| Second harmonic at the load, low range |  | | -50.8 | -34.6 (ss) | dBc | extracted |
| Output frequency |  | 433.90 (ss) | 433.92 | 433.92 (tt) | MHz | extracted |
| Drain at the high segment's turn-on (gate at the lv threshold) |  | 0.43 (ss) | 0.94 | 2.18 (ff) | V | extracted |
| Drain slope at that instant |  | -15.3 (ff) | -13.8 | -1.0 (ss) | V/ns | extracted |
| Supply current enabled, no carrier | 1.32 V | 0.71 (ss) | 0.96 | 1.28 (ff) | mA | extracted |
| Input buffer bias settling after power-up |  | 13.7 (ff) | 21.7 | 34.5 (ss) | ns | schematic (buffer) |
| Input buffer self-bias loop phase margin |  | 66.1 (ss) | 72.6 | 72.6 (tt) | deg | schematic (buffer) |
| Cascode gate settling after en, from a low-range burst |  | 9.1 (ff) | 66.4 | 172.2 (ss) | ns | extracted |
| Settled cascode lift above VDD |  | 121 (ff) | 303 | 518 (ss) | mV | extracted |
| Output power, high range, against the model | 1.2 V | | | 0.08 | dB | model against extracted |
| Output power, low range, against the model | 1.2 V | | | 0.25 | dB | model against extracted |
| Carrier rise, 10 to 90 percent of the amplitude |  | 1.93 (ff) | 2.60 | 3.57 (ss) | us | extracted ramp block, model's amplitude |
| Carrier fall, 90 to 10 percent |  | 1.92 (ff) | 2.49 | 3.39 (ss) | us | extracted ramp block, model's amplitude |
| Energy of a 100 us burst outside 433.05 to 434.79 MHz |  | -69.2 (ss) | -64.3 | -59.8 (ff) | dB | extracted ramp block, model's amplitude |
| Share of the 12 us ramp-down left when the carrier is down |  | 41 (ss) | 54 | 62 (ff) | % | extracted ramp block, model's amplitude |
| Header on-resistance at 17 mA |  | 0.46 (ff) | 0.60 | 0.76 (ss) | ohm | extracted |
| Ramp block current, ramp low |  | 2.1 (ss) | 3.0 | 16.2 (ff) | uA | extracted |
| Output power at mid-ramp (feed at half of 1.32 V), against the model | 1.32 V | | | 0.21 | dB | model against extracted |
| pa_ctrl setup slack, 5 % derate | slow / fast Liberty | 14.32 / 14.72 | | | ns | flow |
| pa_ctrl hold slack, 5 % derate | slow / fast Liberty | 0.285 / 0.120 | | | ns | flow |
| pa_ctrl routing violations | | | 0 | | | flow |
| pa_ctrl bench failures, unknown outputs after reset | | | 0, 0 | | | Icarus |

The rows of the input buffer come from its schematic, which is not drawn; every other analog row simulates the driver, the switch, the cascode bias and the ramp block from their extracted netlists. The ramp's rows take the carrier amplitude from the model's defaults (the fit at tt) against the feed that the extracted ramp block gives. Output power at 1.32 V is 10.63 dBm at tt and 9.98 dBm at ss in the high range (tb_pa at 1.32 V, same run). The low range's power is printed by tb_pa and carries no row of its own, and the supply power's row (at most 30 mW) is set at tt alone.

## Curves

Output power and drain efficiency of the model against supply at 27 C and against temperature at 1.2 V, in both ranges, with the parameters fitted at each process corner (doc/model_records.csv from `make model-records` on commit e1eff80, drawn by `make datasheet-plots`). The supply dependence of each corner's fit is checked against the extracted circuit at 1.2 V (see Model). The temperature dependence comes from the switch's own on-resistance alone, and the whole amplifier was not run away from each corner's own temperature, so these curves are the model's and not a measurement of the transistors.

![Output power and drain efficiency against supply](images/model_vs_supply.png)

![Output power and drain efficiency against temperature](images/model_vs_temperature.png)

The drain, the high segment's gate and cascode gate, and the load, over the last four carrier periods of a high-range run at the typical corner (extracted, `make waveforms` on commit e1eff80, before the ramp block was in the feed):

![Waveforms at the typical corner](images/waveforms_tt.png)

The drain peaks at 2.83 V, and the trap gives it two humps in each period. Switching is not zero-voltage. Where the high segment's gate rises through the lv threshold (measured by a fixture in tb_pa at each corner), the drain is at 0.96 V and falling at 14 V/ns at tt, 0.42 V at ss and 2.19 V at ff (tb_pa, sign-off run), against the 0.3 V of the project's rows drain_on_hi and drain_on_hi_top. These stay open and are recorded as out of reach after three attempts on the load network and the high chain, because the stack, already at the on-resistance its own row allows, brings more capacitance to the drain than class E can absorb at this load. The efficiency rows are met with that loss included.

The drawn core (`make images`) and pa_ctrl after the flow (`make pa_ctrl-image`):

![driver](images/driver.png)
![switch](images/switch.png)
![cascode bias](images/casc_bias.png)
![pa_ctrl](images/pa_ctrl.png)

## Device voltages

The specification limits the drain-source voltage of every sg13_lv device to 1.32 V, and the drain-source and drain-gate voltages of every sg13_hv device to 3.6 V. The kit's model cards carry their own marks (VDS_MAX and the like in the PSP parameter sets), which the simulator does not enforce. The worst figures are from tb_pa at 1.32 V at each corner, in both ranges, and from the four carrier benches (carrier stops at four phases and their restores after 144 ns, restores after 1.04 us and 28 ns and after gaps of 0.5 to 16 ns, a carrier arriving 1.04 us after en, en toggled) at 1.32 V, on the extracted core.

| Device, terminals | Specification | Kit's mark | Worst, tb_pa | Worst, carrier benches |
|---|---|---|---|---|
| sg13_lv, drain to source | 1.32 V | 1.6 V | 1.241 V (ss) | 1.306 V (ss, input buffer's second inverter) |
| sg13_lv, gate to drain or source | none | 1.6 V | 1.655 V (ss, input buffer's first inverter) | not measured |
| sg13_lv, any terminal to bulk | none | 1.6 V | 1.934 V (ss, doubler device in the cascode bias) | not measured |
| sg13_hv, drain to source | 3.6 V | 3.0 V | 3.04 V (ff, drain to the high mid node, after the en rise) | 3.14 V (tt, a restore after a 0.5 ns gap) |
| sg13_hv, drain or source to gate | 3.6 V | 3.0 V | 2.60 V (ff) | 2.54 V (ff) |
| sg13_hv, any terminal to bulk | none | 1.6 V (drain, source), 3.0 V (gate) | 4.02 V (ff, switch drain to vss) | not measured |

Every limit of the specification is held in steady operation and through the events of the carrier benches at 1.32 V, whose carrier stops and returns with edges of about 90 ps from 10 to 90 percent. The highest hv drain-source voltage of those events, 3.14 V, comes after a 0.5 ns gap at tt, and at ff every start of the high segment after a hold-off (the en rise and each restore) reads 3.04 to 3.07 V (doc/failures/carrier_stop_ring.md). The kit's marks are exceeded in four places: the input buffer's first inverter has 1.65 V from gate to source or drain, because its gate swings with the carrier around its trip point; the lv nmos of the cascode doubler carry up to 1.93 V to bulk, recorded with its reason in doc/failures/cbias_doubler_bulk.md; the hv devices of the switch see the drain's peak against their bulk at vss; and the hv drain-source voltage passes 3.0 V after a hold-off at ff and after the 0.5 ns gap at tt. The specification sets no limit on the first three of these terminal pairs, and no reliability run was made.

## Model

model/abitx.va is compiled by OpenVAF and uses only continuous-time operators. Its pins are en, range_hi, vdd, feed, vss and out. The stage runs from feed, the voltage that the ramp block sets, and the driver and the stack's gate drive from vdd. Each pin draws the current that the model gives it, and the model drives out with the carrier behind 50 ohm, so that an external 50 ohm load receives its modelled output power.

| Parameter | Meaning | Default (tt fit) |
|---|---|---|
| r_on_hi, r_on_lo | stack on-resistance at 1.2 V and 27 C in each range, ohm | 3.436, 36.87 |
| kv_on_hi, kv_on_lo | supply coefficients of the on-resistance, 1/V | -0.532, -0.191 |
| tc_on_hi, tc_on_lo | temperature coefficients of the on-resistance, 1/K | 2.67e-3, 5.78e-4 |
| v_knee_hi, v_knee_lo | fitted knees of the supply law in each range, V | 0.130, -0.030 |
| r_ds | class E resistance at the drain, ohm | 41.08 |
| k_sw | loss weight of the on-resistance | 2.81 |
| eta_net | efficiency of the network from drain to load | 0.882 |
| c_drv_hi, c_drv_lo | switched capacitance of driver and buffer, F | 8.07e-12, 7.51e-12 |
| v_rail | supply at which the fitted driver current ends (a fitted intercept), V | 0.649 |

tb_model fits the parameters at each corner from the extracted switch alone (three supplies, three temperatures) and the whole amplifier at 1.08 and 1.32 V in both ranges, and compares the compiled model with the whole amplifier at 1.2 V, which the fit runs only for the switch alone:

| Corner | Range | Transistors | Model | Error | Drain efficiency, transistors / model |
|---|---|---|---|---|---|
| tt | high | 9.719 dBm | 9.660 dBm | -0.060 dB | 61.7 / 63.9 % |
| tt | low | 1.771 dBm | 1.774 dBm | 0.004 dB | 26.7 / 25.8 % |
| ss | high | 9.014 dBm | 8.883 dBm | -0.132 dB | 61.8 / 62.9 % |
| ss | low | 1.951 dBm | 1.532 dBm | -0.419 dB | 28.3 / 27.0 % |
| ff | high | 9.812 dBm | 9.773 dBm | -0.040 dB | 58.6 / 62.0 % |
| ff | low | 1.715 dBm | 1.778 dBm | 0.063 dB | 26.0 / 24.7 % |

The low range at the slow corner is the model's weak point (0.42 dB against the specification's 0.5 dB). Its power rises 1.9 dB from 1.08 to 1.2 V and 0.9 dB from 1.2 to 1.32 V, which a square law with one knee cannot follow.

## Not characterised

- Noise, phase noise and spurious emission other than the second harmonic. ngspice's devices are silent in transient, and no .noise estimate was made.
- Harmonics above the second, input match and return loss, stability against load mismatch (VSWR), and ESD.
- The transistors away from each corner's own temperature. The model's temperature curves rest on the switch's own temperature coefficients.
- Mismatch other than eight fixed-seed samples at tt (range step and high-range power).
- Wiring between the blocks, which is not drawn (estimated loads), inductance of the drawn core (capacitance is extracted, no resistance or inductance), and the inductors and match, which are lumped models with Q = 30.
- pa_ctrl's routed GDS was not run through the kit's KLayout DRC, its timing uses one RC extraction for both corners, and no clock uncertainty is set.
