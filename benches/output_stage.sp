output_stage: switch resistance, drive and ideal-ramp gate power, non-overlap and node fundamentals into the peak load
.include ../cells/output_stage.spice

.param freq=2.45e9 period={1/freq} edge=30p tend=12n
.param c_wiring=60f c_detector=30f

* Supplies. Each branch's drive and switches (the two halves of output_stage) are fed
* apart, so the drive power is read directly from vdrive.
vsquare square 0 {vdd}
vdrive_a drive_a 0 {vdd}
vswitch_a switch_a 0 {vdd}
vdrive_b drive_b 0 {vdd}
vswitch_b switch_b 0 {vdd}
vheld held 0 {vdd}

* Carriers in phase (theta = 90) from 50 ohm with 30 ps edges, each squared by an
* inverter of the trim cell's size
vcarrier_a carrier_a 0 pulse({vdd} 0 100p {edge} {edge} {period/2 - edge} {period})
vcarrier_b carrier_b 0 pulse({vdd} 0 100p {edge} {edge} {period/2 - edge} {period})
rsource_a carrier_a square_in_a 50
rsource_b carrier_b square_in_b 50
xsquare_pa in_a square_in_a square square sg13_lv_pmos w=6u l=0.13u ng=2
xsquare_na in_a square_in_a 0 0 sg13_lv_nmos w=3u l=0.13u ng=2
xsquare_pb in_b square_in_b square square sg13_lv_pmos w=6u l=0.13u ng=2
xsquare_nb in_b square_in_b 0 0 sg13_lv_nmos w=3u l=0.13u ng=2
vinput_a in_a stage_in_a 0

* Both stages into the combiner and 50 ohm, with the core's wiring and the detector
* input on each node, so each sees its own peak branch load
xdrive_a stage_in_a gate_n_a gate_p_a drive_a 0 output_drive
xswitch_a gate_n_a gate_p_a out_a switch_a 0 output_switch
xdrive_b in_b gate_n_b gate_p_b drive_b 0 output_drive
xswitch_b gate_n_b gate_p_b out_b switch_b 0 output_switch
cwiring_a out_a 0 {c_wiring}
cwiring_b out_b 0 {c_wiring}
cdetector_a out_a 0 {c_detector}
cdetector_b out_b 0 {c_detector}
xcombiner out_a out_b rf 0 combiner
rload rf 0 50

* Held stages (the stage inverts): 10 mA forced through the conducting switch sets
* Ron, and a small signal at 2.45 GHz gives the stage's own node capacitance
xheld_n held out_n held 0 output_stage
iforce_n 0 out_n dc 10m ac 1
xheld_p 0 out_p held 0 output_stage
iforce_p out_p 0 dc 10m ac 1

* The peak branch loads for the ceiling: the combiner again, driven in phase by ideal
* sources, with the same wiring and detector load
vload_a load_a 0 dc 0 ac 1
vload_b load_b 0 dc 0 ac 1
cload_wiring_a load_a 0 {c_wiring}
cload_wiring_b load_b 0 {c_wiring}
cload_detector_a load_a 0 {c_detector}
cload_detector_b load_b 0 {c_detector}
xload load_a load_b load_rf 0 combiner
rload_copy load_rf 0 50

* Both branches' switches again, in phase, with every gate on an ideal 50 ps ramp from rail
* to rail and into a combiner of their own. A branch's two gates switch together, as the drive
* switches them. An ideal source returns on its falling edge what it gave on its rising one,
* so each gate's pull-up is a current source copying the ramp's current from a supply of its
* own while the ramp rises and stays high. That supply then gives the charge that a driver
* would draw from vdd.
.func pullup(t) {t - 100p - period * floor((t - 100p) / period) < period / 2 ? 1 : 0}
vramp_n_a ideal_n_a 0 pulse(0 {vdd} 100p 50p 50p {period/2 - 50p} {period})
vramp_p_a ideal_p_a 0 pulse(0 {vdd} 100p 50p 50p {period/2 - 50p} {period})
vramp_n_b ideal_n_b 0 pulse(0 {vdd} 100p 50p 50p {period/2 - 50p} {period})
vramp_p_b ideal_p_b 0 pulse(0 {vdd} 100p 50p 50p {period/2 - 50p} {period})
bpullup_n_a gate_supply_n_a 0 i = {-i(vramp_n_a) * pullup(time)}
bpullup_p_a gate_supply_p_a 0 i = {-i(vramp_p_a) * pullup(time)}
bpullup_n_b gate_supply_n_b 0 i = {-i(vramp_n_b) * pullup(time)}
bpullup_p_b gate_supply_p_b 0 i = {-i(vramp_p_b) * pullup(time)}
vgate_n_a gate_supply_n_a 0 {vdd}
vgate_p_a gate_supply_p_a 0 {vdd}
vgate_n_b gate_supply_n_b 0 {vdd}
vgate_p_b gate_supply_p_b 0 {vdd}
videal_switch ideal_switch 0 {vdd}
xideal_a ideal_n_a ideal_p_a ideal_out_a ideal_switch 0 output_switch
xideal_b ideal_n_b ideal_p_b ideal_out_b ideal_switch 0 output_switch
cideal_wiring_a ideal_out_a 0 {c_wiring}
cideal_wiring_b ideal_out_b 0 {c_wiring}
cideal_detector_a ideal_out_a 0 {c_detector}
cideal_detector_b ideal_out_b 0 {c_detector}
xideal_combiner ideal_out_a ideal_out_b ideal_rf 0 combiner
rideal_load ideal_rf 0 50

.csparam freq={freq}
.csparam supply={vdd}
.csparam period={period}
.csparam tend={tend}
.save v(out_a) v(out_b) v(rf) i(vdrive_a) i(vdrive_b) i(vswitch_a) i(vswitch_b) i(vinput_a)
+ v(gate_p_a) v(gate_n_a) v(gate_p_b) v(gate_n_b)
+ v(out_n) v(out_p) i(vload_a) i(vload_b)
+ i(vgate_n_a) i(vgate_p_a) i(vgate_n_b) i(vgate_p_b) i(videal_switch) v(ideal_rf)

.control
* Ron of each switch
op
let ron_n = v(out_n)/10m
let ron_p = (supply - v(out_p))/10m
echo "ron_n_ohm = $&ron_n"
echo "ron_p_ohm = $&ron_p"

* Node capacitance of the stage, mean of the two held states (iforce_p draws its
* signal out of out_p, hence the sign), and the load admittances
ac lin 1 2.45g 2.45g
let omega = 2*pi*freq
let c_low = imag(1/v(out_n))/omega
let c_high = imag(-1/v(out_p))/omega
let c_stage = (c_low + c_high)/2
let c_stage_ff = c_stage*1e15
echo "stage_capacitance_ff = $&c_stage_ff"

* Ceiling: the fundamental of an ideal square behind the mean switch resistance into
* the whole node load, |Z|/|Z + Ron|
let ron = (op1.ron_n + op1.ron_p)/2
let y_a = -i(vload_a) + j(omega*c_stage)
let y_b = -i(vload_b) + j(omega*c_stage)
let ceiling_a = mag(1/y_a)/mag(1/y_a + ron)
let ceiling_b = mag(1/y_b)/mag(1/y_b + ron)
let ceiling_a_r = real(ceiling_a)
let ceiling_b_r = real(ceiling_b)

tran 1p $&tend
let t_end = tend
let t_start = tend - 10*period
let omega = 2*pi*freq
let ideal = 2*supply/pi

* Drive and switch power of each branch over the last ten cycles. The charges start
* positive, which no supply delivering power can give.
let q_drive_a = 1
let q_drive_b = 1
let q_switch_a = 1
let q_switch_b = 1
meas tran q_drive_a integ i(vdrive_a) from=$&t_start to=$&t_end
meas tran q_drive_b integ i(vdrive_b) from=$&t_start to=$&t_end
meas tran q_switch_a integ i(vswitch_a) from=$&t_start to=$&t_end
meas tran q_switch_b integ i(vswitch_b) from=$&t_start to=$&t_end
if q_drive_a < 0 and q_drive_b < 0 and q_switch_a < 0 and q_switch_b < 0
  let to_mw = -supply/(10*period)*1e3
  let drive_a_mw = q_drive_a*to_mw
  let drive_b_mw = q_drive_b*to_mw
  let switch_a_mw = q_switch_a*to_mw
  let switch_b_mw = q_switch_b*to_mw
  echo "drive_a_mw = $&drive_a_mw"
  echo "drive_b_mw = $&drive_b_mw"
  echo "switch_a_mw = $&switch_a_mw"
  echo "switch_b_mw = $&switch_b_mw"
else
  echo "power measures failed"
end

* Gate power with ideal ramps, and the drive against it
let q_gate_n_a = 1
let q_gate_p_a = 1
let q_gate_n_b = 1
let q_gate_p_b = 1
meas tran q_gate_n_a integ i(vgate_n_a) from=$&t_start to=$&t_end
meas tran q_gate_p_a integ i(vgate_p_a) from=$&t_start to=$&t_end
meas tran q_gate_n_b integ i(vgate_n_b) from=$&t_start to=$&t_end
meas tran q_gate_p_b integ i(vgate_p_b) from=$&t_start to=$&t_end
if q_gate_n_a < 0 and q_gate_p_a < 0 and q_gate_n_b < 0 and q_gate_p_b < 0
  let to_mw = -supply/(10*period)*1e3
  let gate_a_mw = (q_gate_n_a + q_gate_p_a)*to_mw
  let gate_b_mw = (q_gate_n_b + q_gate_p_b)*to_mw
  let gate_n_pc = -q_gate_n_a/10*1e12
  let gate_p_pc = -q_gate_p_a/10*1e12
  echo "ideal_gate_a_mw = $&gate_a_mw"
  echo "ideal_gate_b_mw = $&gate_b_mw"
  echo "ideal_gate_n_pc = $&gate_n_pc"
  echo "ideal_gate_p_pc = $&gate_p_pc"
  if q_drive_a < 0 and q_drive_b < 0
    let drive_over_gate = (q_drive_a + q_drive_b)/(q_gate_n_a + q_gate_p_a + q_gate_n_b + q_gate_p_b)
    echo "drive_over_gate = $&drive_over_gate"
  else
    echo "drive over gate not computed: the drive measures failed"
  end
else
  echo "ideal gate measures failed"
end

* Switch power and output of the pair behind ideal ramps
let q_ideal_switch = 1
let ci = 1
let si = 1
meas tran q_ideal_switch integ i(videal_switch) from=$&t_start to=$&t_end
let cos_ideal = v(ideal_rf)*cos(omega*time)
let sin_ideal = v(ideal_rf)*sin(omega*time)
meas tran ci integ cos_ideal from=$&t_start to=$&t_end
meas tran si integ sin_ideal from=$&t_start to=$&t_end
if q_ideal_switch < 0 and abs(ci) + abs(si) < 1e-3
  let ideal_switch_mw = -q_ideal_switch*supply/(10*period)*1e3
  let ideal_rf_peak = 2/(10*period)*sqrt(ci^2 + si^2)
  let ideal_rf_dbm = 10*log10(ideal_rf_peak^2/100/1m)
  echo "ideal_switch_mw = $&ideal_switch_mw"
  echo "ideal_rf_dbm = $&ideal_rf_dbm"
else
  echo "ideal switch measures failed"
end

* Input capacitance: charge drawn from the squaring inverter per cycle
let charging = (i(vinput_a) + abs(i(vinput_a)))/2
let q_input = -1
meas tran q_input integ charging from=$&t_start to=$&t_end
if q_input > 0
  let input_ff = q_input/10/supply*1e15
  echo "input_capacitance_ff = $&input_ff"
else
  echo "input measure failed"
end

* Node fundamentals and the output, over the last ten cycles. Both inputs are in
* phase, so node B's lag behind node A is the timing that the load alone sets.
let cos_a = v(out_a)*cos(omega*time)
let sin_a = v(out_a)*sin(omega*time)
let cos_b = v(out_b)*cos(omega*time)
let sin_b = v(out_b)*sin(omega*time)
let cos_rf = v(rf)*cos(omega*time)
let sin_rf = v(rf)*sin(omega*time)
* The integrals start at 1 V s, far above any real one
let ca = 1
let sa = 1
let cb = 1
let sb = 1
let cr = 1
let sr = 1
meas tran ca integ cos_a from=$&t_start to=$&t_end
meas tran sa integ sin_a from=$&t_start to=$&t_end
meas tran cb integ cos_b from=$&t_start to=$&t_end
meas tran sb integ sin_b from=$&t_start to=$&t_end
meas tran cr integ cos_rf from=$&t_start to=$&t_end
meas tran sr integ sin_rf from=$&t_start to=$&t_end
let scale = 2/(10*period)
let node_a = scale*sqrt(ca^2 + sa^2)/ideal
let node_b = scale*sqrt(cb^2 + sb^2)/ideal
let rf_peak = scale*sqrt(cr^2 + sr^2)
let largest = abs(ca) + abs(sa) + abs(cb) + abs(sb) + abs(cr) + abs(sr)
if largest < 1e-3
  let rf_dbm = 10*log10(rf_peak^2/100/1m)
  echo "node_a_fraction = $&node_a"
  echo "ceiling_a_fraction = $&ac1.ceiling_a_r"
  echo "node_b_fraction = $&node_b"
  echo "ceiling_b_fraction = $&ac1.ceiling_b_r"
  echo "rf_dbm = $&rf_dbm"
  let phasor_a = ca - j(sa)
  let phasor_b = cb - j(sb)
  let lag_ps = cph(phasor_a/phasor_b)/omega*1e12
  echo "node_b_lag_ps = $&lag_ps"
else
  echo "fundamental measures failed"
end

* Non-overlap at the half-supply crossings of the switch gates: from gate_p rising
* (PMOS off) to gate_n rising (NMOS on), and from gate_n falling to gate_p falling.
* Negative means the switches overlap.
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
foreach branch a b
  let p_rise = -1
  let n_rise = -1
  let n_fall = -1
  let p_fall = -1
  meas tran p_rise when v(gate_p_{$branch})=$&half rise=1 from=$&t_start
  let before = p_rise - period/2
  meas tran n_rise when v(gate_n_{$branch})=$&half rise=1 from=$&before
  meas tran n_fall when v(gate_n_{$branch})=$&half fall=1 from=$&p_rise
  let before = n_fall - period/2
  meas tran p_fall when v(gate_p_{$branch})=$&half fall=1 from=$&before
  if p_rise > 0 and n_rise > 0 and n_fall > 0 and p_fall > 0
    let gap_rise = (n_rise - p_rise)*1e12
    let gap_fall = (p_fall - n_fall)*1e12
    echo "nonoverlap_rise_{$branch}_ps = $&gap_rise"
    echo "nonoverlap_fall_{$branch}_ps = $&gap_fall"
  else
    echo "non-overlap measures failed in branch $branch"
  end
end

* Gate edges of branch A, 10% to 90%
foreach gate p n
  let start10 = -1
  let end90 = -1
  let start90 = -1
  let end10 = -1
  meas tran start10 when v(gate_{$gate}_a)=$&low rise=1 from=$&t_start
  meas tran end90 when v(gate_{$gate}_a)=$&high rise=1 from=$&start10
  meas tran start90 when v(gate_{$gate}_a)=$&high fall=1 from=$&end90
  meas tran end10 when v(gate_{$gate}_a)=$&low fall=1 from=$&start90
  if start10 > 0 and end90 > 0 and start90 > 0 and end10 > 0
    let rise_ps = (end90 - start10)*1e12
    let fall_ps = (end10 - start90)*1e12
    echo "gate_{$gate}_rise_ps = $&rise_ps"
    echo "gate_{$gate}_fall_ps = $&fall_ps"
  else
    echo "gate_$gate does not swing from 10% to 90% of the supply"
  end
end
.endc

.end
