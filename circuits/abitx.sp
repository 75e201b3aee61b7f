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

* FEED DECOUPLING
* feed_in carries the stage's supply current into the header, so it gets the same 20 pF.
xcfeed1 feed_in vss cap_cmim w=58u l=58u
xcfeed2 feed_in vss cap_cmim w=58u l=58u
xcfeed3 feed_in vss cap_cmim w=58u l=58u
xcfeed4 feed_in vss cap_cmim w=58u l=58u

.ends abitx
