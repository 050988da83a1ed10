phase_detector: balance point, decision time and power
.include ../cells/phase_detector.spice

.param skew=0 period='1/2.45e9' edge=30p start=100p

* supplies
vcarrier vdd 0 {vdd}
vdetector vpd 0 {vdd}

* carriers behind the output switches, B delayed by skew (ps)
vsa sa 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vsb sb 0 pulse(0 {vdd} {start+skew*1p} {edge} {edge} {period/2-edge} {period})
rsa sa a 3
rsb sb b 3

* combiner input, estimated as 1 pF
cla a 0 1p
clb b 0 1p

* detector, with ammeters on its inputs
vma a ain 0
vmb b bin 0
xdut ain bin 0 early vpd 0 phase_detector

* calibration logic input buffer and its flop
xbuffer sampled early vdd 0 sg13g2_buf_1
cflop sampled 0 2f

* Start the filter nodes at their mean level, so the six periods are enough to settle.
.ic v(xdut.f1a)={vdd/2} v(xdut.f1b)={vdd/2} v(xdut.f2a)={vdd/2} v(xdut.f2b)={vdd/2} v(early)=0

.control
save v(vpd) v(early) v(ain) v(xdut.clock) v(xdut.oa) v(xdut.ob) i(vdetector) v(bin) i(vma) i(vmb)
let period = 1/2.45e9
let stop = 100p + 6*period
let now = stop - 20p
let from = stop - 4*period

* Every vector of the loops is made here, before the first tran. One made later belongs
* to that run's plot and is gone after the next tran.
let low = -10
let high = 30
let steps = 0
let middle = 0
let balance = 0
let half = 0.6
let decision = 0
let side = -1
let trial = 0
let delay = 0

* bisection for the skew at which early flips
while steps < 10
  let middle = (low + high)/2
  alterparam skew = $&middle
  reset
  tran 0.2p $&stop
  let half = v(vpd)[0]/2
  meas tran early_now find v(early) at=$&now
  if early_now > half
    let low = middle
  else
    let high = middle
  end
  let steps = steps + 1
end
let balance = (low + high)/2
echo "balance_ps = $&balance"

* decision with 1 ps on either side of the balance
while side < 2
  let trial = balance + side
  alterparam skew = $&trial
  reset
  tran 0.2p $&stop
  let half = v(vpd)[0]/2
  meas tran clock_edge when v(xdut.clock)=$&half rise=5
  meas tran early_last find v(early) at=$&now
  if early_last > half
    meas tran output_edge when v(xdut.ob)=$&half fall=1 td=$&clock_edge
  else
    meas tran output_edge when v(xdut.oa)=$&half fall=1 td=$&clock_edge
  end
  let delay = (output_edge - clock_edge)*1e12
  if delay > decision
    let decision = delay
  end
  if side < 0 & early_last < half
    echo "warning: early is low 1 ps before the balance"
  end
  if side > 0 & early_last > half
    echo "warning: early is high 1 ps after the balance"
  end
  let side = side + 2
end
echo "decision_ps = $&decision"

* power of the last run, over four carrier periods
meas tran supply_current avg i(vdetector) from=$&from to=$&stop
let inflow = v(ain)*i(vma) + v(bin)*i(vmb)
meas tran input_power avg inflow from=$&from to=$&stop
let supply_mw = -supply_current*v(vpd)[0]*1e3
let input_mw = input_power*1e3
echo "pd_power_mw = $&supply_mw"
echo "pd_input_mw = $&input_mw"

.endc
