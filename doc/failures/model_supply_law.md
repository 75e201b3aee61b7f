# Model: low range at the slow corner between 1.08 and 1.32 V

## What failed
tb_model fits the model at 1.08 and 1.32 V and compares it with the transistors at 1.2 V. At ss and -40 C the low range of the extracted core gives 0.06, 1.99 and 2.84 dBm at 1.08, 1.2 and 1.32 V, so it rises 1.9 dB in the first step and 0.9 dB in the second. The fitted model was 0.44 dB under the transistors at 1.2 V there, against 0.06 dB at tt and ff and 0.11 dB in the high range at ss (tb_model by `signoff sim` at each corner, with the switch's hv at 150 fingers). With the hv at 160 fingers the clean-clone sign-off run of 10d3737 gave 0.41 dB.

## Cause
The drain efficiency of the low range stays between 26 and 28 % over the three supplies, so the power lost at 1.08 V is not lost in a larger on-resistance alone. The switch's own bench, run with its gates at the levels that the circuit gives (the quiet rail at 0.96 V and the low cascode gate at 1.61 V at 1.08 V), moves the low segment's resistance from 39.7 to 41.2 ohm, which takes the error only from 0.44 to 0.41 dB. The rest comes from the low chain's drive at the lowest supply and coldest corner, which a DC resistance cannot show.

## Tried
1. Block runs with the switch's gates at the measured quiet rail and cascode levels: 0.41 dB. Not kept, because the gate levels would have to come from the transistor run that the comparison uses.
2. A power exponent for each range, fitted with the knees at three supplies: the fit settles at a knee of 0.65 V and an exponent of 1.46 in the low range, and leaves 0.25 dB at a fitted point, because the knee also sets the drain efficiency. Not kept.

## Fix
None yet. The model keeps one knee for each range, and the worst error stays at about 0.44 dB at ss, under the specification's 0.5 dB. The datasheet gives the low range's power at the slow corner from the transistors where it matters.
