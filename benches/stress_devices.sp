.control

* LV DEVICES
* Drain and source of every sg13_lv device in the macro, in matching order. Gate
* capacitors with both ends at vss are left out.
set lv_drain_driver = ( xdut.xdriver.sel_hi_n xdut.xdriver.sel_hi_n xdut.xdriver.sel_hi_stack xdut.xdriver.sel_hi xdut.xdriver.sel_hi xdut.xdriver.en_n xdut.xdriver.en_n xdut.xdriver.nand_hi xdut.xdriver.nand_hi xdut.xdriver.nand_hi_stack xdut.xdriver.hi_1 xdut.xdriver.hi_1 xdut.xdriver.hi_2 xdut.xdriver.hi_2 xdut.g_hi xdut.g_hi xdut.xdriver.nand_lo xdut.xdriver.nand_lo xdut.xdriver.nand_lo_stack xdut.g_lo xdut.g_lo xdut.xdriver.nand_pump xdut.xdriver.nand_pump xdut.xdriver.nand_pump_stack xdut.xdriver.pump_n xdut.xdriver.pump_n xdut.pump xdut.pump xdut.pumpb xdut.pumpb xdut.xdriver.rail_in )
set lv_source_driver = ( xdut.vq xdut.xdriver.sel_hi_stack vss xdut.vq vss xdut.vq vss xdut.vq xdut.xdriver.nand_hi_stack vss xdut.vq vss xdut.vq vss xdut.vq vss xdut.vq xdut.xdriver.nand_lo_stack vss xdut.vq vss xdut.vq xdut.xdriver.nand_pump_stack vss xdut.vq vss xdut.vq vss xdut.vq vss vdd )
set lv_drain_buffer = ( xdut.xinbuf.stage1 xdut.xinbuf.tap xdut.xinbuf.en_b xdut.xinbuf.en_b xdut.xinbuf.stage1 xdut.xinbuf.stage1 xdut.xinbuf.foot xdut.buffered xdut.buffered xdut.xinbuf.bleed )
set lv_source_buffer = ( xdut.xinbuf.tap vss xdut.vq vss xdut.vq xdut.xinbuf.foot vss xdut.vq vss vss )
set lv_drain_bias = ( vdd vdd xdut.xcbias.lift xdut.xcbias.lift xdut.xcbias.clamp1 )
set lv_source_bias = ( xdut.xcbias.p1 xdut.xcbias.p2 xdut.xcbias.p1 xdut.xcbias.p2 xdut.xcbias.clamp2 )
set lv_drain_switch = ( xdut.xswitch.mid_hi xdut.xswitch.x_lo )
set lv_source_switch = ( vss vss )

* HV DEVICES
set hv_drain = ( drain drain xdut.xcbias.lift xdut.xcbias.clamp2 xdut.xcbias.range_lo xdut.xcbias.range_lo xdut.cg_hi xdut.cg_hi xdut.xcbias.lift xdut.xdriver.en_rail xdut.xdriver.en_rail )
set hv_gate = ( xdut.cg_hi xdut.cg_lo xdut.xcbias.lift en range_hi range_hi xdut.xcbias.range_lo xdut.xcbias.range_lo en en en )
set hv_source = ( xdut.xswitch.mid_hi xdut.xswitch.mid_lo xdut.xcbias.clamp1 vss vdd vss xdut.xcbias.lift vss vdd vdd vss )

.endc
