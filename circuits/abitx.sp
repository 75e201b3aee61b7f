.subckt abitx rf_in en range_hi ramp drain tank trap feed_in feed vdd vss

xinbuf rf_in buffered en vq vss inbuf
xdriver buffered en range_hi g_hi g_lo pump pumpb vq vdd vss driver
xswitch g_hi g_lo cg_hi cg_lo drain vss switch
xcbias cg_hi cg_lo drain pump pumpb en range_hi vdd vss casc_bias
xoutcaps drain tank trap vss outcaps
xramp ramp feed_in feed vdd vss feed_ramp

* SUPPLY DECOUPLING
* The 1 nH supply bond cannot follow the switch edges, so 20 pF of cmim holds vdd through them.
xcdec1 vdd vss cap_cmim w=58u l=58u
xcdec2 vdd vss cap_cmim w=58u l=58u
xcdec3 vdd vss cap_cmim w=58u l=58u
xcdec4 vdd vss cap_cmim w=58u l=58u

* FEED_IN
* No decoupling here. 20 pF on feed_in rang with its bond wire near 1 GHz and, through the
* ground bounce, kept the stage switching on its own after a carrier stop at ff.

.ends abitx
