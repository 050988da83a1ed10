* eldrix calibration with injected skew, then theta = 90, 30 and 0
.param skew=0
.param b_skew={skew}
.param theta30_start=69n theta0_start=77n stop=85n

* B lags A by 0, then 120, then 180 degrees once calibration is done
.func ramp(x) {max(0, min(1, x / 1n))}
.func offset_deg(t, done) {done * (120 * ramp(t - theta30_start) + 60 * ramp(t - theta0_start))}

.include stage.inc

* Reset falls at 0.3 ns, because the logic needs an edge to leave its unknown state.
* The carrier source follows done within 1 ns.
vreset reset_n 0 pwl(0 {vdd} 200p {vdd} 300p 0 {release} 0 {release + 100p} {vdd})
rdone done source_done 200
cdone source_done 0 1p

.save v(rf) v(done) v(t0) v(t1) v(t2) v(t3) v(t4)

* ngspice runs a deck twice when it has both .meas cards and a .control
* section, so every measure is made in the control section.
.csparam theta90_end={theta30_start}
.csparam theta30_end={theta0_start}
.csparam theta0_end={stop}
.csparam carrier={freq}
.csparam supply={vdd}
.csparam release={release}
.csparam clock_period={clock_period}
.control
set wr_singlescale
set wr_vecnames
tran 2p $&theta0_end

* calibration time and final code
meas tran done_at when v(done)=$&supply/2 rise=1
let cal_cycles = (done_at - release) / clock_period
print cal_cycles
let bits = 16 * (v(t4) gt supply / 2) + 8 * (v(t3) gt supply / 2) + 4 * (v(t2) gt supply / 2) + 2 * (v(t1) gt supply / 2) + (v(t0) gt supply / 2)
let code_at = theta0_end - 10e-12
meas tran trim_code find bits at=$&code_at
let settle_margin_ns = (theta90_end - 1e-9 - 10 / carrier - done_at) * 1e9
print settle_margin_ns

wrdata waves.dat v(rf)
echo "freq $&carrier" > windows.txt
echo "theta90_end $&theta90_end" >> windows.txt
echo "theta30_end $&theta30_end" >> windows.txt
echo "theta0_end $&theta0_end" >> windows.txt
.endc
.end
