* phase_detector: bang-bang detector between the fundamentals of out_a and out_b

.subckt phase_detector a b early vdd vss

* Two-pole filters near 2.45 GHz, about 1 kohm with 65 fF, then 1 kohm with 30 fF and the coupling.
* B's second cap is 60 fF, a fixed lag on B against the Ron-tracking lead of xmbias below.
xr1a a f1a vss rppd w=3u l=11u
xr1b b f1b vss rppd w=3u l=11u
xc1a f1a vss cap_cmim w=6.6u l=6.6u
xc1b f1b bottom cap_cmim w=6.6u l=6.6u
xr2a f1a f2a vss rppd w=3u l=11u
xr2b f1b f2b vss rppd w=3u l=11u
xc2a f2a vss cap_cmim w=4.5u l=4.5u
xc2b f2b vss cap_cmim w=6.4u l=6.4u

* B's first filter cap returns to vss through an NMOS that is always on. Its resistance puts a zero
* in B's filter, so filtered B leads and the balance moves to a later B in step with the switch Ron.
* The bias covers the step from alignment at theta = 90 to the null at theta = 0, plus half an LSB.
xmbias bottom vdd vss vss sg13_lv_nmos w=2u l=0.13u

* AC coupling, 300 fF against 40 fF of gate, into about 800 ohm. Kickback charges these nodes by
* an amount that depends on the decision, so a high resistance here turns into hysteresis: with
* 4 kohm the search spread 25 codes over 16 ps of skew, with 800 ohm it follows the skew.
xcca f2a ga cap_cmim w=14u l=14u
xccb f2b gb cap_cmim w=14u l=14u
xrga ga common vss rppd w=0.5u l=1.5u
xrgb gb common vss rppd w=0.5u l=1.5u

* common mode at three quarters of vdd, 12 uA, lifted by kickback to about 1 V at typical
xrtop vdd common vss rppd w=0.5u l=45u
xrbot1 common middle1 vss rppd w=0.5u l=45u
xrbot2 middle1 middle2 vss rppd w=0.5u l=45u
xrbot3 middle2 vss vss rppd w=0.5u l=45u
xccommon common vss cap_cmim w=20u l=20u

* The latch is clocked from A's edge through two inverters. The filters delay the fundamental by
* about 55 degrees, which the inverters and the latch's integration use up, so the latch samples
* near the rising crossing of the filtered waves, while its inputs rise. The chain is twice the
* first cut because its delay nearly doubles at the slow corners, which moved the sample
* towards the top of the waves there and the balance about 5 ps short at slow_hot.
xsq1n clock1 a vss vss sg13_lv_nmos w=4u l=0.13u
xsq1p clock1 a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xsq2n clock clock1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xsq2p clock clock1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4

* dummy clock input on B
xdsq1n dummy1 b vss vss sg13_lv_nmos w=4u l=0.13u
xdsq1p dummy1 b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xdsq2n vss dummy1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xdsq2p vdd dummy1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4

* StrongARM tail
xtail tail clock vss vss sg13_lv_nmos w=8u l=0.13u ng=2

* input pair, 4 um2 each for matching, B on the left
xinb pb gb tail vss sg13_lv_nmos w=16u l=0.25u ng=4
xina pa ga tail vss sg13_lv_nmos w=16u l=0.25u ng=4

* Wide latch NMOS regenerate while the outputs are still high. At slow_cold the trip point
* of the cross-coupled pair leaves both devices below threshold, so little gain is left there.
xlnb ob oa pb vss sg13_lv_nmos w=8u l=0.2u ng=2
xlna oa ob pa vss sg13_lv_nmos w=8u l=0.2u ng=2
xlpb ob oa vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2
xlpa oa ob vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2

* Precharge and equalizers. At slow_hot 1.5 um devices left the last winner's output near
* 0.7 V when the next evaluation began, so it won again at any skew.
xprob ob clock vdd vdd sg13_lv_pmos w=4u l=0.13u
xproa oa clock vdd vdd sg13_lv_pmos w=4u l=0.13u
xprpb pb clock vdd vdd sg13_lv_pmos w=4u l=0.13u
xprpa pa clock vdd vdd sg13_lv_pmos w=4u l=0.13u
xeqo oa clock ob vdd sg13_lv_pmos w=2u l=0.13u
xeqp pa clock pb vdd sg13_lv_pmos w=2u l=0.13u

* SR latch, set when ob falls
xs1na early ob s1 vss sg13_lv_nmos w=1u l=0.13u
xs1nb s1 late vss vss sg13_lv_nmos w=1u l=0.13u
xs1pa early ob vdd vdd sg13_lv_pmos w=1u l=0.13u
xs1pb early late vdd vdd sg13_lv_pmos w=1u l=0.13u
xs2na late oa s2 vss sg13_lv_nmos w=1u l=0.13u
xs2nb s2 early vss vss sg13_lv_nmos w=1u l=0.13u
xs2pa late oa vdd vdd sg13_lv_pmos w=1u l=0.13u
xs2pb late early vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends phase_detector
