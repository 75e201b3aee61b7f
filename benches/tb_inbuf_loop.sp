input buffer self-bias loop: loop gain and phase margin

* SUPPLY AND QUIET RAIL
vsupply supply 0 {vdd}
lbond supply bond 1n
rbond bond pad 0.1
xrrail pad rail vss_chip rppd w=10u l=3.6u
xcrail1 rail vss_chip cap_cmim w=70u l=70u
xcrail2 rail vss_chip cap_cmim w=70u l=70u
xcrail3 rail vss_chip cap_cmim w=70u l=70u
xcrail4 rail vss_chip cap_cmim w=70u l=70u
xcrail5 rail vss_chip cap_cmim w=70u l=70u
lgnd vss_chip ground 0.25n
rgnd ground 0 0.025

* QUIET SOURCE, 50 OHM
rsource 0 pin 50
lpin pin pin_bond 1n
rpin pin_bond in 0.1
ven en_source 0 {vdd}
ren en_source en 1k

xdut in out en rail vss_chip inbuf

* DRIVER INPUT
xrload out load vss_chip rppd w=1u l=8u
cgates load vss_chip 30f
cwire out vss_chip 5f

* Tian's double injection at the cell's probe: its voltage source takes the voltage step
* and this source the current step. The loop stays closed at DC in both runs.
iinject 0 xdut.probe dc 0 ac 0

.options method=gear reltol=1e-4
.control
set num_threads=1
save xdut.probe v.xdut.vprobe#branch
alter @v.xdut.vprobe[acmag]=1
ac dec 40 100 10g
alter @v.xdut.vprobe[acmag]=0
alter @iinject[acmag]=1
ac dec 40 100 10g

* LOOP GAIN AND MARGIN
let loop_v1 = ac1.v(xdut.probe)
let loop_i1 = ac1.i(v.xdut.vprobe)
let loop_v2 = ac2.v(xdut.probe)
let loop_i2 = ac2.i(v.xdut.vprobe)
.include benches/measure/loop_margin.ctl

echo loop gain at 100 Hz in dB: $&loop_dc_gain
if loop_valid = 0
  echo no unity crossing between 100 Hz and 10 GHz, so no phase margin is printed
else
  let pm_deg = loop_margin
  let unity_mhz = loop_unity/1e6
  echo unity crossing in MHz: $&unity_mhz, crossings: $&loop_crossings
  echo "pm_deg = $&pm_deg"
end
.endc
.end
