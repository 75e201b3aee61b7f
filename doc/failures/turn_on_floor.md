# High range turns on above zero drain voltage

## What failed

Taken where the high segment's gate rises through the lv threshold (0.31 V at ff, 0.41 V at tt, 0.51 V at ss), the drain of the first drawn core was at 1.01 V and falling at 14.6 V/ns at tt, 0.40 V at ss and 2.22 V falling at 15.6 V/ns at ff. These are high range runs of a screening copy of tb_pa on the extracted core (10 ps steps, 260 ns), which gave the same output power as tb_pa to 0.01 dB. The aim was a drain within 0.15 V of zero at every corner and at 1.32 V.

## Cause

The drain is not brought down by the network. It peaks only 100 to 200 ps before the high segment turns on, because the stack's own drain capacitance and the trap, which acts as about 1.9 pF at 433.92 MHz, are several times the class E shunt capacitance for the load. The low segment turns on 110 to 300 ps ahead of the high one (its chain is shorter) and pulls the drain down through its rppd. With the low segment on, the drain settles at the network's current times about 35 ohm, so it cannot fall much below 0.12 V at ss, 0.15 to 0.2 V at tt and 0.35 to 0.45 V at ff, however late the high segment turns on.

With the low chain delayed so that both segments turn on together (screening only, ff, L_feed 22 nH), the drain was at 1.37 V at turn-on and close to its peak 200 ps earlier. The low segment's lead does most of the discharge.

## Attempts

Each attempt has its own record in doc/failures/turn_on/:
- load_network_screening.md: L_feed, L0, the trap, the match, the high NAND and the on-time limit, screened on the extracted core.
- feed_21nH_candidate.md: L_feed 21 nH with the high NAND's NMOS at 2.2u through tb_pa and tb_carrier, reverted, and a shorter on-time limit on top of it.
- smaller_trap.md: a smaller trap capacitor with a larger L2, with L_feed, L0 and the match retuned around it.

- Lowering L_feed is the strongest lever, but below about 21 nH the low range loses power faster than the high range and the range step heads for 9.5 dB. The drain peak and the second harmonic at the cap corners rise with it.
- A larger trap capacitor lets L_feed go lower still, but the drain peak then passes what the hv device can take at 1.32 V.
- Weakening the high NAND's NMOS delays only the rising edge of g_hi. The delay grows steeply at ss, where it costs output power, and helps little there because ss already sits on its floor.
- A smaller trap capacitor barely moves the turn-on and takes h2 at ss past -30 dBc.

## What is left

A turn-on within 0.15 V at every corner needs the drain to be down before the low segment turns on, at ff above all, where the low segment is off for 1.21 ns of each period against 1.47 ns at ss. In the third attempt neither the trap, L_feed, L0 nor the match brought ff below 0.58 V while keeping the output power and the second harmonic at ss. The first attempt reached 0.35 to 0.45 V at ff only with L_feed at 18 to 21 nH, which rings harder at carrier stops. What is left lies outside the load network, in the stack's own drain capacitance and in the low segment's lead and floor. Any lower L_feed must be run through tb_carrier as well as tb_pa. The stack cannot simply be made smaller to take capacitance off the drain. In a sign-off run of 459a45b on the extracted core, tb_switch gave 3.37 to 3.88 ohm with both segments on, against the 4 ohm of switch_ron, and the hv width is set by the cascode's current at ss and -40 C (abitx architecture, section "Switch stack and cascode bias").

After these attempts the rows drain_on_hi and drain_on_hi_top stay open in signoff/pending, and signoff/abitx.toml lists the attempts under out_of_reach, so the rows are still run and printed and may stand at a release.
