measurement test: worst device stress over the device lists

* LV DEVICES, PEAKS 1.1 AND 1.3 V
vs1 s1 0 0.2
vd1 d1 0 pwl(0 0.2 1n 0.2 2n 1.3 3n 0.2)
vs2 s2 0 -0.1
vd2 d2 0 pwl(0 -0.1 4n -0.1 5n 1.2 6n -0.1)

* HV DEVICES
* The first peaks at 2.0 V from drain to source and 3.3 V from source to gate, the second
* at 3.0 V from drain to source and 2.8 V from drain to gate.
vhs1 hs1 0 0
vhg1 hg1 0 pwl(0 0 7n 0 8n -3.3 9n 0)
vhd1 hd1 0 pwl(0 0 7n 0 8n -0.8 9n 0 10n 0 11n 2.0 12n 0)
vhg2 hg2 0 0
vhd2 hd2 0 pwl(0 0 13n 0 14n 2.8 15n 0 16n 0 17n 1.0 18n 0)
vhs2 hs2 0 pwl(0 0 13n 0 14n -0.2 15n 0 16n 0 17n 1.0 18n 0)

* LV TERMINALS AGAINST A BULK AT 0.1 V
* The first device peaks at 1.2 V from drain, the second at 1.5 V from gate, the third at
* 1.7 V from source, below the bulk.
vbulk bulk 0 0.1
vbd1 bd1 0 pwl(0 0.1 19n 0.1 20n 1.3 21n 0.1)
vbg1 bg1 0 pwl(0 0.1 19n 0.1 20n 0.6 21n 0.1)
vbs1 bs1 0 pwl(0 0.1 19n 0.1 20n 0.4 21n 0.1)
vbd2 bd2 0 pwl(0 0.1 22n 0.1 23n 0.5 24n 0.1)
vbg2 bg2 0 pwl(0 0.1 22n 0.1 23n 1.6 24n 0.1)
vbs2 bs2 0 pwl(0 0.1 22n 0.1 23n 0.3 24n 0.1)
vbd3 bd3 0 pwl(0 0.1 25n 0.1 26n 0.2 27n 0.1)
vbg3 bg3 0 pwl(0 0.1 25n 0.1 26n 0.7 27n 0.1)
vbs3 bs3 0 pwl(0 0.1 25n 0.1 26n -1.6 27n 0.1)

.control
set num_threads=1
tran 10p 30n 0 10p

* BOTH DEVICES OF EACH KIND, IN LIST ORDER
set lv_drain = ( d1 d2 )
set lv_source = ( s1 s2 )
set hv_drain = ( hd1 hd2 )
set hv_gate = ( hg1 hg2 )
set hv_source = ( hs1 hs2 )
.include benches/measure/stress.ctl
if stress_valid = 1
  echo stress_listed_vds_lv_v = $stress_vds_lv
  echo stress_listed_vds_hv_v = $stress_vds_hv
  echo stress_listed_vdg_hv_v = $stress_vdg_hv

  * The peak between the two nodes of each recorded pair must be the printed worst.
  let agree = 1
  set first = $stress_vds_lv_pair[1]
  set second = $stress_vds_lv_pair[2]
  let pair_peak = vecmax(abs(v($first) - v($second)))
  let agree = agree*(abs(pair_peak - $stress_vds_lv) lt 1e-5)
  set first = $stress_vds_hv_pair[1]
  set second = $stress_vds_hv_pair[2]
  let pair_peak = vecmax(abs(v($first) - v($second)))
  let agree = agree*(abs(pair_peak - $stress_vds_hv) lt 1e-5)
  set first = $stress_vdg_hv_pair[1]
  set second = $stress_vdg_hv_pair[2]
  let pair_peak = vecmax(abs(v($first) - v($second)))
  let agree = agree*(abs(pair_peak - $stress_vdg_hv) lt 1e-5)
  echo stress_listed_pairs_agree = $&agree
end

* REVERSED ORDER
unset stress_vds_lv stress_vds_hv stress_vdg_hv
set lv_drain = ( d2 d1 )
set lv_source = ( s2 s1 )
set hv_drain = ( hd2 hd1 )
set hv_gate = ( hg2 hg1 )
set hv_source = ( hs2 hs1 )
.include benches/measure/stress.ctl
if stress_valid = 1
  echo stress_reversed_vds_lv_v = $stress_vds_lv
  echo stress_reversed_vds_hv_v = $stress_vds_hv
  echo stress_reversed_vdg_hv_v = $stress_vdg_hv
  let agree = 1
  set first = $stress_vds_lv_pair[1]
  set second = $stress_vds_lv_pair[2]
  let pair_peak = vecmax(abs(v($first) - v($second)))
  let agree = agree*(abs(pair_peak - $stress_vds_lv) lt 1e-5)
  set first = $stress_vds_hv_pair[1]
  set second = $stress_vds_hv_pair[2]
  let pair_peak = vecmax(abs(v($first) - v($second)))
  let agree = agree*(abs(pair_peak - $stress_vds_hv) lt 1e-5)
  set first = $stress_vdg_hv_pair[1]
  set second = $stress_vdg_hv_pair[2]
  let pair_peak = vecmax(abs(v($first) - v($second)))
  let agree = agree*(abs(pair_peak - $stress_vdg_hv) lt 1e-5)
  echo stress_reversed_pairs_agree = $&agree
end

* ONE DEVICE OF EACH KIND PER INCLUDE, WORST CARRIED OVER
unset stress_vds_lv stress_vds_hv stress_vdg_hv
set lv_drain = ( d1 )
set lv_source = ( s1 )
set hv_drain = ( hd1 )
set hv_gate = ( hg1 )
set hv_source = ( hs1 )
.include benches/measure/stress.ctl
set lv_drain = ( d2 )
set lv_source = ( s2 )
set hv_drain = ( hd2 )
set hv_gate = ( hg2 )
set hv_source = ( hs2 )
.include benches/measure/stress.ctl
echo stress_carried_vds_lv_v = $stress_vds_lv
echo stress_carried_vds_hv_v = $stress_vds_hv
echo stress_carried_vdg_hv_v = $stress_vdg_hv

* SECOND DEVICES ALONE, THEN THE FIRST
unset stress_vds_lv stress_vds_hv stress_vdg_hv
.include benches/measure/stress.ctl
echo stress_second_vdg_hv_v = $stress_vdg_hv
set lv_drain = ( d1 )
set lv_source = ( s1 )
set hv_drain = ( hd1 )
set hv_gate = ( hg1 )
set hv_source = ( hs1 )
.include benches/measure/stress.ctl
echo stress_carried_back_vds_lv_v = $stress_vds_lv
echo stress_carried_back_vds_hv_v = $stress_vds_hv
echo stress_carried_back_vdg_hv_v = $stress_vdg_hv

* SOURCE LIST SHORTER THAN THE DRAIN LIST
unset stress_vds_lv stress_vds_hv stress_vdg_hv
set lv_drain = ( d1 d2 )
set lv_source = ( s1 )
.include benches/measure/stress.ctl
let refused = 1 - stress_valid
echo stress_short_list_refused = $&refused

* TERMINALS TO BULK, BOTH ORDERS AND EACH TERMINAL WORST
set lv_bulk = ( bulk bulk bulk )
set lv_drain = ( bd1 bd2 bd3 )
set lv_gate = ( bg1 bg2 bg3 )
set lv_source = ( bs1 bs2 bs3 )
.include benches/measure/bulk_stress.ctl
if stress_bulk_valid = 1
  echo stress_bulk_listed_v = $stress_bulk_lv

  * The third device is the worst, from its source.
  set source = $stress_bulk_lv_device[2]
  set bulk = $stress_bulk_lv_device[3]
  let device_peak = vecmax(abs(v($source) - v($bulk)))
  let agree = abs(device_peak - $stress_bulk_lv) lt 1e-5
  echo stress_bulk_listed_device_agrees = $&agree
end

unset stress_bulk_lv
set lv_drain = ( bd3 bd2 bd1 )
set lv_gate = ( bg3 bg2 bg1 )
set lv_source = ( bs3 bs2 bs1 )
.include benches/measure/bulk_stress.ctl
echo stress_bulk_reversed_v = $stress_bulk_lv

unset stress_bulk_lv
set lv_bulk = ( bulk bulk )
set lv_drain = ( bd2 bd1 )
set lv_gate = ( bg2 bg1 )
set lv_source = ( bs2 bs1 )
.include benches/measure/bulk_stress.ctl
echo stress_bulk_gate_v = $stress_bulk_lv

unset stress_bulk_lv
set lv_bulk = ( bulk )
set lv_drain = ( bd1 )
set lv_gate = ( bg1 )
set lv_source = ( bs1 )
.include benches/measure/bulk_stress.ctl
echo stress_bulk_drain_v = $stress_bulk_lv

* BULK LIST SHORTER THAN THE DRAIN LIST
unset stress_bulk_lv
set lv_bulk = ( bulk bulk )
.include benches/measure/bulk_stress.ctl
let refused = 1 - stress_bulk_valid
echo stress_bulk_short_list_refused = $&refused
.endc
.end
