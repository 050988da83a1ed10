* eldrix null code at theta = 0 and alignment code at theta = 90, trim fixed, no logic
.include ../cells/core.spice
.include ../cells/eldrix.spice

.param skew=0 code=16
.param freq=2.45e9 edge=37.5e-12
.param theta0_start=8n stop=15n

vdd vdd 0 {vdd}

* carriers, B delayed by skew, then stepped from theta = 90 to theta = 0
.func fraction(x) {x - floor(x)}
.func trapezoid(x) {max(0, min(1, min(fraction(x) / (edge * freq), (0.5 + edge * freq - fraction(x)) / (edge * freq))))}
.func ramp(x) {max(0, min(1, x / 1n))}
bcarrier_a source_a 0 v = {vdd} * trapezoid(freq * time)
bcarrier_b source_b 0 v = {vdd} * trapezoid(freq * (time - {skew}) - 0.5 * ramp(time - theta0_start))
rsource_a source_a in_a 50
rsource_b source_b in_b 50

* trim bits of code
.func bit(k) {floor(code / 2 ** k) - 2 * floor(code / 2 ** (k + 1))}
vt0 t0 0 {vdd * bit(0)}
vt1 t1 0 {vdd * bit(1)}
vt2 t2 0 {vdd * bit(2)}
vt3 t3 0 {vdd * bit(3)}
vt4 t4 0 {vdd * bit(4)}

xstage in_a in_b out_a out_b t0 t1 t2 t3 t4 early vdd 0 eldrix
xcombiner out_a out_b rf 0 combiner
rload rf 0 50

* The DC blocks and the limiters' inputs start at their mean, so the stage settles within the
* first window. From zero the limiters held the branches still for about 3 ns at the slow corners.
.ic v(xcombiner.ma)={vdd/2} v(xcombiner.mb)={vdd/2} v(xcombiner.da)={vdd/2} v(xcombiner.db)={vdd/2}
+ v(xcombiner.mca)={vdd/2} v(xcombiner.mcb)={vdd/2} v(in_a)={vdd/2} v(in_b)={vdd/2}

.save v(rf) v(out_a) v(out_b)

.csparam theta90_end={theta0_start}
.csparam theta0_end={stop}
.csparam carrier={freq}
.control
set wr_singlescale
set wr_vecnames
echo "freq $&carrier" > windows.txt
echo "theta90_end $&theta90_end" >> windows.txt
echo "theta0_end $&theta0_end" >> windows.txt

* three codes across the range
let codes = vector(3)
let codes[0] = 4
let codes[1] = 16
let codes[2] = 28
let k = 0
while k < 3
  let now = codes[k]
  alterparam code = $&now
  reset
  tran 2p $&theta0_end
  wrdata waves{$&k}.dat v(rf) v(out_a) v(out_b)
  echo "code$&k $&now" >> windows.txt
  let k = k + 1
end
.endc
.end
