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
