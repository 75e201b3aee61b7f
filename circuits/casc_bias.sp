.subckt casc_bias cg_hi cg_lo drain pump pumpb en range_hi vdd vss

* LIFTED NODE
* The doubler runs from the driver's pump clocks in both ranges, and the clamp below sets
* where it stops. rhigh from VDD is the floor and the path with no carrier.
xr_floor vdd lift vss rhigh w=1u l=12u                   ; about 17 kohm, floor and start-up path
xcf1 p1 pump_r cap_cmim w=26u l=26u                        ; 1 pF, lift settled within 200 ns of en at ss
xcf2 p2 pumpb_r cap_cmim w=26u l=26u
xrp1 pump pump_r vss rppd w=10u l=7.4u                   ; about 200 ohm, keeps the doubler's kick off the pump inverters
xrp2 pumpb pumpb_r vss rppd w=10u l=7.4u
xn1 vdd p2 p1 vss sg13_lv_nmos w=16u l=0.13u ng=4        ; lv so the doubler starts at ss and 1.08 V
xn2 vdd p1 p2 vss sg13_lv_nmos w=16u l=0.13u ng=4
xp1 lift p2 p1 lift sg13_lv_pmos w=32u l=0.13u ng=8
xp2 lift p1 p2 lift sg13_lv_pmos w=32u l=0.13u ng=8

* PRECHARGE
* While en is low the lift and both gate banks are held at VDD, so after en only the
* last few hundred mV come from the doubler. With en high its source is the lift,
* 0.2 to 0.5 V above the gate, and it is off.
xpre lift en vdd lift sg13_hv_pmos w=160u l=0.45u ng=16

* CLAMP
* One hv and one lv diode hold the lift near 1.55 V at tt, 1.37 V at ff and 1.73 V at ss,
* so an idle mid node (the gate less one hv threshold) stays near 1.1 V at the fast corner.
xcl1 lift lift clamp1 vss sg13_hv_nmos w=40u l=0.45u ng=4   ; hv, its gate sits on the lift
xcl2 clamp1 clamp1 clamp2 vss sg13_lv_nmos w=20u l=0.13u ng=4 ; lv, its lower threshold pulls the clamp down at ff
xcl_en clamp2 active vss vss sg13_hv_nmos w=40u l=0.45u ng=4 ; no standby current through the clamp

* PUMP ACTIVITY
* The clamp conducts only while the pump runs. After a carrier stop the lift then decays
* through the floor alone, and a carrier that returns within a few hundred ns finds the
* cascode gates still lifted, which lowers the hv devices' peaks as it restarts.
xactive active pump vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ; charges while pump is low
xr_active active vss vss rhigh w=0.5u l=80u               ; about 220 kohm, 20 ns with the clamp gate

* LOW CASCODE GATE
xcb_lo1 cg_lo vss cap_cmim w=29u l=29u                   ; 4 x 1.28 pF right at the gate, against the low segment's Cgd
xcb_lo2 cg_lo vss cap_cmim w=29u l=29u
xcb_lo3 cg_lo vss cap_cmim w=29u l=29u
xcb_lo4 cg_lo vss cap_cmim w=29u l=29u
xcc_lo drain cg_lo cap_cmim w=6u l=6u                     ; drain coupling
xr_lo lift cg_lo vss rppd w=2u l=1u                      ; keeps the two bypass banks apart at RF

* HIGH CASCODE GATE
xcb_hi1 cg_hi vss cap_cmim w=29u l=29u                   ; 12 x 1.28 pF, about 20 times the hv Cgd and the coupling
xcb_hi2 cg_hi vss cap_cmim w=29u l=29u
xcb_hi3 cg_hi vss cap_cmim w=29u l=29u
xcb_hi4 cg_hi vss cap_cmim w=29u l=29u
xcb_hi5 cg_hi vss cap_cmim w=29u l=29u
xcb_hi6 cg_hi vss cap_cmim w=29u l=29u
xcb_hi7 cg_hi vss cap_cmim w=29u l=29u
xcb_hi8 cg_hi vss cap_cmim w=29u l=29u
xcb_hi9 cg_hi vss cap_cmim w=29u l=29u
xcb_hi10 cg_hi vss cap_cmim w=29u l=29u
xcb_hi11 cg_hi vss cap_cmim w=29u l=29u
xcb_hi12 cg_hi vss cap_cmim w=29u l=29u
xcc_hi drain cg_hi cap_cmim w=6u l=6u                    ; drain coupling

* RANGE GATING
* cg_hi is pulled to vss only while en is high in the low range. Disabled, in either range,
* it stays on the lift, so that the precharge holds both gate banks at VDD between bursts
* and the high range starts from VDD after a low-range burst.
xinv_p disabled en vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1
xinv_n disabled en vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xnor_p1 nor_mid range_hi vdd vdd sg13_hv_pmos w=8u l=0.45u ng=1   ; twice the inverter's pmos, two in series
xnor_p2 hi_off disabled nor_mid vdd sg13_hv_pmos w=8u l=0.45u ng=1
xnor_n1 hi_off range_hi vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xnor_n2 hi_off disabled vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xpass cg_hi hi_off lift lift sg13_hv_pmos w=160u l=0.45u ng=16  ; hv pmos is weak at 1.2 V of gate, and 15 pF must charge in tens of ns
xpd cg_hi hi_off vss vss sg13_hv_nmos w=10u l=0.45u ng=1

.ends casc_bias
