* Carriers from 50 ohm, each a trapezoid 30 ps from 10% to 90%; B lags A by 180 - 2 theta degrees
.func fraction(x) {x - floor(x)}
.func trapezoid(x) {max(0, min(1, min(fraction(x) / (edge * freq), (0.5 + edge * freq - fraction(x)) / (edge * freq))))}
bcarrier_a source_a 0 v = {vdd} * trapezoid(freq * time)
bcarrier_b source_b 0 v = {vdd} * trapezoid(freq * time - (180 - 2 * theta) / 360)
rsource_a source_a in_a 50
rsource_b source_b in_b 50

* Limiters on their own supply, so that their current is read apart from the core's
vlimiter vdd_limiter 0 {vdd}
xlimiter_a in_a limited_a vdd_limiter 0 limiter
xlimiter_b in_b limited_b vdd_limiter 0 limiter
cw_in_a in_a 0 20f
cw_in_b in_b 0 20f
cw_limited_a limited_a 0 10f
cw_limited_b limited_b 0 10f
vdd vdd 0 {vdd}
* detector stopped, as once calibration is done
xcore limited_a limited_b out_a out_b t0 t1 t2 t3 t4 vdd early vdd 0 core

* The limiters' inputs start at their mean, as long after the carriers start
.ic v(in_a)={vdd/2} v(in_b)={vdd/2}
