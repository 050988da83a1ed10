model block run: the core with each output into a DC-blocked series R-L, code 16
* The model bench puts load, inductance and stop ahead of this line.
.param freq=2.45e9 edge=37.5e-12 theta=90
.include carriers.inc

* code 16
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}

* loads, their blocks starting at the node's mean
rload_a out_a series_a {load}
lload_a series_a block_a {inductance}
cblock_a block_a 0 100p
rload_b out_b series_b {load}
lload_b series_b block_b {inductance}
cblock_b block_b 0 100p
.ic v(block_a)={vdd/2} v(block_b)={vdd/2}

.save v(out_a) v(out_b) i(vdd)
.csparam stop={stop}
* The transients run at reltol 1e-3 with steps of at most 4 ps, in about 60% of the time of
* reltol 1e-4 and 2 ps. The model's agreement and smallest trim step moved by 0.001 dB and
* 0.0004 LSB, the fitted edges by 1.3% and every other fitted figure by under 0.1% (model
* bench, typical and slow_hot).
.option reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
tran 4p $&stop
wrdata loaded.dat v(out_a) v(out_b) i(vdd)
.endc
.end
