switch stack alone: on-resistance of both ranges and off-state drain capacitance

.include circuits/switch.sp

.param lift=1.45
.param gate_hi=0
.param gate_lo=0

* GATES
* The cascode gates sit at the lowest lift that the bias gives at the slow corner, and the
* lv gates at the full supply, as the driver drives them.
vgate_hi g_hi 0 {gate_hi*vdd}
vgate_lo g_lo 0 {gate_lo*vdd}
vcascode_hi cg_hi 0 {lift*gate_hi}
vcascode_lo cg_lo 0 {lift}

* DRAIN
* 20 mA into the drain, about the switch current at mid on-phase, and an AC probe for the
* off-state capacitance. 10 kohm holds the drain at the supply when the switch is off.
idrain 0 drain dc 20m ac 1
vbias bias 0 {vdd}
rbias bias drain 10k
xdut g_hi g_lo cg_hi cg_lo drain 0 switch

.options method=gear reltol=1e-4
.control
set num_threads=1

* HIGH RANGE, BOTH SEGMENTS ON
alterparam gate_hi = 1
alterparam gate_lo = 1
reset
op
let ron = v(drain)/(20m + (v(bias) - v(drain))/10k)
set ron_hi = $&ron

* LOW RANGE, LOW SEGMENT ALONE
* 5 mA, so that the low segment's cascode stays out of saturation.
alterparam gate_hi = 0
reset
alter idrain dc = 5m
op
let ron = v(drain)/(5m + (v(bias) - v(drain))/10k)
set ron_lo = $&ron

* OFF, DRAIN CAPACITANCE AT THE CARRIER
alterparam gate_lo = 0
reset
alter idrain dc = 0
ac lin 1 433.92meg 433.92meg
let z = v(drain)
let c_off = imag(1/z)/(2*pi*433.92e6)

let ron_hi_ohm = $ron_hi
let ron_lo_ohm = $ron_lo
if ron_hi_ohm > 0 and ron_lo_ohm > ron_hi_ohm and c_off > 0
  let cdrain_pf = c_off*1e12
  echo ron_hi_ohm = $&ron_hi_ohm
  echo ron_lo_ohm = $&ron_lo_ohm
  echo cdrain_pf = $&cdrain_pf
else
  echo switch figures out of range: $ron_hi $ron_lo $&c_off
end
.endc
.end
