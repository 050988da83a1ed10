* eldrix recalibration after a one-clock reset pulse while running at theta = 30
.param b_skew=0

.param release=2n
.include stage.inc
vdd vdd 0 {vdd}

* The source synchronises done, so it sees done three clocks late, both when it rises and when
* it falls, and holds theta = 90 while it sees done low.
tfollow done 0 done_late 0 z0=50 td={3 * clock_period}
rfollow done_late 0 50
vfollow source_done done_late 0

* Source schedule, in seconds after the source saw done: a 1 ns step to theta = 30 (B lags A by
* 120 degrees), then a settled window there before the pulse.
.param settle_done=2n settle_step=2.5n step=1n window={10 / freq}
.param pulse_after={step + settle_step + window}
.func ramp(x) {max(0, min(1, x / step))}
.func offset_deg(since) {120 * ramp(since)}

* One reset pulse, a clock period long, pulse_after once the source first ran at theta = 30.
* time_at_30 counts the time the source has seen done high and never returns to zero, so the
* second calibration brings no second pulse.
bat_30 0 time_at_30 i = 1m * source_high()
cat_30 time_at_30 0 1p
rat_30 time_at_30 0 1g
.func edge_up(x) {max(0, min(1, x / 100p))}
.func reset_pulse(since) {edge_up(since - pulse_after) * (1 - edge_up(since - pulse_after - clock_period))}

* Reset falls at 0.3 ns, because the logic needs an edge to leave its unknown state.
vstart reset_start 0 pwl(0 {vdd} 200p {vdd} 300p 0 {release} 0 {release + 100p} {vdd})
breset reset_n 0 v = min(v(reset_start), {vdd} * (1 - reset_pulse(v(time_at_30) * 1n)))

* The second search starts on the first clock edge after the pulse releases reset.
.param second_release={done_by + 4 * clock_period + pulse_after}
.param second_done_by={first_edge + (ceil((second_release - first_edge) / clock_period) + 9) * clock_period + 1.5n}
.param theta30_from={3 * clock_period + step}
.param theta30_end={3 * clock_period + pulse_after}
.param theta90_end={settle_done + window}
.param stop={second_done_by + theta90_end}

.save v(rf) v(done) v(reset_n) v(t0) v(t1) v(t2) v(t3) v(t4)

* ngspice runs a deck twice when it has both .meas cards and a .control
* section, so every measure is made in the control section.
.csparam stop={stop}
.csparam carrier={freq}
.csparam supply={vdd}
.csparam theta30_from={theta30_from}
.csparam theta30_end={theta30_end}
.csparam theta90_end={theta90_end}
.control
set wr_singlescale
set wr_vecnames
tran 4p $&stop

* codes before the pulse and at the end
meas tran pulse_at when v(reset_n)=$&supply/2 fall=2
meas tran done_again when v(done)=$&supply/2 rise=2
let bits = 16 * (v(t4) gt supply / 2) + 8 * (v(t3) gt supply / 2) + 4 * (v(t2) gt supply / 2) + 2 * (v(t1) gt supply / 2) + (v(t0) gt supply / 2)
let code_at = pulse_at - 10e-12
meas tran first_code find bits at=$&code_at
let code_at = stop - 10e-12
meas tran final_code find bits at=$&code_at
let code_change = abs(final_code - first_code)
print code_change

wrdata waves.dat v(rf) v(done)
echo "freq $&carrier" > windows.txt
echo "vdd $&supply" >> windows.txt
echo "theta30_done 1" >> windows.txt
echo "theta30_from $&theta30_from" >> windows.txt
echo "theta30_end $&theta30_end" >> windows.txt
echo "theta90_done 2" >> windows.txt
echo "theta90_from 0" >> windows.txt
echo "theta90_end $&theta90_end" >> windows.txt
.endc
.end
