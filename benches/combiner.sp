combiner: section match, net susceptance at the output nodes, loss at theta = 90 and 30

.param freq=2.45e9

* Each output node carries, besides the combiner:
*   the output stage's own capacitance, the mean of its two held states from the
*   output_stage bench at typical (switch drains, off-switch overlap, cell wiring),
*   60 fF of core wiring, as cw_out_a and cw_out_b in cells/core.spice,
*   30 fF for the phase detector, whose first filter (1 kohm into 65 fF) draws
*   about 0.5 + j0.5 mS at 2.45 GHz.
.param c_stage=729f c_wiring=60f c_detector=30f

* Ideal sources at both nodes, so the node voltages are set exactly
va a 0 dc 0 ac 1
vb b 0 dc 0 ac 0
cstage_a a 0 {c_stage}
cwiring_a a 0 {c_wiring}
cdetector_a a 0 {c_detector}
cstage_b b 0 {c_stage}
cwiring_b b 0 {c_wiring}
cdetector_b b 0 {c_detector}

xdut a b rf 0 combiner
rload rf 0 50

* DC: a at 0 V and b at vdd through 3 ohm, as with the carriers stopped
vdca dca 0 0
vdcb dcb 0 {vdd}
rdca dca ta 3
rdcb dcb tb 3
xdc ta tb rfdc 0 combiner
rloaddc rfdc 0 50

.control
op
let dc_a_to_b_ua = abs(i(vdcb))*1e6
echo "dc_a_to_b_ua = $&dc_a_to_b_ua"

* a alone, then b alone: transfer of each section to rf, and |Y12|
ac lin 1 2.45g 2.45g
let transfer_a = v(rf)
let y21 = -i(vb)
alter va acmag = 0
alter vb acmag = 1
ac lin 1 2.45g 2.45g
let transfer_b = v(rf)
let section_gain_ratio = mag(ac1.transfer_a/transfer_b)
let section_phase_diff_deg = 180/pi*cph(ac1.transfer_a/transfer_b)
let y21_ms = mag(ac1.y21)*1e3
echo "section_gain_ratio = $&section_gain_ratio"
echo "section_phase_diff_deg = $&section_phase_diff_deg"
echo "transfer_admittance_ms = $&y21_ms"

* theta = 90: both nodes in phase
alter va acmag = 1
ac lin 1 2.45g 2.45g
let ya = -i(va)
let yb = -i(vb)/v(b)
let b90_a_ms = imag(ya)*1e3
let b90_b_ms = imag(yb)*1e3
let pin = (real(ya) + real(yb))/2
let pout = mag(v(rf))^2/100
let loss90_db = 10*log10(pin/pout)
echo "net_susceptance_a_ms = $&b90_a_ms"
echo "net_susceptance_b_ms = $&b90_b_ms"
echo "loss90_db = $&loss90_db"

* theta = 30: B lags A by 120 degrees. The legs are tuned so that both nodes see
* no susceptance here, which leaves the net susceptance at theta = 90 equal to the
* reactive part of the lossy sections' transfer.
alter vb acphase = -120
ac lin 1 2.45g 2.45g
let ya = -i(va)
let yb = -i(vb)/v(b)
let b30_a_ms = imag(ya)*1e3
let b30_b_ms = imag(yb)*1e3
let pin = (real(ya) + real(yb))/2
let pout = mag(v(rf))^2/100
let loss30_db = 10*log10(pin/pout)
echo "residual_susceptance30_a_ms = $&b30_a_ms"
echo "residual_susceptance30_b_ms = $&b30_b_ms"
echo "loss30_db = $&loss30_db"
.endc

.end
