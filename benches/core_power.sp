* eldrix core with its limiters, combiner and load at theta = 90, trim at a fixed code
.include ../cells/limiter.spice
.include ../cells/trim_delay.spice
.include ../cells/output_stage.spice
.include ../cells/phase_detector.spice
.include ../cells/combiner.spice
.include ../cells/core.spice

.param freq=2.45e9 edge=37.5e-12 theta=90 code=16
.param measure_end=12n

vdd vdd 0 {vdd}

* carriers in phase, each a trapezoid 30 ps from 10% to 90%, behind 50 ohm
.func fraction(x) {x - floor(x)}
.func trapezoid(x) {max(0, min(1, min(fraction(x) / (edge * freq), (0.5 + edge * freq - fraction(x)) / (edge * freq))))}
bcarrier_a source_a 0 v = {vdd} * trapezoid(freq * time)
bcarrier_b source_b 0 v = {vdd} * trapezoid(freq * time - (180 - 2 * {theta}) / 360)
rsource_a source_a in_a 50
rsource_b source_b in_b 50

xlimiter_a in_a limited_a vdd 0 limiter
xlimiter_b in_b limited_b vdd 0 limiter
* trim bits of code
.func bit(k) {floor(code / 2 ** k) - 2 * floor(code / 2 ** (k + 1))}
vt0 t0 0 {vdd * bit(0)}
vt1 t1 0 {vdd * bit(1)}
vt2 t2 0 {vdd * bit(2)}
vt3 t3 0 {vdd * bit(3)}
vt4 t4 0 {vdd * bit(4)}

* detector stopped, as once calibration is done
xcore limited_a limited_b out_a out_b t0 t1 t2 t3 t4 vdd early vdd 0 core
xcombiner out_a out_b rf 0 combiner
rload rf 0 50

.save v(rf) i(vdd)
.csparam measure_end={measure_end}
.csparam carrier={freq}
.csparam supply={vdd}
* reltol 1e-3 and steps of at most 4 ps, as in the whole-stage benches: the same output within
* 0.002 dB at typical and slow_hot.
.option reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
tran 4p $&measure_end
wrdata waves.dat v(rf) i(vdd)
echo "freq $&carrier" > windows.txt
echo "vdd $&supply" >> windows.txt
echo "measure_end $&measure_end" >> windows.txt
.endc
.end
