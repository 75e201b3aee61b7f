.subckt network drain tank trap feed_in feed vdd vss rf_in out feed_board vdd_board rf_board gnd

* Inductors and the match capacitor carry the series loss of Q = 30 at 433.92 MHz.
.param w0 = {2*3.14159265*433.92e6}
.param qu = 30

* BOND WIRES
lb_drain drain_b drain 1n
rb_drain drain_b drain_p 0.1
lb_tank tank_b tank 1n
rb_tank tank_b tank_p 0.1
lb_trap trap_b trap 1n
rb_trap trap_b trap_p 0.1
lb_vdd vdd_b vdd 1n
rb_vdd vdd_board vdd_b 0.1
lb_rf rf_b rf_in 1n
rb_rf rf_board rf_b 0.1
lb_vss1 vss gnd_1 1n
rb_vss1 gnd_1 gnd 0.1
lb_vss2 vss gnd_2 1n
rb_vss2 gnd_2 gnd 0.1
lb_vss3 vss gnd_3 1n
rb_vss3 gnd_3 gnd 0.1
lb_vss4 vss gnd_4 1n
rb_vss4 gnd_4 gnd 0.1

* FEED THROUGH THE RAMP BLOCK
* The board supply reaches the header at feed_in, and feed comes back out to a 1 nF 0402
* capacitor with its ESR and mounted ESL at the foot of L_feed. A larger capacitor would
* slow the ramp with the stage's DC load.
lb_feed_in feed_in_b feed_in 1n
rb_feed_in feed_board feed_in_b 0.1
lb_feed feed feed_b 1n
rb_feed feed_b feed_foot 0.1
cboard feed_foot board_esl 1n
lboard board_esl board_esr 0.5n
rboard board_esr gnd 0.1

* DC FEED
.param lfeed = 30n
lfeed feed_foot feed_r {lfeed}
rfeed feed_r drain_p {w0*lfeed/qu}

* SECOND HARMONIC TRAP
.param l2 = 22.1n
l2 trap_p trap_r {l2}
r2 trap_r gnd {w0*l2/qu}

* SERIES TANK
.param l0 = 82.4n
l0 tank_p tank_r {l0}
r0 tank_r match {w0*l0/qu}

* L MATCH TO 50 OHM
.param cm = 3.31p
.param lm = 11.6n
cm match match_r {cm}
rcm match_r gnd {1/(w0*cm*qu)}
lm match lm_r {lm}
rlm lm_r out {w0*lm/qu}

.ends network
