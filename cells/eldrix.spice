* eldrix analog top: limiters and core
.subckt eldrix in_a in_b out_a out_b t0 t1 t2 t3 t4 stop early vdd vss
xlimiter_a in_a limited_a vdd vss limiter
xlimiter_b in_b limited_b vdd vss limiter
xcore limited_a limited_b out_a out_b t0 t1 t2 t3 t4 stop early vdd vss core

* wire loads
cw_in_a in_a vss 20f
cw_in_b in_b vss 20f
cw_limited_a limited_a vss 10f
cw_limited_b limited_b vss 10f
.ends eldrix
