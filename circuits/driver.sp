.subckt driver in en range_hi g_hi g_lo pump pumpb vq vdd vss

* QUIET RAIL
* Enabled, the buffer and pump currents keep a standing drop across the rppd that is larger
* than the worst Miller overshoot. Disabled, nothing flows, so the rail is cut off and a
* divider holds it near 0.8 VDD, to keep every lv device on it under 1.32 V at the top supply.
xenrailp en_rail en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1    ; hv, it sits on the bare supply
xenrailn en_rail en vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xrailsw rail_in en_rail vdd vdd sg13_lv_pmos w=160u l=0.13u ng=32 ; about 20 ohm at ss, sees only the divider's drop when off
xrrail rail_in vq vss rppd w=10u l=3.6u       ; about 100 ohm
xrstandby vdd vq vss rhigh w=0.5u l=60u      ; about 160 kohm
xrbleed vq vss vss rhigh w=0.5u l=240u       ; about 620 kohm, 2 uA from the supply when disabled
xcrail1 vq vss cap_cmim w=30u l=30u         ; 25 x 1.37 pF, rail time constant about 3.5 ns
xcrail2 vq vss cap_cmim w=30u l=30u
xcrail3 vq vss cap_cmim w=30u l=30u
xcrail4 vq vss cap_cmim w=30u l=30u
xcrail5 vq vss cap_cmim w=30u l=30u
xcrail6 vq vss cap_cmim w=30u l=30u
xcrail7 vq vss cap_cmim w=30u l=30u
xcrail8 vq vss cap_cmim w=30u l=30u
xcrail9 vq vss cap_cmim w=30u l=30u
xcrail10 vq vss cap_cmim w=30u l=30u
xcrail11 vq vss cap_cmim w=30u l=30u
xcrail12 vq vss cap_cmim w=30u l=30u
xcrail13 vq vss cap_cmim w=30u l=30u
xcrail14 vq vss cap_cmim w=30u l=30u
xcrail15 vq vss cap_cmim w=30u l=30u
xcrail16 vq vss cap_cmim w=30u l=30u
xcrail17 vq vss cap_cmim w=30u l=30u
xcrail18 vq vss cap_cmim w=30u l=30u
xcrail19 vq vss cap_cmim w=30u l=30u
xcrail20 vq vss cap_cmim w=30u l=30u
xcrail21 vq vss cap_cmim w=30u l=30u
xcrail22 vq vss cap_cmim w=30u l=30u
xcrail23 vq vss cap_cmim w=30u l=30u
xcrail24 vq vss cap_cmim w=30u l=30u
xcrail25 vq vss cap_cmim w=30u l=30u

* INPUT
xrin in in_filtered vss rppd w=1u l=8u      ; 2 kohm into both NAND inputs softens the buffer's edge and the kick on the NAND outputs

* SEGMENT SELECT
* Fast standard-cell edges at VDD kicked the select nodes past vq, so en and
* range_hi pass through an RC of about 2 ns before any gate sees them.
xren en en_filtered vss rhigh w=0.5u l=30u            ; about 80 kohm
xrrange range_hi range_filtered vss rhigh w=0.5u l=30u
xcen vss en_filtered vss vss sg13_lv_nmos w=2u l=1u ng=1       ; gate capacitor
xcrange vss range_filtered vss vss sg13_lv_nmos w=2u l=1u ng=1


xselhip1 sel_hi_n en_filtered vq vq sg13_lv_pmos w=1u l=0.13u ng=1
xselhip2 sel_hi_n range_filtered vq vq sg13_lv_pmos w=1u l=0.13u ng=1
xselhip3 sel_hi_n ready vq vq sg13_lv_pmos w=1u l=0.13u ng=1
xselhin1 sel_hi_n en_filtered sel_hi_stack vss sg13_lv_nmos w=1u l=0.13u ng=1
xselhin2 sel_hi_stack range_filtered sel_hi_stack2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xselhin3 sel_hi_stack2 ready vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xselhip sel_hi sel_hi_n vq vq sg13_lv_pmos w=1u l=0.13u ng=1
xselhin sel_hi sel_hi_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1


xcselhi vss sel_hi vss vss sg13_lv_nmos w=1u l=1u ng=1        ; holds sel against kickback from the NANDs

xenp en_n en_filtered vq vq sg13_lv_pmos w=1u l=0.13u ng=1
xenn en_n en_filtered vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* RESTART HOLD-OFF
* A carrier that returns after a gap, or first arrives after en, meets a tank that has rung
* down, and after a long gap a decayed lift, with the rail and buffer at full strength. The
* first high-segment pulses then ring the hv cascode past 3.6 V, even after one missed pulse,
* and at ff after one shortened pulse. The high segment is therefore held off until the
* carrier has run on the low segment and the pump alone for tens of ns, which rings the tank
* up through the low segment's rppd and pumps the lift back.
* gone trips once in has been low for about 1.45 ns at ff, 1.65 ns at tt and 1.95 ns at ss,
* against 1.26 to 1.32 ns in steady operation. The switch sits on the vq side of xridle,
* because on the idle side it lost its gate drive as idle rose and the release stretched to
* 2.8 ns at ss. ready falls at once and charges again through xrready, which sets the
* hold-off. While en is low, idle is held at vss and ready at vq.
xidlesw idle_m en_n vq vq sg13_lv_pmos w=2u l=0.13u ng=1      ; no current from vq while disabled
xridle idle_m idle vss rppd w=0.5u l=50u                      ; about 26 kohm
xidlepre idle en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xidlereset idle in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xcidle vq idle vq vq sg13_lv_pmos w=1.9u l=2.4u ng=1          ; gate capacitor, sets the release with xridle
xsensep gone_n idle vq vq sg13_lv_pmos w=1u l=0.13u ng=1
xsensen gone_n idle vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xgonep gone gone_n vq vq sg13_lv_pmos w=1u l=0.13u ng=1
xgonen gone gone_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xrready vq ready_r vss rhigh w=0.5u l=75u                     ; about 200 kohm
xreadyp ready gone ready_r vq sg13_lv_pmos w=1u l=0.13u ng=1
xreadyn ready gone vss vss sg13_lv_nmos w=6u l=0.13u ng=2     ; empties xcready while gone is still high
xreadypre ready en vq vq sg13_lv_pmos w=1u l=0.13u ng=1
xcready vq ready vq vq sg13_lv_pmos w=5u l=3u ng=1            ; gate capacitor, sets the hold-off with xrready

* STACK KEEPERS
* A NAND whose bottom device is off leaves its stack node floating, and the buffer's last
* edges after en falls kicked it 0.15 V below vss. These hold it at vss while en is low.
* Switched by sel_hi_n, the high NAND's keepers gave in a path to vss past the select device,
* and the high segment kept switching in the low range and in the hold-off.
xkeephi nand_hi_stack en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xkeeplo nand_lo_stack en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xkeeppump nand_pump_stack en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* ON-TIME LIMIT
* When the carrier stops, the buffer can leave in high for up to half a period longer than
* usual, and the high segment then winds L_feed up to 45 mA before it opens. fresh falls
* about 1.2 ns after in rises and ends the high segment's pulse. The low segment still
* follows in, and its rppd bounds the current.
xinp in_n in_filtered vq vq sg13_lv_pmos w=2u l=0.13u ng=1
xinn in_n in_filtered vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xlatep late_r in_n vq vq sg13_lv_pmos w=1u l=0.13u ng=1
xrlate late_r late vss rppd w=0.5u l=40u       ; about 21 kohm, sets the limit with the gate below
xlaten late in_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; fast reset while in is low
xclate vss late vss vss sg13_lv_nmos w=4u l=1u ng=1     ; gate capacitor
xfreshp fresh late vq vq sg13_lv_pmos w=2u l=0.13u ng=1
xfreshn fresh late vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* HIGH CHAIN
* in sits on the top NMOS of each NAND. On the bottom one, the stack node floated
* below vss with the segment off and the top device saw 1.36 V.
xnhip1 nand_hi in_filtered vq vq sg13_lv_pmos w=2.2u l=0.13u ng=1     ; matches the NMOS stack, duty
xnhip2 nand_hi sel_hi vq vq sg13_lv_pmos w=2u l=0.13u ng=1             ; holds nand_hi high when off
xnhip3 nand_hi fresh vq vq sg13_lv_pmos w=2u l=0.13u ng=1
xnhin1 nand_hi in_filtered nand_hi_stack vss sg13_lv_nmos w=3u l=0.13u ng=1 ; three in series, widened to keep the duty
xnhin3 nand_hi_stack fresh nand_hi_stack2 vss sg13_lv_nmos w=3u l=0.13u ng=1
xnhin2 nand_hi_stack2 sel_hi vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xkeephi2 nand_hi_stack2 en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xcnandhi vss nand_hi vss vss sg13_lv_nmos w=2u l=1u ng=1       ; gate capacitor, loads the node against the kick from in

xhi1p hi_1 nand_hi vq vq sg13_lv_pmos w=9.2u l=0.13u ng=2      ; P/N 2.3 for equal edges
xhi1n hi_1 nand_hi vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xhi2p hi_2 hi_1 vq vq sg13_lv_pmos w=27.6u l=0.13u ng=6        ; fan-out 3
xhi2n hi_2 hi_1 vss vss sg13_lv_nmos w=12u l=0.13u ng=2
xhi3p g_hi hi_2 vq vq sg13_lv_pmos w=82.8u l=0.13u ng=17       ; 1.05 pF in 85 ps at tt
xhi3n g_hi hi_2 vss vss sg13_lv_nmos w=36u l=0.13u ng=7

* LOW CHAIN
* The low segment switches in both ranges. Left off in the high range, its mid node crept up
* to the cascode gate and put 1.7 V across its lv switch.
xnlop1 nand_lo in_filtered vq vq sg13_lv_pmos w=4.4u l=0.13u ng=1      ; twice the high NAND, fast nand_lo for g_lo edges
xnlop2 nand_lo en_filtered vq vq sg13_lv_pmos w=2u l=0.13u ng=1
xnlon1 nand_lo in_filtered nand_lo_stack vss sg13_lv_nmos w=4u l=0.13u ng=1
xnlon2 nand_lo_stack en_filtered vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xcnandlo vss nand_lo vss vss sg13_lv_nmos w=3u l=1u ng=1       ; gate capacitor

xlop g_lo nand_lo vq vq sg13_lv_pmos w=13.8u l=0.13u ng=3      ; 100 fF in 75 ps at tt
xlon g_lo nand_lo vss vss sg13_lv_nmos w=6u l=0.13u ng=1

* PUMP CLOCKS
* The cascode lift runs in both ranges, so only en gates these.
xnpp1 nand_pump in_filtered vq vq sg13_lv_pmos w=2.2u l=0.13u ng=1      ; same as the high NAND
xnpp2 nand_pump en_filtered vq vq sg13_lv_pmos w=2u l=0.13u ng=1
xnpn1 nand_pump in_filtered nand_pump_stack vss sg13_lv_nmos w=2u l=0.13u ng=1
xnpn2 nand_pump_stack en_filtered vss vss sg13_lv_nmos w=2u l=0.13u ng=1

xpump1p pump_n nand_pump vq vq sg13_lv_pmos w=13.8u l=0.13u ng=3
xpump1n pump_n nand_pump vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xpump2p pump pump_n vq vq sg13_lv_pmos w=36.8u l=0.13u ng=8     ; drives 1 pF of flying cap through 200 ohm
xpump2n pump pump_n vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xpump3p pumpb pump vq vq sg13_lv_pmos w=36.8u l=0.13u ng=8
xpump3n pumpb pump vss vss sg13_lv_nmos w=16u l=0.13u ng=4

.ends
