model block run: the combiner's two-port at out_a and out_b, with rf into 50 ohm
.param freq=2.45e9

* one copy driven from each side, the other side held at ground
vport_aa a_a 0 dc 0 ac 1
vport_ab b_a 0 dc 0 ac 0
xcombiner_a a_a b_a rf_a 0 combiner
rload_a rf_a 0 50
vport_ba a_b 0 dc 0 ac 0
vport_bb b_b 0 dc 0 ac 1
xcombiner_b a_b b_b rf_b 0 combiner
rload_b rf_b 0 50

.csparam freq={freq}
.control
ac lin 1 $&freq $&freq
* currents into the combiner, hence the signs
let y11 = -i(vport_aa)
let y21 = -i(vport_ab)
let y12 = -i(vport_ba)
let y22 = -i(vport_bb)
let ta = v(rf_a)
let tb = v(rf_b)
let y11_re = real(y11)
let y11_im = imag(y11)
let y12_re = real(y12)
let y12_im = imag(y12)
let y21_re = real(y21)
let y21_im = imag(y21)
let y22_re = real(y22)
let y22_im = imag(y22)
let ta_re = real(ta)
let ta_im = imag(ta)
let tb_re = real(tb)
let tb_im = imag(tb)
echo "y11 $&y11_re $&y11_im" > combiner.txt
echo "y12 $&y12_re $&y12_im" >> combiner.txt
echo "y21 $&y21_re $&y21_im" >> combiner.txt
echo "y22 $&y22_re $&y22_im" >> combiner.txt
echo "ta $&ta_re $&ta_im" >> combiner.txt
echo "tb $&tb_re $&tb_im" >> combiner.txt
.endc
.end
