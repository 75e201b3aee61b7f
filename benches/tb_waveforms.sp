abitx waveforms, high range

.include circuits/abitx.sp
.include circuits/network.sp
.include circuits/wires.sp
.include benches/sequence.sp

.param f0=433.92e6
.csparam f0={f0}

* CARRIER, 0 DBM AVAILABLE
vcarrier carrier 0 sin(0 0.632 {f0})

* CONTROL
* The same sequence as tb_pa, so the window at 380 ns sees the settled cascode bias.
venable enable_step vss pwl(0 0 {1n+t_setup-50p} 0 {1n+t_setup+50p} {vdd})
vrange range_step vss pwl(0 0 0.95n 0 1.05n {vdd})

.include benches/harness.sp

.options method=gear reltol=1e-4
.control
set num_threads=1

save v(out) v(drain) v(vss) v(xdut.g_hi) v(xdut.cg_hi)

let periods = 4
let t_stop = 380n
let t_start = t_stop - periods/f0
tran 5p $&t_stop 0 5p

* CHIP VOLTAGES
let drain_v = v(drain) - v(vss)
let gate_hi_v = v(xdut.g_hi) - v(vss)
let cascode_hi_v = v(xdut.cg_hi) - v(vss)
let out_v = v(out)

* LAST PERIODS ON A UNIFORM GRID
* A whole number of steps (500 a period) ends the grid on t_stop rather than past the run.
let lin-tstart = t_start
let lin-tstop = t_stop
let lin-tstep = (t_stop - t_start)/(500*periods)
linearize drain_v gate_hi_v cascode_hi_v out_v

set wr_singlescale
set wr_vecnames
wrdata waveforms.txt drain_v gate_hi_v cascode_hi_v out_v

let drain_peak_v = vecmax(drain_v)
echo drain_peak_v = $&drain_peak_v
.endc
.end
