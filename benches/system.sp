* eldrix calibration with injected skew, then theta = 90, 30 and 0
.param skew=0
.param b_skew={skew}

.param release=2n
.include stage.inc
vdd vdd 0 {vdd}

* Source schedule, in seconds after the source saw done: a window at theta = 90, a 1 ns step
* to theta = 30 and a window, a 1 ns step to theta = 0 and a window. Each window starts once the
* output has settled within 0.02 dB a cycle, and the null within 0.05 dB, which takes 3 ns at
* slow_hot.
.param settle_done=2n settle_step=2.5n settle_null=3n step=1n window={10 / freq}
.param theta90_end={settle_done + window}
.param theta30_from={theta90_end + step}
.param theta30_end={theta30_from + settle_step + window}
.param theta0_from={theta30_end + step}
.param theta0_end={theta0_from + settle_null + window}
.param stop={done_by + theta0_end}
.func ramp(x) {max(0, min(1, x / step))}
.func offset_deg(since) {120 * ramp(since - theta90_end) + 60 * ramp(since - theta30_end)}

* Reset falls at 0.3 ns, because the logic needs an edge to leave its unknown state.
vreset reset_n 0 pwl(0 {vdd} 200p {vdd} 300p 0 {release} 0 {release + 100p} {vdd})
vfollow source_done done 0

.save v(rf) v(done) v(t0) v(t1) v(t2) v(t3) v(t4)

* ngspice runs a deck twice when it has both .meas cards and a .control
* section, so every measure is made in the control section.
.csparam stop={stop}
.csparam carrier={freq}
.csparam supply={vdd}
.csparam release={release}
.csparam clock_period={clock_period}
.csparam theta90_end={theta90_end}
.csparam theta30_from={theta30_from}
.csparam theta30_end={theta30_end}
.csparam theta0_from={theta0_from}
.csparam theta0_end={theta0_end}
.control
set wr_singlescale
set wr_vecnames
tran 4p $&stop

* calibration time and final code
meas tran done_at when v(done)=$&supply/2 rise=1
let cal_cycles = (done_at - release) / clock_period
print cal_cycles
let bits = 16 * (v(t4) gt supply / 2) + 8 * (v(t3) gt supply / 2) + 4 * (v(t2) gt supply / 2) + 2 * (v(t1) gt supply / 2) + (v(t0) gt supply / 2)
let code_at = stop - 10e-12
meas tran trim_code find bits at=$&code_at

wrdata waves.dat v(rf) v(done)
echo "freq $&carrier" > windows.txt
echo "vdd $&supply" >> windows.txt
echo "theta90_from 0" >> windows.txt
echo "theta90_end $&theta90_end" >> windows.txt
echo "theta30_from $&theta30_from" >> windows.txt
echo "theta30_end $&theta30_end" >> windows.txt
echo "theta0_from $&theta0_from" >> windows.txt
echo "theta0_end $&theta0_end" >> windows.txt
.endc
.end
