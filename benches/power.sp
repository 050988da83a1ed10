* eldrix output power and efficiency after calibration, at theta = 90 and then at theta = 30
.param b_skew=0

* The detector's SR latch starts with early high (1 V) or low (0 V). Left to the operating point
* it takes one state or the other, and on a chip it can power up either way. A supply ramped from
* 0 V starts every node at 0 V, and the latch takes the state that the ramp leaves.
.param early_start=1

* The supply is held from the operating point, or, with supply_ramp set, rises linearly from 0 V
* over supply_ramp with the carriers running, and reset is released supply_up after it is full.
.param supply_ramp=0 supply_up=2n
.param release={supply_ramp + supply_up}
.param supply_start={vdd * max(0, 1 - supply_ramp / 1p)}

.include stage.inc
vdd vdd 0 pwl(0 {supply_start} {supply_ramp + 1p} {vdd})
.ic v(early)={early_start * supply_start / vdd}

* Source schedule, in seconds after the source saw done: theta = 90 (carriers in phase) for a
* window, a 1 ns step to theta = 30 (B lags A by 120 degrees), and a second window there. Each
* window starts once the output has settled within 0.02 dB a cycle (system bench, slow_hot).
.param settle_done=2n settle_step=2.5n step=1n window={10 / freq}
.param theta90_end={settle_done + window}
.param theta30_from={theta90_end + step}
.param theta30_end={theta30_from + settle_step + window}
.param stop={done_by + theta30_end}
.func ramp(x) {max(0, min(1, x / step))}
.func offset_deg(since) {120 * ramp(since - theta90_end)}

* Reset falls at 0.3 ns, because the logic needs an edge to leave its unknown state.
* The release time is written out from supply_ramp and supply_up rather than as release, because
* signoff checks that a row's parameters appear in the deck's element lines.
vreset reset_n 0 pwl(0 {vdd} 200p {vdd} 300p 0 {supply_ramp + supply_up} 0 {supply_ramp + supply_up + 100p} {vdd})
vfollow source_done done 0

.save v(rf) i(vdd) v(done) v(t0) v(t1) v(t2) v(t3) v(t4)

* ngspice runs a deck twice when it has both .meas cards and a .control
* section, so every measure is made in the control section.
.csparam stop={stop}
.csparam carrier={freq}
.csparam supply={vdd}
.csparam theta90_end={theta90_end}
.csparam theta30_from={theta30_from}
.csparam theta30_end={theta30_end}
.control
set wr_singlescale
set wr_vecnames
tran 4p $&stop

* final code
let bits = 16 * (v(t4) gt supply / 2) + 8 * (v(t3) gt supply / 2) + 4 * (v(t2) gt supply / 2) + 2 * (v(t1) gt supply / 2) + (v(t0) gt supply / 2)
let code_at = stop - 10e-12
meas tran trim_code find bits at=$&code_at

wrdata waves.dat v(rf) i(vdd) v(done)
echo "freq $&carrier" > windows.txt
echo "vdd $&supply" >> windows.txt
echo "theta90_from 0" >> windows.txt
echo "theta90_end $&theta90_end" >> windows.txt
echo "theta30_from $&theta30_from" >> windows.txt
echo "theta30_end $&theta30_end" >> windows.txt
.endc
.end
