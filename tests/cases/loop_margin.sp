measurement test: loop gain crossing and phase margin by double injection

* LOOPS OF KNOWN GAIN
* Each loop is broken by a zero-volt probe between the node that drives it and the
* amplifier input, as in the input buffer. The two-pole loop has a gain of 100 and poles
* at 1 MHz and 100 MHz: it crosses unity at 78.61 MHz with 52.56 deg of margin. The
* three-pole loop has a gain of 1000 and three poles at 1 MHz: it crosses at 9.950 MHz
* with its phase at -252.78 deg, which is a margin of -72.78 deg.
.subckt two_pole
vprobe probe gate 0
eamp a 0 gate 0 -100
ra a b 1k
cb b 0 159.155p
ebuffer c 0 b 0 1
rc c probe 1k
cgate gate 0 1.59155p
.ends

.subckt three_pole
vprobe probe gate 0
eamp a 0 gate 0 -1000
ra a b 1k
cb b 0 159.155p
ebuffer1 c 0 b 0 1
rc c d 1k
cd d 0 159.155p
ebuffer2 e 0 d 0 1
re e probe 1k
cgate gate 0 159.155p
.ends

xtwo two_pole
xthree three_pole
itwo 0 xtwo.probe dc 0 ac 0
ithree 0 xthree.probe dc 0 ac 0

.control
set num_threads=1
save xtwo.probe v.xtwo.vprobe#branch xthree.probe v.xthree.vprobe#branch
alter @v.xtwo.vprobe[acmag]=1
alter @v.xthree.vprobe[acmag]=1
ac dec 40 100 10g
alter @v.xtwo.vprobe[acmag]=0
alter @v.xthree.vprobe[acmag]=0
alter @itwo[acmag]=1
alter @ithree[acmag]=1
ac dec 40 100 10g

* TWO POLES
let loop_v1 = ac1.v(xtwo.probe)
let loop_i1 = ac1.i(v.xtwo.vprobe)
let loop_v2 = ac2.v(xtwo.probe)
let loop_i2 = ac2.i(v.xtwo.vprobe)
.include benches/measure/loop_margin.ctl
if loop_valid = 1
  let unity_mhz = loop_unity/1e6
  echo loop_two_pole_pm_deg = $&loop_margin
  echo loop_two_pole_unity_mhz = $&unity_mhz
  echo loop_two_pole_dc_gain_db = $&loop_dc_gain
end

* THREE POLES
let loop_v1 = ac1.v(xthree.probe)
let loop_i1 = ac1.i(v.xthree.vprobe)
let loop_v2 = ac2.v(xthree.probe)
let loop_i2 = ac2.i(v.xthree.vprobe)
.include benches/measure/loop_margin.ctl
if loop_valid = 1
  let unity_mhz = loop_unity/1e6
  echo loop_three_pole_pm_deg = $&loop_margin
  echo loop_three_pole_unity_mhz = $&unity_mhz
end

* TWO CROSSINGS, IN BOTH ORDERS OF THEIR MARGINS
* The gain is set through the voltage-run probe voltage alone, which makes the measured loop
* gain equal to the given one. It rises by 10 dB per decade to 10 dB at 101.45 kHz and falls
* again, so it crosses unity at 10.145 kHz and 1.0145 MHz. The phase moves by 10 deg per
* decade between -100 and -120 deg at the two crossings, margins of 80 and 60 deg.
let decade = log10(real(frequency))
let gain_db = 10 - 10*abs(decade - 5.00625)
let magnitude = exp(ln(10)*gain_db/20)
let falling = (-100 - 10*(decade - 4.00625))*pi/180
let rising = (-120 + 10*(decade - 4.00625))*pi/180
let given = magnitude*cos(falling) + j(magnitude*sin(falling))
let loop_v1 = given/(given + 1)
let loop_i1 = 0*loop_v1
let loop_v2 = 0*loop_v1
let loop_i2 = 0*loop_v1
.include benches/measure/loop_margin.ctl
if loop_valid = 1
  let unity_mhz = loop_unity/1e6
  echo loop_falling_pm_deg = $&loop_margin
  echo loop_falling_unity_mhz = $&unity_mhz
  echo loop_falling_crossings = $&loop_crossings
end
let given = magnitude*cos(rising) + j(magnitude*sin(rising))
let loop_v1 = given/(given + 1)
.include benches/measure/loop_margin.ctl
if loop_valid = 1
  let unity_khz = loop_unity/1e3
  echo loop_rising_pm_deg = $&loop_margin
  echo loop_rising_unity_khz = $&unity_khz
end

* NO CROSSING
let given = 0.3*cos(falling) + j(0.3*sin(falling))
let loop_v1 = given/(given + 1)
.include benches/measure/loop_margin.ctl
let refused = 1 - loop_valid
echo loop_low_gain_refused = $&refused
.endc
.end
