* Trim delay: inverter, rppd and a binary switched cap_cmim bank

.subckt trim_delay in out ctr t0 t1 t2 t3 t4 vdd vss

* driver
xna ctr in vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xpa ctr in vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4

* series resistor, one square
xr ctr bank vss rppd w=1u l=1u

* Binary bank. Every unit is its own instance with its own switch, so each draws its own
* mismatch. Units are at the minimum MIM width to keep the LSB small against the rppd.
* bit 0
xc0_0 bank s0_0 cap_cmim w=1.14u l=1.14u
xs0_0 s0_0 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* bit 1
xc1_0 bank s1_0 cap_cmim w=1.14u l=1.14u
xs1_0 s1_0 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc1_1 bank s1_1 cap_cmim w=1.14u l=1.14u
xs1_1 s1_1 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* bit 2
xc2_0 bank s2_0 cap_cmim w=1.14u l=1.14u
xs2_0 s2_0 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc2_1 bank s2_1 cap_cmim w=1.14u l=1.14u
xs2_1 s2_1 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc2_2 bank s2_2 cap_cmim w=1.14u l=1.14u
xs2_2 s2_2 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc2_3 bank s2_3 cap_cmim w=1.14u l=1.14u
xs2_3 s2_3 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* bit 3
xc3_0 bank s3_0 cap_cmim w=1.14u l=1.14u
xs3_0 s3_0 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc3_1 bank s3_1 cap_cmim w=1.14u l=1.14u
xs3_1 s3_1 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc3_2 bank s3_2 cap_cmim w=1.14u l=1.14u
xs3_2 s3_2 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc3_3 bank s3_3 cap_cmim w=1.14u l=1.14u
xs3_3 s3_3 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc3_4 bank s3_4 cap_cmim w=1.14u l=1.14u
xs3_4 s3_4 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc3_5 bank s3_5 cap_cmim w=1.14u l=1.14u
xs3_5 s3_5 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc3_6 bank s3_6 cap_cmim w=1.14u l=1.14u
xs3_6 s3_6 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc3_7 bank s3_7 cap_cmim w=1.14u l=1.14u
xs3_7 s3_7 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* bit 4
xc4_0 bank s4_0 cap_cmim w=1.14u l=1.14u
xs4_0 s4_0 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc4_1 bank s4_1 cap_cmim w=1.14u l=1.14u
xs4_1 s4_1 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc4_2 bank s4_2 cap_cmim w=1.14u l=1.14u
xs4_2 s4_2 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc4_3 bank s4_3 cap_cmim w=1.14u l=1.14u
xs4_3 s4_3 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc4_4 bank s4_4 cap_cmim w=1.14u l=1.14u
xs4_4 s4_4 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc4_5 bank s4_5 cap_cmim w=1.14u l=1.14u
xs4_5 s4_5 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc4_6 bank s4_6 cap_cmim w=1.14u l=1.14u
xs4_6 s4_6 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc4_7 bank s4_7 cap_cmim w=1.14u l=1.14u
xs4_7 s4_7 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc4_8 bank s4_8 cap_cmim w=1.14u l=1.14u
xs4_8 s4_8 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc4_9 bank s4_9 cap_cmim w=1.14u l=1.14u
xs4_9 s4_9 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc4_10 bank s4_10 cap_cmim w=1.14u l=1.14u
xs4_10 s4_10 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc4_11 bank s4_11 cap_cmim w=1.14u l=1.14u
xs4_11 s4_11 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc4_12 bank s4_12 cap_cmim w=1.14u l=1.14u
xs4_12 s4_12 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc4_13 bank s4_13 cap_cmim w=1.14u l=1.14u
xs4_13 s4_13 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc4_14 bank s4_14 cap_cmim w=1.14u l=1.14u
xs4_14 s4_14 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc4_15 bank s4_15 cap_cmim w=1.14u l=1.14u
xs4_15 s4_15 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* re-squaring inverter, drives the output stage
xnb out bank vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xpb out bank vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2

.ends trim_delay
