* eldrix core: both trim cells, both output stages and the phase detector
.subckt core in_a in_b out_a out_b t0 t1 t2 t3 t4 stop early vdd vss

* branch A, trim tied to mid-code 10000
xtrim_a in_a delayed_a centre_a vss vss vss vss vdd vdd vss trim_delay
xout_a delayed_a out_a vdd vss output_stage

* branch B, trimmed by the calibration
xtrim_b in_b delayed_b centre_b t0 t1 t2 t3 t4 vdd vss trim_delay
xout_b delayed_b out_b vdd vss output_stage

* Window centring. About 100 fF on B's first driver puts the theta = 0 null at codes 11.7,
* 17.6, 21.3 and 11.5 on the schematic (typical, slow_hot, slow_cold, fast_cold; null bench),
* where +-8 ps of skew stays inside the window at every corner. B leads A more at the slow corners
* than any delay element here tracks, so the slow corners sit high in the window and fast_cold
* low. The extracted core puts the null at 17.7, 27.8, 31.5 and 15.6 with a smaller step, and
* -8 ps no longer fits at the slow corners.
xcentre centre_b vss cap_cmim w=8.15u l=8.15u

xdetector out_a out_b stop early vdd vss phase_detector

.ends core
