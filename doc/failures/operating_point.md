# Operating point of the whole amplifier

## What failed

In the first circuit tb_pa and tb_cbias_start reached their operating point at ss only through ngspice's transient fallback, which signoff notes. At that corner dynamic gmin stepping, true gmin stepping and source stepping all failed, the last with a singular matrix at the inner node of the pump's series rppd (xrp2). Plain Newton from a zero start fails at every corner, with or without 1 Mohm on each node that only leakage defines (the idle mid nodes, the clamp's middle node, the doubler's flying nodes and the select stack).

## Cause

At t = 0 en is low. The quiet rail is cut off and held by its standby divider (160 kohm and 620 kohm, with 34 pF, a time constant of about 5 us). The clamp's middle node, the idle low mid node and the doubler's flying nodes are set by off-state leakage only. The circuit is right for a disabled macro, but these nodes leave Newton with little to hold on to.

## Fix and check

No keeper was added, because each extra path would draw standby current or load the doubler. Instead we checked that the fallback does not change the result.

- The fallback depends on small changes. It was seen again in a run with the switch extracted finger by finger, and in the first sign-off run on the extracted core at ss (tb_pa and tb_cbias_start). The sign-off run of the final core needed no fallback at any corner.
- The operating point by gmin stepping and the one by the transient fallback (forced with gminsteps=0, where source stepping also fails) differ only in the disabled rail (0.86 V from the divider against 0.60 V, because the fallback's ramp is far shorter than the divider's time constant) and in the clamp's middle node (0.76 V against 0.32 V). Both are redriven within tens of ns of en.
- tb_pa at ss, run whole from the forced fallback, gave 7.7586 dBm, -1.4514 dBm, a step of 9.2099 dB and 433.824 MHz, against 7.7594 dBm, -1.4514 dBm, 9.2108 dB and 433.83 MHz from gmin stepping. The stress figures differed by at most 19 mV (bulk_lv_max_v), and every row gave the same verdict.
