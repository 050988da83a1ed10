model block run: the core with its outputs open, B's code stepped through every value
.param freq=2.45e9 edge=37.5e-12 theta=90
.include carriers.inc

* The model bench puts the code steps (vt0 to vt4) and stop ahead of this line.

.save v(out_a) v(out_b) i(vdd) i(vlimiter)
.control
set wr_singlescale
set wr_vecnames
tran 2p $&stop
wrdata open.dat v(out_a) v(out_b) i(vdd) i(vlimiter)
.endc
.end
