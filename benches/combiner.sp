* combiner: section transfers, compensation and loss at 2.45 GHz

* Switch-like sources, 3 ohm each; b rests at vdd for the DC check
vsa srca 0 dc 0 ac 1
rsa srca a 3
vsb srcb 0 dc {vdd} ac 0
rsb srcb b 3

xdut a b rf 0 combiner
rload rf 0 50

* Lossless reference: ideal T sections (38 ohm) and ideal +-0.030 S legs, same 3 ohm sources
vra srcra 0 dc 0 ac 1
rra srcra ra 3
vrb srcrb 0 dc 0 ac 1
rrb srcrb rb 3
lra1 ra rma 2.4685n
cra rma 0 1.7095p
lra2 rma rfref 2.4685n
lrb1 rb rmb 2.4685n
crb rmb 0 1.7095p
lrb2 rmb rfref 2.4685n
cca ra 0 1.9485p
lcb rb 0 2.1658n
rloadref rfref 0 50

.control
* DC: a at 0 V, b at vdd
op
let dc_a_to_b_ua = abs(i(vsb))*1e6
print dc_a_to_b_ua

* a driven, b held at 0 through its 3 ohm
ac lin 1 2.45g 2.45g
let va1 = v(a)
let vb1 = v(b)
let ia1 = (v(srca) - v(a))/3
let ib1 = (v(srcb) - v(b))/3
let vrf1 = v(rf)

* b driven, a held
alter vsa acmag = 0
alter vsb acmag = 1
ac lin 1 2.45g 2.45g
let va2 = v(a)
let vb2 = v(b)
let ia2 = (v(srca) - v(a))/3
let ib2 = (v(srcb) - v(b))/3
let vrf2 = v(rf)

* Transfers from a and from b with the other node at 0 V, and the port admittances,
* solved from both runs because the 3 ohm sources let each node move a little
let det = ac1.va1*vb2 - va2*ac1.vb1
let ha = (ac1.vrf1*vb2 - vrf2*ac1.vb1)/det
let hb = (ac1.va1*vrf2 - va2*ac1.vrf1)/det
let y11 = (ac1.ia1*vb2 - ia2*ac1.vb1)/det
let y12 = (ia2*ac1.va1 - ac1.ia1*va2)/det
let y21 = (ac1.ib1*vb2 - ib2*ac1.vb1)/det
let y22 = (ib2*ac1.va1 - ac1.ib1*va2)/det
let section_gain_ratio = mag(ha)/mag(hb)
let section_phase_diff_deg = ph(ha/hb)*180/pi
print section_gain_ratio section_phase_diff_deg

* Susceptance at each node with both nodes equal (theta = 90)
let bcomp_a_ms = imag(y11 + y12)*1e3
let bcomp_b_ms = imag(y22 + y21)*1e3
print bcomp_a_ms bcomp_b_ms

* Both sources in phase (theta = 90)
alter vsa acmag = 1
ac lin 1 2.45g 2.45g
let pout = mag(v(rf))^2/100
let pin = real(v(a)*conj(v(srca) - v(a)))/6 + real(v(b)*conj(v(srcb) - v(b)))/6
let loss_db = 20*log10(mag(v(rfref))/mag(v(rf)))
let dissipation_db = 10*log10(pin/pout)
print loss_db dissipation_db
.endc

.end
