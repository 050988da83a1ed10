* eldrix null code at theta = 0 and alignment code at theta = 90, trim fixed, no logic
.param skew=0 code=16
.param freq=2.45e9 edge=37.5e-12
.param theta0_start=8n stop=15n

.include fixed_code.inc

* carrier B, delayed by skew, then stepped from theta = 90 to theta = 0
.func ramp(x) {max(0, min(1, x / 1n))}
bcarrier_b source_b 0 v = {vdd} * trapezoid(freq * (time - {skew}) - 0.5 * ramp(time - theta0_start))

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
