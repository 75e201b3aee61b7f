# abitx

abitx is a 433.92 MHz class E power amplifier macro on IHP SG13G2 for the transmit path of a sensor-node microcontroller. It runs from one 1.2 V rail (1.08 V to 1.32 V, -40 C to 85 C) and delivers at least 7 dBm into 50 ohm in its high range and about 8.5 dB less in its low range. This first circuit is built at transistor level on the kit's devices and simulated as a schematic. The drawn core, the Verilog-A model and the control logic come later.

## Block diagram

```
            +------------------------- abitx (macro) ---------------------------+
 rf_in -->--| inbuf --> driver --+--> g_hi --> lv switch / hv cascode --+       |
            |   |                +--> g_lo --> lv switch, rppd / hv ----+--> drain --> L_feed --> VDD
 en    -->--|   |                +--> pump clocks --> casc_bias (lift, |   \--> C0 --> tank --> L0 --> L-match --> 50 ohm
 range -->--|   |                                     clamp, gating) ---+   \--> C2 --> trap --> L2 --> vss
            |   +-- quiet rail (switched rppd and cmim) for inbuf and driver         |
            +---------------------------------------------------------------------+
```

| Block | Ports | Contents |
|---|---|---|
| inbuf | in out en vdd vss | 1 pF cmim coupling, first inverter self-biased by rhigh with an rppd offset divider, second inverter with a low trip point so that a resting buffer holds the switches off |
| driver | in en range_hi g_hi g_lo pump pumpb vq vdd vss | quiet rail with its switch and standby divider, segment select, high chain for about 1 pF of gate, low chain, pump clocks |
| switch | g_hi g_lo cg_hi cg_lo drain vss | high segment 400u lv under 1500u hv with 2.4 pF on the mid node, low segment 120u lv and about 34 ohm of rppd under 1000u hv |
| casc_bias | cg_hi cg_lo drain pump pumpb en range_hi vdd vss | rhigh floor from VDD, cross-coupled doubler with 1 pF flying caps, precharge while disabled, hv and lv diode clamp, gate banks with cmim coupling from the drain, range gating |
| outcaps | drain tank trap vss | series tank capacitor C0, trap capacitor C2, shunt trim |
| abitx | rf_in en range_hi drain tank trap vdd vss | the macro, with 20 pF of supply decoupling |
| network | drain tank trap vdd vss rf_in out feed_board vdd_board rf_board gnd | board models: L_feed, L0, L2, L-match with Q = 30, 1 nH bond wires |

In the high range both segments switch, and in the low range only the low one, with the high segment's lv gate and cascode gate at vss. Estimated wire loads sit in circuits/wires.sp, which the benches instantiate beside the macro.

## Results

The table is spec/table.md of the sign-off run (`signoff run signoff/abitx.toml`) that .ci/run made on a clean clone on 2026-12-23. Every figure comes from the schematic, with estimated wire loads and no extracted layout. Worst, least and greatest are taken over tt (1.2 V, 27 C), ss (1.08 V, -40 C) and ff (1.32 V, 85 C), each stress row also at 1.32 V, and eight mismatch samples at tt. Rows that are not measured belong to parts not built yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High range output power into 50 ohm | at least 7 | 7.5897 | dBm | ss_1p08V_m40C | 7.5897 | 10.648 | met on the schematic |
| High range drain efficiency | at least 40 | 53.214 | % | ss_1p08V_m40C | 53.214 | 56.673 | met on the schematic |
| High range PAE, driver and buffer counted, 1 mW input subtracted | at least 28 | 38.79 | % | ss_1p08V_m40C | 38.79 | 44.764 | met on the schematic |
| High range supply power | at most 30 | 18.666 | mW | tt | 18.666 | 18.666 | met on the schematic |
| High range PAE, stretch goal | at least 40 | 44.764 | % | tt | 44.764 | 44.764 | met on the schematic (stretch) |
| Range step, high range over low range | at least 6.5, at most 9.5 | 8.7838 | dB | ss_1p08V_m40C | 8.3157 | 8.7838 | met on the schematic |
| Second harmonic at the 50 ohm load, high range | at most -30 | -39.227 | dBc | ss_1p08V_m40C | -57.351 | -39.227 | met on the schematic |
| Second harmonic at the 50 ohm load, low range | at most -30 | -35.939 | dBc | ss_1p08V_m40C | -55.711 | -35.939 | met on the schematic |
| Peak drain-source voltage of every sg13_lv device, both ranges | at most 1.32 | 1.288 | V | ss_1p08V_m40C vdd=1.32 | 1.217 | 1.288 | met on the schematic |
| Peak drain-source voltage of every sg13_hv device, both ranges | at most 3.6 | 3.0727 | V | ss_1p08V_m40C vdd=1.32 | 2.7098 | 3.0727 | met on the schematic |
| Peak drain-gate voltage of every sg13_hv device, both ranges | at most 3.6 | 2.4287 | V | ss_1p08V_m40C vdd=1.32 | 2.3198 | 2.4287 | met on the schematic |
| Whole circuit delivers the carrier, typical corner | at least 433.8, at most 434.04 | 433.92 | MHz | tt | 433.92 | 433.92 | met on the schematic |
| Whole circuit delivers the carrier | at least 433.8, at most 434.04 | 433.91 | MHz | ss_1p08V_m40C | 433.91 | 433.92 | met on the schematic |
| Range step over mismatch | at least 6.5, at most 9.5 | 8.7119 | dB | tt sample 5 | 8.4575 | 8.7119 | met on the schematic |
| High range output power over mismatch | at least 7 | 9.6615 | dBm | tt sample 2 | 9.6615 | 9.7352 | met on the schematic |
| Phase margin of the input buffer's self-bias loop | at least 60 | 66.13 | deg | ss_1p08V_m40C | 66.13 | 72.33 | met on the schematic |
| Input buffer bias settled after power-up | at most 500 | 34.6 | ns | ss_1p08V_m40C | 13.8 | 34.6 | met on the schematic |
| Cascode gate bias settled after enable | at most 200 | 136.15 | ns | ss_1p08V_m40C | 39.138 | 136.15 | met on the schematic |
| Verilog-A model against the transistors, output power, worst of both ranges | at most 0.5 |  | dB |  |  |  | not measured |
| Failures in the control logic's self-checking bench | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing violations of the control logic | at most 0 |  |  |  |  |  | not measured |
| Setup slack at the slow corner | at least 0 |  | ns |  |  |  | not measured |
| Hold slack at the slow corner | at least 0 |  | ns |  |  |  | not measured |
| Setup slack at the fast corner | at least 0 |  | ns |  |  |  | not measured |
| Hold slack at the fast corner | at least 0 |  | ns |  |  |  | not measured |
| On-chip variation derate applied in the flow's timing | at least 5 |  | % |  |  |  | not measured |
| Peak lv drain-source voltage through carrier and enable events | at most 1.32 | 1.3505 | V | ss_1p08V_m40C vdd=1.32 | 1.3032 | 1.3505 | missed on the schematic |
| Peak hv drain-source voltage through carrier and enable events | at most 3.6 | 4.7983 | V | ff_1p32V_85C vdd=1.32 | 3.8115 | 4.7983 | missed on the schematic |
| Peak hv drain-gate voltage through carrier and enable events | at most 3.6 | 4.3349 | V | ff_1p32V_85C vdd=1.32 | 3.1536 | 4.3349 | missed on the schematic |
| Supply current, enabled with no carrier | at most 2 | 1.0211 | mA | ff_1p32V_85C vdd=1.32 | 0.513 | 1.0211 | met on the schematic |

## Running

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), and `signoff`, the sign-off command installed on the machine, which runs every bench at every corner and judges the figures against the specification's rows. Only a run whose last line is SIGNOFF PASS is signed off.

```
make sim      # both ranges of the whole amplifier at tt, 1.2 V and 1.32 V
make test     # signoff run signoff/abitx.toml: every row, corner, mismatch sample and planted fault
```

`.ci/run` checks the tools, runs `make test`, prints signoff/pending and the run time, and fails unless the verdict is SIGNOFF PASS or SIGNOFF OPEN (every failure listed as pending).

## Benches

| Bench | Figures |
|---|---|
| tb_pa | both ranges in one deck: output power, efficiency, PAE, supply power, step, second harmonics, frequency, device stress, drain voltage and slope at turn-on, cascode gate minimum in the on phase |
| tb_inbuf_loop | phase margin of the buffer's self-bias loop (Tian's double injection at the in-cell probe) |
| tb_inbuf_start | buffer bias settling after a 1 ns supply ramp |
| tb_cbias_start | cascode gate settling after en, strobed once a carrier period |
| tb_carrier | device stress through four carrier stops and an en toggle, and the no-carrier supply current |

benches/stress_devices.sp lists the terminals of every lv and hv device of the macro for the stress figures. The planted fault in tests/faults/ ties the precharge gate to vdd and must be caught by cbias_startup.

## Open items

signoff/pending lists every row that is not met yet, with its figure and reason, and every part not built yet. The largest open item is a carrier stop at 1.32 V: the switch stops open while L_feed still carries current, and the hv cascode sees 3.8 to 4.8 V, past the 3.6 V limit (doc/failures/carrier_stop_ring.md). The drawn core and its extracted simulation, the Verilog-A model, pa_ctrl and the datasheet come next. Design failures met on the way are in doc/failures/, and the review of the plan is in doc/design_review.rst.
