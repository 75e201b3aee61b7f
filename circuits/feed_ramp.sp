.subckt feed_ramp ramp feed_in feed vdd vss

* HEADER
* Two lv devices in series, so that with the header off each holds about half the supply.
* The lower one has its own well on mid, so no junction of it sees more than its own share.
xtop mid gate_top feed_in feed_in sg13_lv_pmos w=6800u l=0.13u ng=680       ; with xbottom 0.75 ohm at ss, -40 C, 1.08 V, 1.2 percent of the feed at 17 mA
xbottom feed gate_bottom mid mid sg13_lv_pmos w=6800u l=0.13u ng=680        ; 10 um fingers, wider ones raise the model's threshold

* MILLER CAPACITOR
* While the header is in saturation nearly all the gate current flows into this capacitor and
* the header's own gate-drain capacitance, so the feed slews at a rate that the current sets.
xcm1 gate_top feed cap_cmim w=29u l=29u       ; 12 x 1.28 pF, 2.7 us for 10 to 90 percent of the carrier at tt
xcm2 gate_top feed cap_cmim w=29u l=29u
xcm3 gate_top feed cap_cmim w=29u l=29u
xcm4 gate_top feed cap_cmim w=29u l=29u
xcm5 gate_top feed cap_cmim w=29u l=29u
xcm6 gate_top feed cap_cmim w=29u l=29u
xcm7 gate_top feed cap_cmim w=29u l=29u
xcm8 gate_top feed cap_cmim w=29u l=29u
xcm9 gate_top feed cap_cmim w=29u l=29u
xcm10 gate_top feed cap_cmim w=29u l=29u
xcm11 gate_top feed cap_cmim w=29u l=29u
xcm12 gate_top feed cap_cmim w=29u l=29u

* REFERENCE
xrref vdd nbias vss rppd w=0.5u l=1000u                ; about 510 kohm, 1.7 uA at tt; rppd spreads less than rhigh over corners and temperature
xnref nbias nbias vss vss sg13_lv_nmos w=4u l=6u ng=2   ; long, so that the mirrors hold their ratios in weak inversion
xnpb pbias nbias vss vss sg13_lv_nmos w=2u l=6u ng=1    ; half the reference, to save idle current
xpref pbias pbias vdd vdd sg13_lv_pmos w=4u l=6u ng=2

* TOP GATE CURRENTS
* The switches are hv because each sees the full supply while it is off, and with their
* gates on the rails they hold the lv mirrors' drains below 0.7 V.
xpup up pbias vdd vdd sg13_lv_pmos w=28u l=6u ng=14      ; about 6.6 uA at tt, 7 times the half reference
xpsw gate_top ramp up vdd sg13_hv_pmos w=10u l=0.45u ng=2 ; wide, to leave the mirror headroom at ss and 1.08 V
xndn down nbias vss vss sg13_lv_nmos w=14u l=6u ng=7     ; about 6.3 uA at tt, 3.5 times the reference
xnsw gate_top ramp down vss sg13_hv_nmos w=10u l=0.45u ng=2

* BOTTOM GATE
* gate_bottom follows gate_top one hv threshold below and stops at vss. Off, it sits at a third
* to a half of the supply, and mid settles a little above it.
xfollow vdd gate_top gate_bottom vss sg13_hv_nmos w=4u l=0.45u            ; hv for its threshold, 0.6 to 0.8 V at the keeper's current
xnbsink sink nbias vss vss sg13_lv_nmos w=14u l=6u ng=7                   ; as xndn, so gate_bottom keeps up with gate_top
xnbsw gate_bottom ramp sink vss sg13_hv_nmos w=10u l=0.45u ng=2          ; hv, no lv gate on the ramp input
xnkeep gate_bottom nbias vss vss sg13_lv_nmos w=0.5u l=6u                 ; about 0.2 uA, holds the follower on while ramp is low

* BLEED
* It is on while gate_top is high, so it holds feed near zero against the header's leakage
* between bursts and draws nothing at full power.
xbleed feed gate_top vss vss sg13_hv_nmos w=10u l=0.45u ng=2   ; 5 mV on feed with the 12 uA of leakage at ff, 85 C

.ends feed_ramp
