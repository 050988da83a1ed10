* Limiter: AC-coupled self-biased inverter and a squaring inverter

* Forward path. The feedback resistor sits in its own subcircuit so that the
* limiter testbench can open the loop there.
.subckt limiter_forward in bias mid out vdd vss

* coupling, about 150 fF
xcouple in bias cap_cmim w=10u l=10u

* self-biased inverter
xn1 mid bias vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp1 mid bias vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* squaring inverter, sized for the trim cell input
xn2 out mid vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xp2 out mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4

* estimated wire loads
cwbias bias vss 2f
cwmid mid vss 2f
cwout out vss 5f

.ends limiter_forward

* feedback resistor, about 10 kohm
.subckt limiter_feedback mid bias vss
xr mid bias vss rppd w=0.5u l=20u
.ends limiter_feedback

.subckt limiter in out vdd vss
xforward in bias mid out vdd vss limiter_forward
xfeedback mid bias vss limiter_feedback
.ends limiter
