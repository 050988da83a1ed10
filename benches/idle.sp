* eldrix supply power with the carriers stopped
.include ../cells/core.spice
.include ../cells/eldrix.spice

vdd vdd 0 {vdd}

* carriers stopped, sources resting low
vsource_a source_a 0 0
vsource_b source_b 0 0
rsource_a source_a in_a 50
rsource_b source_b in_b 50

* trim held at its reset code 10000, the detector not stopped
xstage in_a in_b out_a out_b 0 0 0 0 vdd 0 early vdd 0 eldrix
xcombiner out_a out_b rf 0 combiner
rload rf 0 50

.save i(vdd) v(out_a) v(out_b)
* Nothing switches, so the steps may be long: 100 ps gave the same figures as 10 ps in a tenth of
* the time (typical).
.tran 100p 40n
.meas tran idle_pdc_mw avg par('-i(vdd) * vdd * 1e3') from=30n to=40n
.meas tran out_a_v avg v(out_a) from=30n to=40n
.meas tran out_b_v avg v(out_b) from=30n to=40n
.end
