model block run: the whole stage at code 16, with its combiner and load
* The model bench puts theta and stop ahead of this line.
.param freq=2.45e9 edge=37.5e-12

.func fraction(x) {x - floor(x)}
.func trapezoid(x) {max(0, min(1, min(fraction(x) / (edge * freq), (0.5 + edge * freq - fraction(x)) / (edge * freq))))}
bcarrier_a source_a 0 v = {vdd} * trapezoid(freq * time)
bcarrier_b source_b 0 v = {vdd} * trapezoid(freq * time - (180 - 2 * theta) / 360)
rsource_a source_a in_a 50
rsource_b source_b in_b 50
vdd vdd 0 {vdd}

* code 16
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}

* detector stopped, as once calibration is done
xstage in_a in_b out_a out_b t0 t1 t2 t3 t4 vdd early vdd 0 eldrix
xcombiner out_a out_b rf 0 combiner
rload rf 0 50

* The DC blocks and the limiters' inputs start at their mean, as long after the carriers start
.ic v(xcombiner.ma)={vdd/2} v(xcombiner.mb)={vdd/2} v(xcombiner.da)={vdd/2} v(xcombiner.db)={vdd/2}
+ v(xcombiner.mca)={vdd/2} v(xcombiner.mcb)={vdd/2} v(in_a)={vdd/2} v(in_b)={vdd/2}

.save v(rf) v(out_a) v(out_b) i(vdd)
.csparam stop={stop}
* The transients run at reltol 1e-3 with steps of at most 4 ps, in about 60% of the time of
* reltol 1e-4 and 2 ps. The model's agreement and smallest trim step moved by 0.001 dB and
* 0.0004 LSB, the fitted edges by 1.3% and every other fitted figure by under 0.1% (model
* bench, typical and slow_hot).
.option reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
tran 4p $&stop
wrdata stage.dat v(rf) v(out_a) v(out_b) i(vdd)
.endc
.end
