* eldrix recalibration after a one-clock reset pulse while running at theta = 30
.param b_skew=-8p
.param pulse_start=66n theta0_start=111n stop=163n

* B lags A by 120 degrees after the first calibration, by 180 after the second
.func ramp(x) {max(0, min(1, x / 1n))}
.func offset_deg(t, done) {done * (120 + 60 * ramp(t - theta0_start))}

.include stage.inc

* Reset falls at 0.3 ns, because the logic needs an edge to leave its unknown state.
vreset reset_n 0 pwl(0 {vdd} 200p {vdd} 300p 0 {release} 0 {release + 100p} {vdd} {pulse_start} {vdd} {pulse_start + 100p} 0
+ {pulse_start + clock_period} 0 {pulse_start + clock_period + 100p} {vdd})

* The source synchronises done, so it returns to theta = 90 three clocks after
* done falls and leaves it three clocks after done rises.
tfollow done 0 done_late 0 z0=50 td={3 * clock_period}
rfollow done_late 0 50
rdone done_late source_done 200
cdone source_done 0 1p

.save v(rf) v(done) v(t0) v(t1) v(t2) v(t3) v(t4)

* ngspice runs a deck twice when it has both .meas cards and a .control
* section, so every measure is made in the control section.
.csparam pulse_start={pulse_start}
.csparam theta0_end={stop}
.csparam carrier={freq}
.csparam supply={vdd}
.csparam clock_period={clock_period}
.control
set wr_singlescale
set wr_vecnames
tran 2p $&theta0_end

* codes before the pulse and at the end
meas tran done_again when v(done)=$&supply/2 rise=2
let bits = 16 * (v(t4) gt supply / 2) + 8 * (v(t3) gt supply / 2) + 4 * (v(t2) gt supply / 2) + 2 * (v(t1) gt supply / 2) + (v(t0) gt supply / 2)
let code_at = theta0_end - 10e-12
meas tran first_code find bits at=$&pulse_start
meas tran final_code find bits at=$&code_at
let code_change = abs(final_code - first_code)
print code_change
let theta90_end = done_again + 3 * clock_period - 1e-9
let theta0_settle_margin_ns = (theta0_end - 10 / carrier - done_again - 3 * clock_period - 1e-9) * 1e9
print theta0_settle_margin_ns

wrdata waves.dat v(rf)
echo "freq $&carrier" > windows.txt
echo "theta90_end $&theta90_end" >> windows.txt
echo "theta0_end $&theta0_end" >> windows.txt
.endc
.end
