* eldrix output power and efficiency after calibration
.param theta=90 b_skew=0
.param measure_end=69n

* B lags A by 180 - 2 theta once calibration is done
.func offset_deg(t, done) {done * (180 - 2 * theta)}

.include stage.inc

* Reset falls at 0.3 ns, because the logic needs an edge to leave its unknown state.
* The carrier source follows done within 1 ns.
vreset reset_n 0 pwl(0 {vdd} 200p {vdd} 300p 0 {release} 0 {release + 100p} {vdd})
rdone done source_done 200
cdone source_done 0 1p

.save v(rf) i(vdd) v(done)

* ngspice runs a deck twice when it has both .meas cards and a .control
* section, so every measure is made in the control section.
.csparam measure_end={measure_end}
.csparam carrier={freq}
.csparam supply={vdd}
.control
set wr_singlescale
set wr_vecnames
tran 2p $&measure_end
meas tran done_at when v(done)=$&supply/2 rise=1
let settle_margin_ns = (measure_end - 10 / carrier - done_at) * 1e9
print settle_margin_ns
wrdata waves.dat v(rf) i(vdd)
echo "freq $&carrier" > windows.txt
echo "vdd $&supply" >> windows.txt
echo "measure_end $&measure_end" >> windows.txt
.endc
.end
