# Input buffer: Miller overshoot on out at 1.32 V

At ss with the supply at 1.32 V, out rose 76 mV above the quiet rail on each falling edge and reached 1.326 V against vss, over the 1.32 V limit on the lv devices. The standing drop on the quiet rail was about 65 mV with the carrier.

The rising edge of stage1 couples into out through the gate-drain overlap of the 48 um n2 before n2 turns on. The kick is largest at ss and cold, where n2's threshold is highest.

We raised the rail load from about 0.2 mA to about 0.3 mA (rppd 1 um by 14 um, switch widened to 8 um). The worst lv drain-source voltage with the carrier at 1.32 V is now 1.311 V at ss, 1.284 V at tt and 1.271 V at ff. The rest current at tt is 0.52 mA.
