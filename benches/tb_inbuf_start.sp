input buffer start-up: bias settling after the supply ramp

* SUPPLY AND QUIET RAIL, 1 NS RAMP AT 5 NS
vsupply supply 0 pwl(0 0 5n 0 6n {vdd})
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

* QUIET SOURCE, ENABLE WITH THE SUPPLY
rsource 0 pin 50
lpin pin pin_bond 1n
rpin pin_bond in 0.1
ven en_source 0 pwl(0 0 5n 0 6n {vdd})
ren en_source en 1k

xdut in out en rail vss_chip inbuf

* DRIVER INPUT
xrload out load vss_chip rppd w=1u l=8u
cgates load vss_chip 30f
cwire out vss_chip 5f

.options method=gear reltol=1e-4
.control
set num_threads=1
save xdut.gate vss_chip
tran 0.1n 1u
linearize v(xdut.gate) v(vss_chip)

* SETTLING INTO A 10 MV BAND
* The figure is printed only when the end of the run is flat and the bias has
* stayed in the band for at least the last 300 ns.
let settling_signal = v(xdut.gate)-v(vss_chip)
let settling_start = 5n
let settling_final_from = 900n
let settling_band = 0.01
let settling_wander_limit = 2m
let settling_latest = 700n
.include benches/measure/settling_samples.ctl

echo bias at the end in V: $&settling_final, wander in the last 100 ns in V: $&settling_wander
if settling_time ge 0
  let settle = settling_time*1e9
  echo bias in the band from ns after the ramp: $&settle
end
if settling_status = 0
  let settle_ns = settle
  echo "settle_ns = $&settle_ns"
end
if settling_status = 1
  echo the bias starts inside the band, so no settling is timed
end
if settling_status = 2
  echo the bias still moves at the end of the run
end
if settling_status = 3
  echo the bias leaves the band too late in the run to call its end final
end
.endc
.end
