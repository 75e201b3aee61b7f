# abitx

abitx is a 433.92 MHz class E power amplifier macro on IHP SG13G2 for the transmit path of a sensor-node microcontroller. It runs from one 1.2 V rail (1.08 V to 1.32 V, -40 C to 85 C) and delivers at least 7 dBm into 50 ohm in its high range and about 8 dB less in its low range. It is built at transistor level on the kit's devices. The core (driver, switch and cascode bias) is drawn in Magic from the kit's device generators, passes the kit's DRC and LVS, and every bench of the sign-off simulates its extracted netlist. The input buffer and the output capacitors stay schematic. The Verilog-A model and the control logic come later.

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

| Block | Ports | Contents | Drawn |
|---|---|---|---|
| inbuf | in out en vdd vss | 1 pF cmim coupling, first inverter self-biased by rhigh with an rppd offset divider, second inverter with a low trip point so that a resting buffer holds the switches off, rail load with an hv diode shunt | no |
| driver | in en range_hi g_hi g_lo pump pumpb vq vdd vss | quiet rail with its switch and standby divider, segment select, on-time limit of the high segment, high chain for about 1 pF of gate, low chain, pump clocks | yes |
| switch | g_hi g_lo cg_hi cg_lo drain vss | high segment 400u lv under 1500u hv with 2.5 pF on the mid node, low segment 120u lv and about 25 ohm of rppd under 1000u hv | yes |
| casc_bias | cg_hi cg_lo drain pump pumpb en range_hi vdd vss | rhigh floor from VDD, cross-coupled doubler with 1 pF flying caps, precharge while disabled, hv and lv diode clamp that runs only while the pump does, gate banks of 15.4 pF and 5.1 pF, 54 fF coupling from the drain, range gating | yes |
| outcaps | drain tank trap vss | series tank capacitor C0, trap capacitor C2, shunt trim | no |
| abitx | rf_in en range_hi drain tank trap vdd vss | the macro, with 20 pF of supply decoupling | no |
| network | drain tank trap vdd vss rf_in out feed_board vdd_board rf_board gnd | board models: L_feed, L0, L2, L-match with Q = 30, 1 nH bond wires | board |

In the high range both segments switch, and in the low range only the low one, with the high segment's lv gate and cascode gate at vss. The wires between the blocks are not drawn, so their estimated loads stay in circuits/wires.sp, which the benches instantiate beside the macro.

The cascode gates are lifted above VDD by the doubler, and the drain coupling is small. The cascode gate moves by 5.9 to 7.3 percent of the drain swing on cg_hi and 9.8 to 11.6 percent on cg_lo, most of it through the hv devices' own gate-drain capacitance, so the peak is shared between the two devices of each stack by the static lift.

## Using the macro

- The carrier must be running before en rises. A carrier that first arrives long after en finds the cascode gates at VDD, and its first cycles took the hv devices to 3.75 V at ss and 1.32 V in a single run on the schematic. Every bench starts a burst with the carrier already present.
- A burst may end by en falling or by the carrier stopping, at any phase. The high segment's on-time limit keeps the last pulse from winding up the feed inductor.
- range_hi must be steady while en is high.

## Drawn core

Each block is one Magic Tcl script in layout/, run by `make layout`. The scripts place the kit's generator cells and wire them by coordinates. The switch draws both segments' hv fingers in one row of 25 units of 10 fingers (15 high, 10 low, interleaved, dummies at both ends), and its lv fingers in one row of 13 units of 8 fingers. The doubler's pairs, flying capacitors and pump resistors in the cascode bias are mirrored about one axis. Every port and every net that a bench probes carries a label in the block's top cell.

| Block | Size | Wiring capacitance | Block row | Worst, extracted |
|---|---|---|---|---|
| driver | 160 x 187 um | 652 fF | 20 to 80 percent edge at g_hi into the switch, at most 120 ps | 64.5 ps at ss |
| switch | 252 x 54 um | 1473 fF | on-resistance at 20 mA, at most 4 ohm | 3.65 ohm at ff |
| casc_bias | 260 x 112 um | 466 fF | cascode lift above VDD with the pump running, at least 100 mV | 196 mV at ff |

![driver](doc/images/driver.png)
![switch](doc/images/switch.png)
![cascode bias](doc/images/casc_bias.png)

The pictures are made from the built GDS by layout/render.py (`make images`).

Magic's extraction gives one device per finger, which made a whole-amplifier run about ten times slower. `make extract` therefore merges parallel fingers back into the drawn units (layout/merge_fingers.tcl), and signoff checks that the merged netlist matches the schematic and holds at least half of Magic's capacitance. The finger count matters to the kit's models. In tb_pa at ss and 1.32 V, on an earlier version of the circuit with only the switch drawn, the finger-by-finger netlist gave 10.08 dBm, 61.4 percent drain efficiency and a step of 8.46 dB, the switch merged into its drawn units 10.10 dBm, 60.6 percent and 8.32 dB, and the switch merged into single devices 10.01 dBm, 56.4 percent and 8.03 dB. The drawn units are used.

## Results

The table is the spec/table.md of the sign-off run (`make test`, called by `.ci/run` on a clean clone of commit 6d3e829 with an empty HOME) made on 2026-12-23; the clean-clone runs of dd80094 and 06754d6 gave the same figures with the drawn core extracted. The driver, the switch and the cascode bias are simulated from their extracted netlists (capacitance only, fingers merged into the drawn units), and the input buffer, the output capacitors, the macro's decoupling and the wires between blocks from their schematics and estimated loads. signoff's own table marks every row "on the schematic", its wording for a configuration of kind models, although the netlists of that run were the extracted ones. Worst, least and greatest are taken over tt (1.2 V, 27 C), ss (1.08 V, -40 C) and ff (1.32 V, 85 C), each stress row also at 1.32 V, and eight mismatch samples at tt. Rows that are not measured belong to parts not built yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High range output power into 50 ohm | at least 7 | 7.6573 | dBm | ss_1p08V_m40C | 7.6573 | 10.757 | met |
| High range drain efficiency | at least 40 | 59.726 | % | ff_1p32V_85C | 59.726 | 61.617 | met |
| High range PAE, driver and buffer counted, 1 mW input subtracted | at least 28 | 43.734 | % | ss_1p08V_m40C | 43.734 | 47.856 | met |
| High range supply power | at most 30 | 17.563 | mW | tt | 17.563 | 17.563 | met |
| High range PAE, stretch goal | at least 40 | 47.856 | % | tt | 47.856 | 47.856 | met (stretch) |
| Range step, high range over low range | at least 6.5, at most 9.5 | 7.5991 | dB | ss_1p08V_m40C | 7.5991 | 8.1191 | met |
| Second harmonic at the 50 ohm load, high range | at most -30 | -35.702 | dBc | ss_1p08V_m40C | -52.065 | -35.702 | met |
| Second harmonic at the 50 ohm load, low range | at most -30 | -35.151 | dBc | ss_1p08V_m40C | -50.653 | -35.151 | met |
| Peak drain-source voltage of every sg13_lv device, both ranges | at most 1.32 | 1.237 | V | ss_1p08V_m40C vdd=1.32 | 1.188 | 1.237 | met |
| Peak drain-source voltage of every sg13_hv device, both ranges | at most 3.6 | 2.9405 | V | tt vdd=1.32 | 2.5988 | 2.9405 | met |
| Peak drain-gate voltage of every sg13_hv device, both ranges | at most 3.6 | 2.7392 | V | tt vdd=1.32 | 2.6847 | 2.7392 | met |
| Whole circuit delivers the carrier, typical corner | at least 433.8, at most 434.04 | 433.92 | MHz | tt | 433.92 | 433.92 | met |
| Whole circuit delivers the carrier | at least 433.8, at most 434.04 | 433.89 | MHz | ss_1p08V_m40C | 433.89 | 433.92 | met |
| Range step over mismatch | at least 6.5, at most 9.5 | 7.7246 | dB | tt sample 2 | 7.7246 | 8.101 | met |
| High range output power over mismatch | at least 7 | 9.7162 | dBm | tt sample 2 | 9.7162 | 9.7683 | met |
| Phase margin of the input buffer's self-bias loop | at least 60 | 66.115 | deg | ss_1p08V_m40C | 66.115 | 72.605 | met |
| Input buffer bias settled after power-up | at most 500 | 34.5 | ns | ss_1p08V_m40C | 13.7 | 34.5 | met |
| Cascode gate bias settled after enable | at most 200 | 157.69 | ns | ss_1p08V_m40C | 22.174 | 157.69 | met |
| Verilog-A model against the transistors, output power, worst of both ranges | at most 0.5 |  | dB |  |  |  | not measured |
| Failures in the control logic's self-checking bench | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing violations of the control logic | at most 0 |  |  |  |  |  | not measured |
| Setup slack at the slow corner | at least 0 |  | ns |  |  |  | not measured |
| Hold slack at the slow corner | at least 0 |  | ns |  |  |  | not measured |
| Setup slack at the fast corner | at least 0 |  | ns |  |  |  | not measured |
| Hold slack at the fast corner | at least 0 |  | ns |  |  |  | not measured |
| On-chip variation derate applied in the flow's timing | at least 5 |  | % |  |  |  | not measured |
| Peak lv drain-source voltage through carrier and enable events | at most 1.32 | 1.3044 | V | ss_1p08V_m40C vdd=1.32 | 1.2701 | 1.3044 | met |
| Peak hv drain-source voltage through carrier and enable events | at most 3.6 | 3.7157 | V | ss_1p08V_m40C vdd=1.32 | 3.5449 | 3.7157 | missed |
| Peak hv drain-gate voltage through carrier and enable events | at most 3.6 | 3.0004 | V | tt vdd=1.32 | 2.9539 | 3.0004 | met |
| Supply current, enabled with no carrier | at most 2 | 1.2703 | mA | ff_1p32V_85C vdd=1.32 | 0.705 | 1.2703 | met |
| Settled cascode gate mean above VDD after enable | at least 100 | 123.76 | mV | ff_1p32V_85C | 123.76 | 502.79 | met |

The drawn blocks alone, from the same run of signoff/pa_core.toml, each loaded by its next stage:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Switch on-resistance, both segments on at 20 mA, cascode gates at 1.45 V | at most 4 | 3.651 | ohm | ff_1p32V_85C | 3.4873 | 3.651 | met |
| Switch on-resistance as above, fast devices at 85 C and 1.08 V | at most 4 | 4.0032 | ohm | ff_1p32V_85C vdd=1.08 | 4.0032 | 4.0032 | missed |
| Slower 20 to 80 percent edge at the high segment's gate, driving the switch | at most 120 | 64.5 | ps | ss_1p08V_m40C | 36.8 | 64.5 | met |
| Cascode gate lift above VDD with the pump running | at least 100 | 196.22 | mV | ff_1p32V_85C | 196.22 | 526.68 | met |

## Running

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), Magic, Netgen, KLayout with its Python module in `$PYTHON_EXE`, tclsh, and `signoff`, the sign-off command installed on the machine, which runs every bench at every corner and judges the figures against the specification's rows. Only a run whose last line is SIGNOFF PASS is signed off.

```
make sim          # both ranges of the whole amplifier at tt, 1.2 V and 1.32 V
make layout       # GDS of the drawn core in build/layout
make extract      # LVS match and extracted netlists in build/extracted
make test         # signoff run on signoff/pa_core.toml, then on signoff/abitx.toml
make crossings    # the crossings of doc/crossings.md, outside CI
make images       # the layout pictures in doc/images
make stress-list  # benches/stress_devices.sp from the circuits
```

`.ci/run` checks the tools and the stress lists, runs `make test`, prints signoff/pending and the run time, and fails unless both configurations end in SIGNOFF PASS or SIGNOFF OPEN (every failure listed as pending).

CI takes about 40 minutes on 8 cores, over the 30 minutes it aims at. In the clean-clone CI run of commit 06754d6 the layout, the extraction and both sign-off runs took 39 min 50 s: the layout, the extraction and pa_core about 4 minutes, the spec of abitx 27 minutes and its two faults 8.5 minutes. With the core extracted, one tb_pa run took 7.5 to 8.7 minutes in that run, one tb_carrier run 10 to 11.4 minutes and one tb_cbias_start run 6 to 7 minutes (from the times of each run's folder), against about 3, 4 and 2 minutes on the schematic. signoff started the fourteen tb_pa runs (three corners, each again at 1.32 V, and eight mismatch samples) first and the three tb_carrier runs last, 15 minutes into the spec, whatever the order of the benches in signoff/abitx.toml; for the last 11 minutes of the spec only the three tb_carrier runs were left. The runs add up to about 165 core-minutes, so with the tb_carrier runs started first the spec would take nearer 21 minutes, but that order is signoff's and no setting of it is documented. The faults run after the spec on two cores. A 10 ps time step in tb_pa was tried at ss and saved a third of its time, with the figures within 0.01 dB and the stress peaks up to 7 mV lower. It is not used, because the stress rows would read low.

## Benches

| Bench | Figures |
|---|---|
| tb_pa | both ranges in one deck: output power, efficiency, PAE, supply power, step, second harmonics, frequency (printed only above a floor of delivered power), device stress including every lv device's terminals to its bulk, drain voltage and slope at turn-on, cascode gate minimum in the on phase and its share of the drain swing |
| tb_inbuf_loop | phase margin of the buffer's self-bias loop (Tian's double injection at the in-cell probe) |
| tb_inbuf_start | buffer bias settling after a 1 ns supply ramp |
| tb_cbias_start | cascode gate settling after en and the settled lift, from the gate's mean over each period |
| tb_carrier | device stress through four carrier stops, four restores and an en toggle, and the no-carrier supply current |
| tb_switch | the switch alone: on-resistance in both ranges and off-state drain capacitance |
| tb_driver | the driver into the switch: edges and duty at g_hi |
| tb_cbias | the cascode bias with the switch's gates as load: lift above VDD |

benches/harness.sp holds the supplies, control, macro and board lines that the whole-amplifier benches share. benches/stress_devices.sp lists the terminals of every lv and hv device of the macro and is written by benches/stress_list.tcl from the circuits. The planted faults in tests/faults/ tie the precharge gate to vdd (caught by cbias_startup), put the tank capacitor's plate on vss (caught by function_tt) and leave out the vias of the low segment's lv drains (caught by LVS of the switch).

## Open items

signoff/pending lists every row that is not met yet, with its figure and reason, and every part not built yet. On the extracted core one project row of the whole amplifier is missed: carrier_vds_hv, at 3.72 V at ss when the carrier returns after a 144 ns gap (doc/failures/carrier_stop_ring.md). The switch's own on-resistance budget is missed by 3 mohm at the crossing of fast devices, 85 C and 1.08 V (doc/crossings.md). The Verilog-A model, pa_ctrl and the datasheet come next. Design failures met on the way are in doc/failures/, the review of the plan and of the first circuit is in doc/design_review.rst, and the crossings of supply, temperature and passive corners are in doc/crossings.md.
