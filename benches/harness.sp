* SUPPLIES
vsupply supply 0 {vdd}
vfeed supply feed_board 0
vchip supply vdd_board 0

* CARRIER FROM 50 OHM
rsource carrier rf_board 50

* CONTROL
* en and range_hi come from standard cells on their own supply, as from the control logic.
vlogic logic vss {vdd}
xenable en enable_step logic vss sg13g2_buf_1
xrange range_hi range_step logic vss sg13g2_buf_1

* MACRO, BOARD AND LOAD
xdut rf_in en range_hi drain tank trap vdd vss abitx
xnetwork drain tank trap vdd vss rf_in out feed_board vdd_board rf_board 0 network
xwires drain xdut.g_hi xdut.g_lo xdut.cg_hi xdut.cg_lo xdut.buffered xdut.pump xdut.pumpb vss abitx_wires
rload out 0 50

* SOLVER
* KLU solves the whole amplifier's matrix about a third faster than the default solver, with
* the same figures to the last printed digit in tb_pa at tt.
.options klu
