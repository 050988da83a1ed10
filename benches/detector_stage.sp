detector_stage: the detector's balance in the whole stage at theta = 90, trim fixed, no logic
.include ../cells/core.spice
.include ../cells/eldrix.spice

* B is delayed by skew (ps) at the fixed code. Higher codes delay B by one LSB each, so
* the balance at code 16 reads as a code by (16 * LSB - balance_ps) / LSB.
.param skew=0 code=16
.param freq=2.45e9 edge=37.5e-12

vdd vdd 0 {vdd}

* carriers in phase, as while calibrating
.func fraction(x) {x - floor(x)}
.func trapezoid(x) {max(0, min(1, min(fraction(x) / (edge * freq), (0.5 + edge * freq - fraction(x)) / (edge * freq))))}
bcarrier_a source_a 0 v = {vdd} * trapezoid(freq * time)
bcarrier_b source_b 0 v = {vdd} * trapezoid(freq * (time - skew * 1e-12))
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

* logic input buffer and its flop
xbuffer sampled early vdd 0 sg13g2_buf_1
cflop sampled 0 2f

* The DC blocks and the limiters' coupling caps start at their mean, as long after the carriers
* start. With the inputs at zero, the limiters held the branches still for about 3 ns at the slow
* corners, and the detector decided while its common mode was still moving.
.ic v(xcombiner.ma)={vdd/2} v(xcombiner.mb)={vdd/2} v(xcombiner.da)={vdd/2} v(xcombiner.db)={vdd/2}
+ v(xcombiner.mca)={vdd/2} v(xcombiner.mcb)={vdd/2} v(in_a)={vdd/2} v(in_b)={vdd/2}

.control
save v(early) v(vdd)
let low = -16
let high = 16
let steps = 0
let middle = 0
let half = 0.6
let early_now = 0
let failed = 0
let moved_low = 0
let moved_high = 0
let balance = 0

* Bisection of B's delay at which early flips. early is high while B is early.
while steps < 7
  let middle = (low + high)/2
  alterparam skew = $&middle
  reset
  tran 2p 6n
  let half = v(vdd)[0]/2
  let early_now = -1
  meas tran early_now find v(early) at=5.9n
  if early_now < 0 - half
    let failed = 1
  end
  echo "skew $&middle ps: early $&early_now"
  if early_now > half
    let low = middle
    let moved_low = 1
  else
    let high = middle
    let moved_high = 1
  end
  let steps = steps + 1
end

* A flip outside the range leaves one end where it started.
if failed = 0 & moved_low = 1 & moved_high = 1
  let balance = (low + high)/2
  echo "balance_ps = $&balance"
else
  echo "no flip between -16 and 16 ps"
end
.endc
.end
