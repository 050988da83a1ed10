* eldrix with its combiner, load, carriers and calibration logic
.include ../cells/core.spice
.include ../cells/eldrix.spice

.param freq=2.45e9 clock_period={1 / 153e6} edge=37.5e-12
* The including deck defines release, when reset is released, and the supply vdd.
.param first_edge={release + 0.5n}

* done rises on the tenth clock edge after release, and crosses half the supply about 1.1 ns
* after that edge. Benches stop a little after done_by plus their windows.
.param done_by={first_edge + 9 * clock_period + 1.5n}

* The whole stage runs at ngspice's default reltol with steps of at most 4 ps, in about half the
* time of reltol 1e-4 and 2 ps. Power, back-off, null and final code moved by at most 0.02 dB and
* no code (power and system benches at typical, slow_hot and fast_cold with +8 ps, extracted core).
* KLU gives the same figures to the last digit printed at typical and slow_hot, about 5% sooner.
.option reltol=1e-3 klu

* Time since the carrier source saw done, 1 V a ns. It starts as source_done, the done flag as the
* source sees it (which the deck defines), passes half the supply, and falls back to zero within
* about 0.1 ns once source_done falls.
.func source_high() {0.5 * (1 + tanh(50 * (v(source_done) - vdd / 2)))}
bsince_done 0 since_done i = 1m * source_high() - (1 - source_high()) * v(since_done) / 100
csince_done since_done 0 1p

* carriers
* Each is a trapezoid of its own phase, 30 ps from 10% to 90%. B lags A by offset_deg,
* which the deck defines as a function of the time since the source saw done, in seconds.
.func fraction(x) {x - floor(x)}
.func trapezoid(x) {max(0, min(1, min(fraction(x) / (edge * freq), (0.5 + edge * freq - fraction(x)) / (edge * freq))))}
bcarrier_a source_a 0 v = {vdd} * trapezoid(freq * time)
bcarrier_b source_b 0 v = {vdd} * trapezoid(freq * (time - b_skew) - offset_deg(v(since_done) * 1n) / 360)
rsource_a source_a in_a 50
rsource_b source_b in_b 50

xstage in_a in_b out_a out_b t0 t1 t2 t3 t4 detector_stop early vdd 0 eldrix
xcombiner out_a out_b rf 0 combiner
rload rf 0 50

* calibration logic, its first clock edge just after release
vclock clock 0 pulse(0 {vdd} {first_edge} 100p 100p {clock_period / 2 - 100p} {clock_period})
xbuffer_early early_logic early vdd 0 sg13g2_buf_1
ato_logic [clock reset_n early_logic] [clock_d reset_d early_d] to_logic
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=20p fall_delay=20p)
acalibration [clock_d reset_d early_d] [t4_d t3_d t2_d t1_d t0_d done_d] calibration
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/eldrix_cal.vvp"]
afrom_logic [t4_d t3_d t2_d t1_d t0_d done_d] [t4_logic t3_logic t2_logic t1_logic t0_logic done] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
xbuffer_t4 t4 t4_logic vdd 0 sg13g2_buf_1
xbuffer_t3 t3 t3_logic vdd 0 sg13g2_buf_1
xbuffer_t2 t2 t2_logic vdd 0 sg13g2_buf_1
xbuffer_t1 t1 t1_logic vdd 0 sg13g2_buf_1
xbuffer_t0 t0 t0_logic vdd 0 sg13g2_buf_1
* the detector stops once done is high
xbuffer_stop detector_stop done vdd 0 sg13g2_buf_1
