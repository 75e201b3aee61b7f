# Doubler nmos junctions above the lv model card's mark

## What failed

The kit's lv model cards mark 1.6 V for every terminal pair (VGS, VGD, VGB, VDS, VDB and VSB). The doubler's nmos xn1 and xn2 have their bodies on the substrate and their sources and gates on the flying nodes p1 and p2, which swing up to the lift and a little beyond. tb_pa now prints the worst gate-bulk, source-bulk and drain-bulk voltage of every lv device as bulk_lv_max_v. With the supply at 1.32 V it is 1.92 V at ss (-40 C), where the clamp holds the lift highest, on xn1 from p1 to the substrate, in the sign-off run on the extracted core (1.886 V on the schematic).

## Attempt

xn1 and xn2 were made sg13_hv_nmos (32, 64 and 96 um at 0.45 um). The pump swing is the quiet rail, about 0.92 V at ss and 1.08 V, which is barely above the hv threshold at -40 C. The lift settled at only 1.16 to 1.23 V at that corner and cbias_startup read 314 to 321 ns against 200 ns (tb_cbias_start, schematic). A lower clamp would keep the flying nodes under 1.6 V but takes the lift, and the output power, away at ss and 1.08 V.

## Exception

xn1 and xn2 stay sg13_lv_nmos and are the one recorded exception to the 1.6 V mark. Their drain-source voltage is inside vds_lv, which stays under 1.32 V. What exceeds the mark is the reverse bias of their n+ junctions to the substrate, and their gate-to-substrate voltage while the channel is formed at the flying node's level. Their gate-source and gate-drain voltages are not printed by the bench. The kit on this machine has no isolated lv nmos that would let the body follow the flying node. bulk_lv_max_v is printed by every tb_pa run and its device is named in the run log. It gives only the worst device, so a second device above 1.6 V would stay hidden behind xn1 and xn2. Every other lv device has its body on vss, vq, vdd or the lift, and its terminals on nodes between the same rails.
