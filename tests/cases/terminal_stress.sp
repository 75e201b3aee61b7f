measurement test: lv gate and hv bulk stress over the device lists

* LV DEVICES
* The first peaks at 1.4 V from gate to drain, the second at 1.5 V from gate to source.
vd1 d1 0 pwl(0 0 1n 0 2n 1.2 3n 0)
vg1 g1 0 pwl(0 0 1n 0 2n -0.2 3n 0)
vs1 s1 0 0
vd2 d2 0 0.3
vg2 g2 0 pwl(0 0.3 4n 0.3 5n 1.3 6n 0.3)
vs2 s2 0 -0.2

* HV DEVICES AGAINST A BULK AT 0.1 V
* The first peaks at 2.6 V from drain, the second at 2.9 V from gate, the third at 1.9 V
* from source, below the bulk.
vbulk bulk 0 0.1
vhd1 hd1 0 pwl(0 0.1 7n 0.1 8n 2.7 9n 0.1)
vhg1 hg1 0 0.1
vhs1 hs1 0 0.1
vhd2 hd2 0 0.1
vhg2 hg2 0 pwl(0 0.1 10n 0.1 11n 3.0 12n 0.1)
vhs2 hs2 0 0.1
vhd3 hd3 0 0.1
vhg3 hg3 0 0.1
vhs3 hs3 0 pwl(0 0.1 13n 0.1 14n -1.8 15n 0.1)

.control
set num_threads=1
tran 10p 16n 0 10p

* LISTED ORDER
set lv_drain = ( d1 d2 )
set lv_gate = ( g1 g2 )
set lv_source = ( s1 s2 )
set hv_drain = ( hd1 hd2 hd3 )
set hv_gate = ( hg1 hg2 hg3 )
set hv_source = ( hs1 hs2 hs3 )
set hv_bulk = ( bulk bulk bulk )
.include benches/measure/terminal_stress.ctl
if stress_terminal_valid = 1
  echo terminal_listed_gate_lv_v = $stress_gate_lv
  echo terminal_listed_bulk_hv_v = $stress_bulk_hv
  set first = $stress_gate_lv_device[2]
  let agree = abs(vecmax(abs(v(g2) - v($first))) - $stress_gate_lv) lt 1e-5
  echo terminal_listed_device_agrees = $&agree
end

* REVERSED ORDER
unset stress_gate_lv stress_bulk_hv
set lv_drain = ( d2 d1 )
set lv_gate = ( g2 g1 )
set lv_source = ( s2 s1 )
set hv_drain = ( hd3 hd2 hd1 )
set hv_gate = ( hg3 hg2 hg1 )
set hv_source = ( hs3 hs2 hs1 )
.include benches/measure/terminal_stress.ctl
echo terminal_reversed_gate_lv_v = $stress_gate_lv
echo terminal_reversed_bulk_hv_v = $stress_bulk_hv

* EACH TERMINAL ALONE
unset stress_gate_lv stress_bulk_hv
set lv_drain = ( d1 )
set lv_gate = ( g1 )
set lv_source = ( s1 )
set hv_drain = ( hd1 hd3 )
set hv_gate = ( hg1 hg3 )
set hv_source = ( hs1 hs3 )
set hv_bulk = ( bulk bulk )
.include benches/measure/terminal_stress.ctl
echo terminal_drain_gate_lv_v = $stress_gate_lv
echo terminal_drain_source_bulk_hv_v = $stress_bulk_hv

* BULK LIST SHORTER THAN THE DRAIN LIST
unset stress_gate_lv stress_bulk_hv
set hv_bulk = ( bulk )
.include benches/measure/terminal_stress.ctl
let refused = 1 - stress_terminal_valid
echo terminal_short_list_refused = $&refused
.endc
.end
