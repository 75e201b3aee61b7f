* SUPPLIES
vsupply supply 0 {vdd}
vfeed supply feed_board 0
vchip supply vdd_board 0

* CARRIER FROM 50 OHM
rsource carrier rf_board 50

* CONTROL
* en, range_hi and ramp come from standard cells on their own supply, as from the control
* logic. ramp is high from the start, so the header is fully on and every event runs at full
* power, the state that the ramp reaches a few us after en. tb_ramp runs the ramp itself.
* ramp_on=0 (set by alterparam) turns the header off, for a bench that holds the feed itself.
.param ramp_on=1
vlogic logic vss {vdd}
vramp ramp_step vss {vdd*ramp_on}
xenable en enable_step logic vss sg13g2_buf_1
xrange range_hi range_step logic vss sg13g2_buf_1
xramp ramp ramp_step logic vss sg13g2_buf_1

* MACRO, BOARD AND LOAD
xdut rf_in en range_hi ramp drain tank trap feed_in feed vdd vss abitx
xnetwork drain tank trap feed_in feed vdd vss rf_in out feed_board vdd_board rf_board 0 network
xwires drain xdut.g_hi xdut.g_lo xdut.cg_hi xdut.cg_lo xdut.buffered xdut.pump xdut.pumpb vss abitx_wires
rload out 0 50

* SOLVER
* KLU solves the whole amplifier's matrix about a third faster than the default solver, with
* the same figures to the last printed digit in tb_pa at tt.
.options klu
