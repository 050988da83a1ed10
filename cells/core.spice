* eldrix core: both trim cells, both output stages and the phase detector
.subckt core in_a in_b out_a out_b t0 t1 t2 t3 t4 early vdd vss

* branch A, trim tied to mid-code 10000
xtrim_a in_a delayed_a centre_a vss vss vss vss vdd vdd vss trim_delay
xout_a delayed_a out_a vdd vss output_stage

* branch B, trimmed by the calibration
xtrim_b in_b delayed_b centre_b t0 t1 t2 t3 t4 vdd vss trim_delay
xout_b delayed_b out_b vdd vss output_stage

* window centring, puts the theta = 0 null near mid-code
xcentre centre_b vss cap_cmim w=7.4u l=7.4u

xdetector out_a out_b early vdd vss phase_detector

.ends core
