* Estimated loads of the wires between the macro's blocks, which are not drawn.
* Wiring inside the driver, the switch and the cascode bias comes from their extraction.
.subckt abitx_wires drain g_hi g_lo cg_hi cg_lo buffered pump pumpb vss
cdrain drain vss 100f        ; from the switch to three pads and the output capacitors
cgate_hi g_hi vss 50f
cgate_lo g_lo vss 10f
ccascode_hi cg_hi vss 20f
ccascode_lo cg_lo vss 10f
cbuffered buffered vss 10f
cpump pump vss 10f
cpumpb pumpb vss 10f
.ends abitx_wires
