.subckt inbuf in out en vdd vss

* INPUT COUPLING
xcin in gate cap_cmim w=26u l=26u ; 1 pF, well above the gate and Miller load

* SELF-BIAS
* The divider holds the gate about a sixth below stage1. The rest level of stage1 then
* sits clear above the second trip point, which a width ratio alone cannot do in weak inversion.
* rhigh against rppd raises the ratio when cold, where the margin is smallest.
xtgn stage1 en tap vss sg13_lv_nmos w=2u l=0.13u ; pass gate, small beside the bias resistor
xtgp stage1 en_b tap vdd sg13_lv_pmos w=2u l=0.13u ; pass gate, small beside the bias resistor
xrbias tap probe vss rhigh w=0.5u l=8u ; about 26 kohm, loop crossing 60 to 100 MHz
vprobe probe gate 0 ; zero-volt stability probe in the bias loop (as Spectre's iprobe), nothing else
xrdown gate vss vss rppd w=0.5u l=300u ; about 150 kohm, sets the rest offset

* Disabled, the gate is parked at vss rather than at the rail. Parked at the rail, a carrier
* lifts it 0.6 V above the rail and pumps the foot node past 1.32 V.
xparkgate tap en_b vss vss sg13_lv_nmos w=2u l=0.13u ; pulls the open loop to vss
xpen en_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; enable inverter, gates only
xnen en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ; enable inverter, gates only

* FIRST INVERTER
xp1 stage1 gate vdd vdd sg13_lv_pmos w=14u l=0.2u ; l above minimum for gain
xn1 stage1 gate foot vss sg13_lv_nmos w=14u l=0.2u ; matches p1 for a fast falling edge
xfoot foot en vss vss sg13_lv_nmos w=16u l=0.13u ; enable, drops little of the headroom
xkeepfoot foot en_b vss vss sg13_lv_nmos w=1u l=0.13u ; disabled, the carrier kicked the floating foot below vss
xpark stage1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; holds stage1 high when disabled

* SECOND INVERTER, TRIP POINT LOW
xp2 out stage1 vdd vdd sg13_lv_pmos w=4u l=0.13u ; weak side, still drives 2 kohm and 30 fF
xn2 out stage1 vss vss sg13_lv_nmos w=48u l=0.13u ; 12 times p2 pulls the trip point down

* RAIL LOAD
* The hv diode conducts only near the top of the supply, so the quiet rail's drop grows
* with VDD. At ss and 1.32 V it adds about 20 mV of drop, enough to keep the buffer's
* undershoot when the carrier returns inside 1.32 V, and at 1.08 V it adds almost nothing.
xrbleed vdd bleed vss rppd w=1u l=14u ; about 0.3 mA, keeps the quiet rail drop above the Miller overshoot
xshunt vdd vdd shunt vss sg13_hv_nmos w=40u l=0.45u ng=4 ; hv, its threshold sets where the shunt starts
xrshunt shunt bleed vss rppd w=2u l=7.7u ; about 1 kohm
xnbleed bleed en vss vss sg13_lv_nmos w=16u l=0.13u ; switch drop under 0.1 V with both loads

.ends inbuf
