model block run: the core with its outputs open, B's code stepped through every value
.param freq=2.45e9 edge=37.5e-12 theta=90
.include carriers.inc

* The model bench puts the code steps (vt0 to vt4) and stop ahead of this line.

.save v(out_a) v(out_b) i(vdd) i(vlimiter)
* The transients run at reltol 1e-3 with steps of at most 4 ps, in about 60% of the time of
* reltol 1e-4 and 2 ps. The model's agreement and smallest trim step moved by 0.001 dB and
* 0.0004 LSB, the fitted edges by 1.3% and every other fitted figure by under 0.1% (model
* bench, typical and slow_hot).
.option reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
tran 4p $&stop
wrdata open.dat v(out_a) v(out_b) i(vdd) i(vlimiter)
.endc
.end
