detector_follow: does the detector's flag follow a large skew in the whole stage, from either start

* The whole stage at theta = 90 and a fixed trim code, no logic, with B delayed by skew (ps). At
* -30 ps (B early) early must stay high, and at +30 ps low, whichever state the detector's SR
* latch starts in.
.param skew=-30 code=16 early_start=1
.param freq=2.45e9 edge=37.5e-12

.include fixed_code.inc
.ic v(early)={early_start}

* carrier B, in phase with A as while calibrating
bcarrier_b source_b 0 v = {vdd} * trapezoid(freq * (time - skew * 1e-12))

* logic input buffer and its flop
xbuffer sampled early vdd 0 sg13g2_buf_1
cflop sampled 0 2f

.csparam carrier={freq}
.csparam supply={vdd}
.csparam skew={skew}
.control
save v(early) v(out_a)
tran 4p 9n
let half = supply / 2
let period = 1 / carrier

* The detector is clocked by out_a. The window is the ten carrier periods that start eight
* periods after out_a first rises; a run in which out_a never rises, or that ends before the
* window does, gives no figure.
meas tran first_rise when v(out_a)=$&half rise=1
let from = first_rise + 8 * period
let to = from + 10 * period
let last = time[length(time) - 1]
if to > last
  echo "the window would end at $&to s, after the run"
else
  let high = v(early) gt half
  meas tran early_high avg high from=$&from to=$&to
  let early_high_pct = 100 * early_high
  if skew < 0
    let follow_pct = early_high_pct
  else
    let follow_pct = 100 - early_high_pct
  end
  echo "early_high_pct = $&early_high_pct"
  echo "follow_pct = $&follow_pct"
end
.endc
.end
