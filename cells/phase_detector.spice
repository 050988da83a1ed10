* phase_detector: bang-bang detector between the fundamentals of out_a and out_b

.subckt phase_detector a b early vdd vss

* fundamental filters, 1.9 kohm with about 48 fF, wide rppd for matching
xra a fa vss rppd w=2u l=14u
xrb b fb vss rppd w=2u l=14u
xcfa fa vss cap_cmim w=3u l=3u
xcfb fb bottom cap_cmim w=3u l=3u

* B's filter cap returns to vss through an NMOS that is always on. Its resistance adds a zero to B's filter,
* so filtered B leads and the balance moves to a later B (about 2.5 ps at typical) in step with the switch Ron.
xmbias bottom vdd vss vss sg13_lv_nmos w=0.5u l=0.13u

* AC coupling, 150 fF against 40 fF of gate
xcca fa ga cap_cmim w=10u l=10u
xccb fb gb cap_cmim w=10u l=10u
xrga ga common vss rppd w=0.5u l=40u
xrgb gb common vss rppd w=0.5u l=40u

* common mode at three quarters of vdd, 12 uA
xrtop vdd common vss rppd w=0.5u l=45u
xrbot1 common middle1 vss rppd w=0.5u l=45u
xrbot2 middle1 middle2 vss rppd w=0.5u l=45u
xrbot3 middle2 vss vss rppd w=0.5u l=45u
xccommon common vss cap_cmim w=10u l=10u

* The latch is clocked by a itself. Two inverters from a add about 47 ps at typical,
* which moved the sample from the filtered crossing to the top of the filtered wave.

* dummy clock gates on B, a copy of the latch's clock gates on A
xdtail vss b vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xdprob vdd b vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xdproa vdd b vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xdprpb vdd b vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xdprpa vdd b vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xdeqo vdd b vdd vdd sg13_lv_pmos w=1u l=0.13u
xdeqp vdd b vdd vdd sg13_lv_pmos w=1u l=0.13u

* StrongARM tail
xtail tail a vss vss sg13_lv_nmos w=8u l=0.13u ng=2

* input pair, 4 um2 each for matching, B on the left
xinb pb gb tail vss sg13_lv_nmos w=16u l=0.25u ng=4
xina pa ga tail vss sg13_lv_nmos w=16u l=0.25u ng=4

* Wide latch NMOS regenerate while the outputs are still high. At slow_cold the trip point
* of the cross-coupled pair leaves both devices below threshold, so little gain is left there.
xlnb ob oa pb vss sg13_lv_nmos w=8u l=0.2u ng=2
xlna oa ob pa vss sg13_lv_nmos w=8u l=0.2u ng=2
xlpb ob oa vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2
xlpa oa ob vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2

* precharge and equalizers, sized to finish within the low half of a at slow_cold
xprob ob a vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xproa oa a vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xprpb pb a vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xprpa pa a vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xeqo oa a ob vdd sg13_lv_pmos w=1u l=0.13u
xeqp pa a pb vdd sg13_lv_pmos w=1u l=0.13u

* SR latch, set when ob falls
xs1na early ob s1 vss sg13_lv_nmos w=1u l=0.13u
xs1nb s1 late vss vss sg13_lv_nmos w=1u l=0.13u
xs1pa early ob vdd vdd sg13_lv_pmos w=1u l=0.13u
xs1pb early late vdd vdd sg13_lv_pmos w=1u l=0.13u
xs2na late oa s2 vss sg13_lv_nmos w=1u l=0.13u
xs2nb s2 early vss vss sg13_lv_nmos w=1u l=0.13u
xs2pa late oa vdd vdd sg13_lv_pmos w=1u l=0.13u
xs2pb late early vdd vdd sg13_lv_pmos w=1u l=0.13u

* wire load estimates
cwfa fa vss 2f
cwfb fb vss 2f
cwga ga vss 2f
cwgb gb vss 2f
cwtail tail vss 2f
cwpa pa vss 1f
cwpb pb vss 1f
cwoa oa vss 2f
cwob ob vss 2f
cwearly early vss 3f
cwlate late vss 2f

.ends phase_detector
