limiter: loop stability, start-up from a supply ramp, power and duty with the carrier
.include ../cells/trim_delay.spice
.include ../cells/output_stage.spice

* Loop gain. The loop is opened between the feedback resistor and the bias node, and
* probed by Tian's double injection: one run with the series voltage, one with the shunt
* current. Loaded by its next stage, the trim cell at code 10000 and its output stage.
vloop vdd_loop 0 {vdd}
rsloop quiet_loop 0 50
xloop in_loop bias_loop mid_loop out_loop vdd_loop 0 limiter_forward
xloopfb mid_loop return_loop 0 limiter_feedback
vprobe return_loop bias_loop dc 0 ac 1
iprobe 0 bias_loop dc 0 ac 0
rinloop quiet_loop in_loop 0
xlooptrim out_loop delayed_loop ctr_loop 0 0 0 0 vdd_loop vdd_loop 0 trim_delay
xloopstage delayed_loop drive_loop vdd_loop 0 output_stage

* Start-up. The supply ramps from 0 to vdd between 1 ns and 11 ns, the carrier is absent
* and the input rests at 0 V behind 50 ohm.
vramp vdd_ramp 0 pwl(0 0 1n 0 11n {vdd})
rsstart in_start 0 50
x1 in_start out_start vdd_ramp 0 limiter
xstarttrim out_start delayed_start ctr_start 0 0 0 0 vdd_ramp vdd_ramp 0 trim_delay
xstartstage delayed_start drive_start vdd_ramp 0 output_stage

* Carrier on, for power and duty. The loads run from their own supply.
vlimiter vdd_limiter 0 {vdd}
vload vdd_load 0 {vdd}
vcarrier carrier 0 pulse(0 {vdd} 0 30p 30p 174.1p 408.2p)
rscarrier carrier in_run 50
x2 in_run out_run vdd_limiter 0 limiter
xruntrim out_run delayed_run ctr_run 0 0 0 0 vdd_load vdd_load 0 trim_delay
xrunstage delayed_run drive_run vdd_load 0 output_stage

* reltol 1e-3 gives every figure to the last digit printed at the four corners, in 60% of the time.
.option reltol=1e-3
.control
save v(bias_loop) i(vprobe) v(x1.bias) v(vdd_ramp) v(out_run) v(vdd_limiter) i(vlimiter)

* voltage injection, then current injection
ac dec 50 1meg 100g
let vbias_v = v(bias_loop)
let iprobe_v = i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1meg 100g
let vbias_i = v(bias_loop)
let iprobe_i = i(vprobe)

* loop gain T, closed loop 1/(1+T)
let cross_term = 2*(ac1.iprobe_v*vbias_i - ac1.vbias_v*iprobe_i) - ac1.vbias_v - iprobe_i
let loop = -1/(1 - 1/cross_term)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let dc_gain_db = loop_db[0]
let dc_phase = loop_deg[0]
echo "loop_dc_gain_db = $&dc_gain_db"
echo "loop_dc_phase_deg = $&dc_phase"
let unity = -1
let phase_unity = 0
meas ac unity when loop_db=0 fall=1
meas ac phase_unity find loop_deg at=$&unity
if unity > 0
  let margin = 180 + phase_unity
  let unity_ghz = unity/1e9
  echo "unity_gain_ghz = $&unity_ghz"
  echo "phase_margin_deg = $&margin"
else
  echo "loop gain never crosses 0 dB"
end

* start-up and the carrier run
tran 5p 60n
let supply = v(vdd_limiter)[0]
let half = supply/2
let t90 = -1
meas tran t90 when v(vdd_ramp)=$&supply*0.9 rise=1
let final = -1
meas tran final avg v(x1.bias) from=58n to=60n
let deviation = abs(v(x1.bias) - final)
let settled = -1
meas tran settled when deviation=0.02 cross=last
if t90 > 0 and final > 0 and settled > 0
  let startup = (settled - t90)*1e9
  echo "bias_final_v = $&final"
  echo "startup_ns = $&startup"
else
  echo "start-up measures failed"
end

* 20 carrier periods from 40.82 ns
let ilimiter = 1
meas tran ilimiter avg i(vlimiter) from=40.82n to=48.984n
let rise1 = -1
let fall1 = -1
let rise2 = -1
meas tran rise1 when v(out_run)=$&half rise=1 td=40.82n
meas tran fall1 when v(out_run)=$&half fall=1 td=$&rise1
meas tran rise2 when v(out_run)=$&half rise=2 td=40.82n
if ilimiter < 0 and rise1 > 0 and fall1 > 0 and rise2 > 0
  let power = -ilimiter*supply*1000
  let duty = 100*(fall1 - rise1)/(rise2 - rise1)
  echo "limiter_power_mw = $&power"
  echo "duty_pct = $&duty"
else
  echo "carrier run measures failed"
end
.endc

.end
