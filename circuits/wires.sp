* Estimated wire loads of the macro, until the core is drawn and extracted.
* Decks instantiate this beside the macro, on its inner nets.
.subckt abitx_wires drain g_hi g_lo mid_hi mid_lo cg_hi cg_lo buffered pump pumpb vss
cdrain drain vss 150f        ; wide drain bus from both stacks to three pads
cgate_hi g_hi vss 50f
cgate_lo g_lo vss 10f
cmid_hi mid_hi vss 40f
cmid_lo mid_lo vss 10f
ccascode_hi cg_hi vss 20f
ccascode_lo cg_lo vss 10f
cbuffered buffered vss 10f
cpump pump vss 10f
cpumpb pumpb vss 10f
.ends abitx_wires
