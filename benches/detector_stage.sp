detector_stage: the detector's balance in the whole stage at theta = 90, trim fixed, no logic

* B is delayed by skew (ps) at the fixed code. Higher codes delay B by one LSB each, so
* the balance at code 16 reads as a code by (16 * LSB + balance_ps) / LSB.
.param skew=0 code=16
.param freq=2.45e9 edge=37.5e-12

* the detector's SR latch starts with early high (1 V) or low (0 V)
.param early_start=1

.include fixed_code.inc
.ic v(early)={early_start}

* carrier B, in phase with A as while calibrating
bcarrier_b source_b 0 v = {vdd} * trapezoid(freq * (time - skew * 1e-12))

* logic input buffer and its flop
xbuffer sampled early vdd 0 sg13g2_buf_1
cflop sampled 0 2f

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
