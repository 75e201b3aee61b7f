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
let bias = v(xdut.gate)-v(vss_chip)
let index = vector(length(bias))

* FINAL VALUE, LAST 100 NS
* Plain vector arithmetic stands in for meas, whose own printout would be read as figures.
let window = time ge 900n
let final = mean(bias*window)/mean(window)
let wander = vecmax(bias-10*(1-window))-vecmin(bias+10*(1-window))
echo bias at the end in V: $&final, wander in the last 100 ns in V: $&wander

* LAST SAMPLE OUTSIDE THE 10 MV BAND
* The figure is printed only when the end of the run is flat and the bias has
* stayed in the band for at least the last 300 ns.
let outside = abs(bias-final) gt 0.01
let last = vecmax(outside*index)
let last_out = time[last+1]
let settle = (last_out-5n)*1e9
echo bias in the band from ns after the ramp: $&settle
if wander < 2m
  if last_out < 700n
    let settle_ns = settle
    echo "settle_ns = $&settle_ns"
  else
    echo the bias leaves the band too late in the run to call its end final
  end
else
  echo the bias still moves at the end of the run
end
.endc
.end
