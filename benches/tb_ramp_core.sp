ramp block alone: header on-resistance with the gates at full ramp

.include circuits/feed_ramp.sp

* SUPPLY, RAMP AND LOAD
* 17 mA out of feed, the high range's feed current, with ramp held high so that both gates
* have reached vss.
vsupply vdd 0 {vdd}
vfeed_in vdd feed_in 0
vramp ramp 0 {vdd}
iload feed 0 17m
xdut ramp feed_in feed vdd 0 feed_ramp

.control
set num_threads=1
op

let drop = v(feed_in) - v(feed)
let ron = drop/17m
let gate_top_mv = 1e3*v(xdut.gate_top)
let gate_bottom_mv = 1e3*v(xdut.gate_bottom)
if ron gt 0 and ron lt 10 and abs(i(vfeed_in) - 17m) lt 1m
  echo ramp_ron_ohm = $&ron
  echo gate_top_mv = $&gate_top_mv
  echo gate_bottom_mv = $&gate_bottom_mv
else
  echo header not on: drop $&drop V with $&i(vfeed_in) A from feed_in
  quit 1
end
.endc
.end
