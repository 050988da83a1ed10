* eldrix with its combiner and load at a fixed trim code, carrier A and both 50 ohm sources.
* The including deck defines code, freq, edge and carrier B (bcarrier_b into source_b).
.include ../cells/core.spice
.include ../cells/eldrix.spice

vdd vdd 0 {vdd}

* carrier A, a trapezoid of its own phase
.func fraction(x) {x - floor(x)}
.func trapezoid(x) {max(0, min(1, min(fraction(x) / (edge * freq), (0.5 + edge * freq - fraction(x)) / (edge * freq))))}
bcarrier_a source_a 0 v = {vdd} * trapezoid(freq * time)
rsource_a source_a in_a 50
rsource_b source_b in_b 50

* trim bits of code
.func bit(k) {floor(code / 2 ** k) - 2 * floor(code / 2 ** (k + 1))}
vt0 t0 0 {vdd * bit(0)}
vt1 t1 0 {vdd * bit(1)}
vt2 t2 0 {vdd * bit(2)}
vt3 t3 0 {vdd * bit(3)}
vt4 t4 0 {vdd * bit(4)}

* detector running
xstage in_a in_b out_a out_b t0 t1 t2 t3 t4 0 early vdd 0 eldrix
xcombiner out_a out_b rf 0 combiner
rload rf 0 50

* The DC blocks and the limiters' inputs start at their mean, as long after the carriers start.
* From zero the limiters held the branches still for about 3 ns at the slow corners.
.ic v(xcombiner.ma)={vdd/2} v(xcombiner.mb)={vdd/2} v(xcombiner.da)={vdd/2} v(xcombiner.db)={vdd/2}
+ v(xcombiner.mca)={vdd/2} v(xcombiner.mcb)={vdd/2} v(in_a)={vdd/2} v(in_b)={vdd/2}
