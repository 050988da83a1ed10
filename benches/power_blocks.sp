eldrix power by block at a fixed trim code, theta = 90 then theta = 30
.include ../cells/trim_delay.spice
.include ../cells/output_stage.spice
.include ../cells/phase_detector.spice

.param code=16
.param freq=2.45e9 edge=37.5e-12
* Ten-cycle windows. The branch loads settle slowest at slow_cold, where the switches' power
* at theta = 90 is still rising 0.3% a nanosecond at 8 ns. The post script refuses a window
* whose halves differ by more than 0.5%.
.param theta90_end=12n theta30_end=20n lag30=120

* Supplies, one a block
vdrive_a drive_a 0 {vdd}
vdrive_b drive_b 0 {vdd}
vswitch_a switch_a 0 {vdd}
vswitch_b switch_b 0 {vdd}
vtrim trim 0 {vdd}
vdetector detector 0 {vdd}
vlimiter limiter 0 {vdd}

* Carriers from 50 ohm, 30 ps from 10% to 90%. B lags A by 0 degrees (theta = 90), then by
* lag30 (120 degrees for theta = 30) after a 1 ns ramp from the end of the first window.
.func fraction(x) {x - floor(x)}
.func trapezoid(x) {max(0, min(1, min(fraction(x) / (edge * freq), (0.5 + edge * freq - fraction(x)) / (edge * freq))))}
.func ramp(x) {max(0, min(1, x / 1n))}
bcarrier_a source_a 0 v = {vdd} * trapezoid(freq * time)
bcarrier_b source_b 0 v = {vdd} * trapezoid(freq * time - {lag30} / 360 * ramp(time - theta90_end))
rsource_a source_a in_a 50
rsource_b source_b in_b 50

* Trim bits of code
.func bit(k) {floor(code / 2 ** k) - 2 * floor(code / 2 ** (k + 1))}
vt0 t0 0 {vdd * bit(0)}
vt1 t1 0 {vdd * bit(1)}
vt2 t2 0 {vdd * bit(2)}
vt3 t3 0 {vdd * bit(3)}
vt4 t4 0 {vdd * bit(4)}

* Limiters and their wire loads, as in eldrix
xlimiter_a in_a limited_a limiter 0 limiter
xlimiter_b in_b limited_b limiter 0 limiter
cw_in_a in_a 0 20f
cw_in_b in_b 0 20f
cw_limited_a limited_a 0 10f
cw_limited_b limited_b 0 10f

* The core's blocks, wired as in core. A's trim is tied to 10000.
xtrim_a limited_a delayed_a centre_a 0 0 0 0 trim trim 0 trim_delay
xtrim_b limited_b delayed_b centre_b t0 t1 t2 t3 t4 trim 0 trim_delay
xcentre centre_b 0 cap_cmim w=8.15u l=8.15u
xdrive_a delayed_a gate_n_a gate_p_a drive_a 0 output_drive
xdrive_b delayed_b gate_n_b gate_p_b drive_b 0 output_drive
xswitch_a gate_n_a gate_p_a out_a switch_a 0 output_switch
xswitch_b gate_n_b gate_p_b out_b switch_b 0 output_switch
* detector stopped, as once calibration is done
xdetector out_a out_b detector early detector 0 phase_detector

* Combiner and load. The sensing sources read the current into each combiner input.
vsense_a out_a combiner_a 0
vsense_b out_b combiner_b 0
xcombiner combiner_a combiner_b rf 0 combiner
rload rf 0 50

* The DC blocks and the limiters' inputs start at their mean, as in fixed_code.inc
.ic v(xcombiner.ma)={vdd/2} v(xcombiner.mb)={vdd/2} v(xcombiner.da)={vdd/2} v(xcombiner.db)={vdd/2}
+ v(xcombiner.mca)={vdd/2} v(xcombiner.mcb)={vdd/2} v(in_a)={vdd/2} v(in_b)={vdd/2}

* With trapezoidal integration fast_cold stopped 75 fs into the run (timestep too small at out_a).
.option method=gear
.save v(out_a) v(out_b) v(rf) i(vsense_a) i(vsense_b) i(vdrive_a) i(vdrive_b) i(vswitch_a)
+ i(vswitch_b) i(vtrim) i(vdetector) i(vlimiter)

.csparam carrier={freq}
.csparam supply={vdd}
.csparam theta90_end={theta90_end}
.csparam theta30_end={theta30_end}
.csparam trim_code={code}
.csparam carrier_lag={lag30}
.control
set wr_singlescale
set wr_vecnames
tran 2p $&theta30_end
wrdata waves.dat v(out_a) v(out_b) v(rf) i(vsense_a) i(vsense_b) i(vdrive_a) i(vdrive_b) i(vswitch_a) i(vswitch_b) i(vtrim) i(vdetector) i(vlimiter)
echo "freq $&carrier" > windows.txt
echo "vdd $&supply" >> windows.txt
echo "code $&trim_code" >> windows.txt
echo "lag30 $&carrier_lag" >> windows.txt
echo "theta90_end $&theta90_end" >> windows.txt
echo "theta30_end $&theta30_end" >> windows.txt
.endc
.end
