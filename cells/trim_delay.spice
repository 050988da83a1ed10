* Trim delay: two inverter-rppd-bank stages with the binary bank split between them

.subckt trim_delay in out ctr t0 t1 t2 t3 t4 vdd vss

* Each bit's units are split evenly over two stages, so each bank node swings over half the
* range. With the whole bank on one node it settled only to 3 tau in a half period at slow_hot
* and the step fell from 1.7 to 0.9 ps across the codes.

* first stage
* The drivers are wide so that the rppd sets most of each stage's resistance and the LSB
* follows rppd and MIM over corners (0.73 to 1.21 times typical).
xna ctr in vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xpa ctr in vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
* about 290 ohm a stage, for an LSB of 1.13 ps at typical
xr1 ctr bank1 vss rppd w=1u l=1.1u
xnm middle bank1 vss vss sg13_lv_nmos w=6u l=0.13u ng=4
xpm middle bank1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4

* second stage
xnb ctr2 middle vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xpb ctr2 middle vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
xr2 ctr2 bank2 vss rppd w=1u l=1.1u

* re-squaring inverter, drives the output stage
xno out bank2 vss vss sg13_lv_nmos w=6u l=0.13u ng=4
xpo out bank2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4

* Binary bank, 31 units at the minimum MIM area (1.30 um2). Every unit is its own instance with its own
* switch, so each draws its own mismatch.
* bank of stage 1
xc1_0_0 bank1 s1_0_0 cap_cmim w=1.15u l=1.15u
xs1_0_0 s1_0_0 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc1_1_0 bank1 s1_1_0 cap_cmim w=1.15u l=1.15u
xs1_1_0 s1_1_0 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc1_2_0 bank1 s1_2_0 cap_cmim w=1.15u l=1.15u
xs1_2_0 s1_2_0 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc1_2_1 bank1 s1_2_1 cap_cmim w=1.15u l=1.15u
xs1_2_1 s1_2_1 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc1_3_0 bank1 s1_3_0 cap_cmim w=1.15u l=1.15u
xs1_3_0 s1_3_0 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc1_3_1 bank1 s1_3_1 cap_cmim w=1.15u l=1.15u
xs1_3_1 s1_3_1 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc1_3_2 bank1 s1_3_2 cap_cmim w=1.15u l=1.15u
xs1_3_2 s1_3_2 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc1_3_3 bank1 s1_3_3 cap_cmim w=1.15u l=1.15u
xs1_3_3 s1_3_3 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc1_4_0 bank1 s1_4_0 cap_cmim w=1.15u l=1.15u
xs1_4_0 s1_4_0 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc1_4_1 bank1 s1_4_1 cap_cmim w=1.15u l=1.15u
xs1_4_1 s1_4_1 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc1_4_2 bank1 s1_4_2 cap_cmim w=1.15u l=1.15u
xs1_4_2 s1_4_2 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc1_4_3 bank1 s1_4_3 cap_cmim w=1.15u l=1.15u
xs1_4_3 s1_4_3 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc1_4_4 bank1 s1_4_4 cap_cmim w=1.15u l=1.15u
xs1_4_4 s1_4_4 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc1_4_5 bank1 s1_4_5 cap_cmim w=1.15u l=1.15u
xs1_4_5 s1_4_5 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc1_4_6 bank1 s1_4_6 cap_cmim w=1.15u l=1.15u
xs1_4_6 s1_4_6 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc1_4_7 bank1 s1_4_7 cap_cmim w=1.15u l=1.15u
xs1_4_7 s1_4_7 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* bank of stage 2
xc2_1_0 bank2 s2_1_0 cap_cmim w=1.15u l=1.15u
xs2_1_0 s2_1_0 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc2_2_0 bank2 s2_2_0 cap_cmim w=1.15u l=1.15u
xs2_2_0 s2_2_0 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc2_2_1 bank2 s2_2_1 cap_cmim w=1.15u l=1.15u
xs2_2_1 s2_2_1 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc2_3_0 bank2 s2_3_0 cap_cmim w=1.15u l=1.15u
xs2_3_0 s2_3_0 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc2_3_1 bank2 s2_3_1 cap_cmim w=1.15u l=1.15u
xs2_3_1 s2_3_1 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc2_3_2 bank2 s2_3_2 cap_cmim w=1.15u l=1.15u
xs2_3_2 s2_3_2 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc2_3_3 bank2 s2_3_3 cap_cmim w=1.15u l=1.15u
xs2_3_3 s2_3_3 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc2_4_0 bank2 s2_4_0 cap_cmim w=1.15u l=1.15u
xs2_4_0 s2_4_0 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc2_4_1 bank2 s2_4_1 cap_cmim w=1.15u l=1.15u
xs2_4_1 s2_4_1 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc2_4_2 bank2 s2_4_2 cap_cmim w=1.15u l=1.15u
xs2_4_2 s2_4_2 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc2_4_3 bank2 s2_4_3 cap_cmim w=1.15u l=1.15u
xs2_4_3 s2_4_3 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc2_4_4 bank2 s2_4_4 cap_cmim w=1.15u l=1.15u
xs2_4_4 s2_4_4 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc2_4_5 bank2 s2_4_5 cap_cmim w=1.15u l=1.15u
xs2_4_5 s2_4_5 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc2_4_6 bank2 s2_4_6 cap_cmim w=1.15u l=1.15u
xs2_4_6 s2_4_6 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc2_4_7 bank2 s2_4_7 cap_cmim w=1.15u l=1.15u
xs2_4_7 s2_4_7 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends trim_delay
