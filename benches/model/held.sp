model block run: the core's output nodes with the stages held high and low, for their capacitance
.param freq=2.45e9

vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* code 16, the stages' inputs held at either rail, the detectors stopped
xcore_high high high out_ha out_hb 0 0 0 0 vdd vdd early_h vdd 0 core
xcore_low 0 0 out_la out_lb 0 0 0 0 vdd vdd early_l vdd 0 core

* a small signal into each node
iac_ha 0 out_ha dc 0 ac 1
iac_hb 0 out_hb dc 0 ac 1
iac_la 0 out_la dc 0 ac 1
iac_lb 0 out_lb dc 0 ac 1

.csparam freq={freq}
.control
ac lin 1 $&freq $&freq
let omega = 2 * pi * freq
let c_a = (imag(1 / v(out_ha)) + imag(1 / v(out_la))) / 2 / omega
let c_b = (imag(1 / v(out_hb)) + imag(1 / v(out_lb))) / 2 / omega
let r_a = 2 / (real(1 / v(out_ha)) + real(1 / v(out_la)))
let r_b = 2 / (real(1 / v(out_hb)) + real(1 / v(out_lb)))
echo "cnode_a $&c_a" > held.txt
echo "cnode_b $&c_b" >> held.txt
echo "ron_small_a $&r_a" >> held.txt
echo "ron_small_b $&r_b" >> held.txt
.endc
.end
