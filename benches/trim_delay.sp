trim_delay: delay against code, window, monotonicity and power
.include ../cells/trim_delay.spice
.include ../cells/output_stage.spice

* supplies, the trim cell under power measurement and the loads on their own sources
vdd vdd 0 {vdd}
vtrim vdd_trim 0 {vdd}
vload vdd_load 0 {vdd}

* carrier, 50 ohm and 30 ps edges
vcarrier carrier 0 pulse(0 {vdd} 0 30p 30p 174.1p 408.2p)

* One cell per code, each driven by its own limiter and loaded by an output stage.
* Code 16 (10000) runs from vdd_trim for the power figure.
rs0 carrier in0 50
xlimiter0 in0 a0 vdd 0 limiter
xtrim0 a0 o0 ctr0 0 0 0 0 0 vdd 0 trim_delay
xload0 o0 load0 vdd_load 0 output_stage
rs1 carrier in1 50
xlimiter1 in1 a1 vdd 0 limiter
xtrim1 a1 o1 ctr1 vdd 0 0 0 0 vdd 0 trim_delay
xload1 o1 load1 vdd_load 0 output_stage
rs2 carrier in2 50
xlimiter2 in2 a2 vdd 0 limiter
xtrim2 a2 o2 ctr2 0 vdd 0 0 0 vdd 0 trim_delay
xload2 o2 load2 vdd_load 0 output_stage
rs3 carrier in3 50
xlimiter3 in3 a3 vdd 0 limiter
xtrim3 a3 o3 ctr3 vdd vdd 0 0 0 vdd 0 trim_delay
xload3 o3 load3 vdd_load 0 output_stage
rs4 carrier in4 50
xlimiter4 in4 a4 vdd 0 limiter
xtrim4 a4 o4 ctr4 0 0 vdd 0 0 vdd 0 trim_delay
xload4 o4 load4 vdd_load 0 output_stage
rs5 carrier in5 50
xlimiter5 in5 a5 vdd 0 limiter
xtrim5 a5 o5 ctr5 vdd 0 vdd 0 0 vdd 0 trim_delay
xload5 o5 load5 vdd_load 0 output_stage
rs6 carrier in6 50
xlimiter6 in6 a6 vdd 0 limiter
xtrim6 a6 o6 ctr6 0 vdd vdd 0 0 vdd 0 trim_delay
xload6 o6 load6 vdd_load 0 output_stage
rs7 carrier in7 50
xlimiter7 in7 a7 vdd 0 limiter
xtrim7 a7 o7 ctr7 vdd vdd vdd 0 0 vdd 0 trim_delay
xload7 o7 load7 vdd_load 0 output_stage
rs8 carrier in8 50
xlimiter8 in8 a8 vdd 0 limiter
xtrim8 a8 o8 ctr8 0 0 0 vdd 0 vdd 0 trim_delay
xload8 o8 load8 vdd_load 0 output_stage
rs9 carrier in9 50
xlimiter9 in9 a9 vdd 0 limiter
xtrim9 a9 o9 ctr9 vdd 0 0 vdd 0 vdd 0 trim_delay
xload9 o9 load9 vdd_load 0 output_stage
rs10 carrier in10 50
xlimiter10 in10 a10 vdd 0 limiter
xtrim10 a10 o10 ctr10 0 vdd 0 vdd 0 vdd 0 trim_delay
xload10 o10 load10 vdd_load 0 output_stage
rs11 carrier in11 50
xlimiter11 in11 a11 vdd 0 limiter
xtrim11 a11 o11 ctr11 vdd vdd 0 vdd 0 vdd 0 trim_delay
xload11 o11 load11 vdd_load 0 output_stage
rs12 carrier in12 50
xlimiter12 in12 a12 vdd 0 limiter
xtrim12 a12 o12 ctr12 0 0 vdd vdd 0 vdd 0 trim_delay
xload12 o12 load12 vdd_load 0 output_stage
rs13 carrier in13 50
xlimiter13 in13 a13 vdd 0 limiter
xtrim13 a13 o13 ctr13 vdd 0 vdd vdd 0 vdd 0 trim_delay
xload13 o13 load13 vdd_load 0 output_stage
rs14 carrier in14 50
xlimiter14 in14 a14 vdd 0 limiter
xtrim14 a14 o14 ctr14 0 vdd vdd vdd 0 vdd 0 trim_delay
xload14 o14 load14 vdd_load 0 output_stage
rs15 carrier in15 50
xlimiter15 in15 a15 vdd 0 limiter
xtrim15 a15 o15 ctr15 vdd vdd vdd vdd 0 vdd 0 trim_delay
xload15 o15 load15 vdd_load 0 output_stage
rs16 carrier in16 50
xlimiter16 in16 a16 vdd 0 limiter
xtrim16 a16 o16 ctr16 0 0 0 0 vdd vdd_trim 0 trim_delay
xload16 o16 load16 vdd_load 0 output_stage
rs17 carrier in17 50
xlimiter17 in17 a17 vdd 0 limiter
xtrim17 a17 o17 ctr17 vdd 0 0 0 vdd vdd 0 trim_delay
xload17 o17 load17 vdd_load 0 output_stage
rs18 carrier in18 50
xlimiter18 in18 a18 vdd 0 limiter
xtrim18 a18 o18 ctr18 0 vdd 0 0 vdd vdd 0 trim_delay
xload18 o18 load18 vdd_load 0 output_stage
rs19 carrier in19 50
xlimiter19 in19 a19 vdd 0 limiter
xtrim19 a19 o19 ctr19 vdd vdd 0 0 vdd vdd 0 trim_delay
xload19 o19 load19 vdd_load 0 output_stage
rs20 carrier in20 50
xlimiter20 in20 a20 vdd 0 limiter
xtrim20 a20 o20 ctr20 0 0 vdd 0 vdd vdd 0 trim_delay
xload20 o20 load20 vdd_load 0 output_stage
rs21 carrier in21 50
xlimiter21 in21 a21 vdd 0 limiter
xtrim21 a21 o21 ctr21 vdd 0 vdd 0 vdd vdd 0 trim_delay
xload21 o21 load21 vdd_load 0 output_stage
rs22 carrier in22 50
xlimiter22 in22 a22 vdd 0 limiter
xtrim22 a22 o22 ctr22 0 vdd vdd 0 vdd vdd 0 trim_delay
xload22 o22 load22 vdd_load 0 output_stage
rs23 carrier in23 50
xlimiter23 in23 a23 vdd 0 limiter
xtrim23 a23 o23 ctr23 vdd vdd vdd 0 vdd vdd 0 trim_delay
xload23 o23 load23 vdd_load 0 output_stage
rs24 carrier in24 50
xlimiter24 in24 a24 vdd 0 limiter
xtrim24 a24 o24 ctr24 0 0 0 vdd vdd vdd 0 trim_delay
xload24 o24 load24 vdd_load 0 output_stage
rs25 carrier in25 50
xlimiter25 in25 a25 vdd 0 limiter
xtrim25 a25 o25 ctr25 vdd 0 0 vdd vdd vdd 0 trim_delay
xload25 o25 load25 vdd_load 0 output_stage
rs26 carrier in26 50
xlimiter26 in26 a26 vdd 0 limiter
xtrim26 a26 o26 ctr26 0 vdd 0 vdd vdd vdd 0 trim_delay
xload26 o26 load26 vdd_load 0 output_stage
rs27 carrier in27 50
xlimiter27 in27 a27 vdd 0 limiter
xtrim27 a27 o27 ctr27 vdd vdd 0 vdd vdd vdd 0 trim_delay
xload27 o27 load27 vdd_load 0 output_stage
rs28 carrier in28 50
xlimiter28 in28 a28 vdd 0 limiter
xtrim28 a28 o28 ctr28 0 0 vdd vdd vdd vdd 0 trim_delay
xload28 o28 load28 vdd_load 0 output_stage
rs29 carrier in29 50
xlimiter29 in29 a29 vdd 0 limiter
xtrim29 a29 o29 ctr29 vdd 0 vdd vdd vdd vdd 0 trim_delay
xload29 o29 load29 vdd_load 0 output_stage
rs30 carrier in30 50
xlimiter30 in30 a30 vdd 0 limiter
xtrim30 a30 o30 ctr30 0 vdd vdd vdd vdd vdd 0 trim_delay
xload30 o30 load30 vdd_load 0 output_stage
rs31 carrier in31 50
xlimiter31 in31 a31 vdd 0 limiter
xtrim31 a31 o31 ctr31 vdd vdd vdd vdd vdd vdd 0 trim_delay
xload31 o31 load31 vdd_load 0 output_stage

* code 16 again with 20 fF on ctr, for the delay per fF of the centring cap
rs32 carrier in32 50
xlimiter32 in32 a32 vdd 0 limiter
xtrim32 a32 o32 ctr32 0 0 0 0 vdd vdd 0 trim_delay
xload32 o32 load32 vdd_load 0 output_stage
cctr32 ctr32 0 20f

.control
save v(a0) v(o0) v(a1) v(o1) v(a2) v(o2) v(a3) v(o3) v(a4) v(o4) v(a5) v(o5) v(a6) v(o6) v(a7) v(o7) v(a8) v(o8) v(a9) v(o9) v(a10) v(o10) v(a11) v(o11) v(a12) v(o12) v(a13) v(o13) v(a14) v(o14) v(a15) v(o15) v(a16) v(o16) v(a17) v(o17) v(a18) v(o18) v(a19) v(o19) v(a20) v(o20) v(a21) v(o21) v(a22) v(o22) v(a23) v(o23) v(a24) v(o24) v(a25) v(o25) v(a26) v(o26) v(a27) v(o27) v(a28) v(o28) v(a29) v(o29) v(a30) v(o30) v(a31) v(o31) v(a32) v(o32) v(vdd) i(vtrim)
tran 5p 4.6n

* threshold at half the supply
meas tran supply avg v(vdd) from=3n to=4n
let half = supply/2

* Delay of each cell, the mean of its rising and falling delays. A measure that
* fails leaves -1 behind and is counted.
let delay = vector(33)
let failed = 0
let k = 0
while k < 33
  let tin = -1
  let tout = -1
  meas tran tin when v(a$&k)=$&half rise=1 td=3.6n
  meas tran tout when v(o$&k)=$&half rise=1 td=$&tin
  if tin < 0 or tout < 0
    let failed = failed + 1
  end
  let rising = tout - tin
  let tin = -1
  let tout = -1
  meas tran tin when v(a$&k)=$&half fall=1 td=3.6n
  meas tran tout when v(o$&k)=$&half fall=1 td=$&tin
  if tin < 0 or tout < 0
    let failed = failed + 1
  end
  let falling = tout - tin
  let delay[k] = 1e12*(rising + falling)/2
  let k = k + 1
end

* power of the code 16 cell over two carrier periods
let itrim = 1
meas tran itrim avg i(vtrim) from=3.6738n to=4.4902n
if itrim > 0
  let failed = failed + 1
end

if failed > 0
  echo "failed measures: $&failed"
else
  let codes = delay[0,31]
  let steps = codes[1,31] - codes[0,30]
  let delay_min = vecmin(codes)
  let delay_max = vecmax(codes)
  let range = codes[31] - codes[0]
  let lsb = range/31
  let dnl = vecmax(abs(steps/lsb - 1))
  let smallest = vecmin(steps)
  let step_min = smallest/lsb
  let monotonic = 0
  if smallest > 0
    let monotonic = 1
  end
  let window_low = codes[0] - codes[16]
  let window_high = codes[31] - codes[16]
  let power = -itrim*supply*1000
  let ctr_slope = (delay[32] - delay[16])/20
  echo "delays_ps $&codes"
  echo "delay_min_ps = $&delay_min"
  echo "delay_max_ps = $&delay_max"
  echo "range_ps = $&range"
  echo "lsb_ps = $&lsb"
  echo "dnl_max_lsb = $&dnl"
  echo "step_min_lsb = $&step_min"
  echo "monotonic = $&monotonic"
  echo "window_low_ps = $&window_low"
  echo "window_high_ps = $&window_high"
  echo "trim_power_mw = $&power"
  echo "ctr_delay_ps_per_ff = $&ctr_slope"
end
.endc

.end
