* phase_detector: bang-bang detector between the fundamentals of out_a and out_b

.subckt phase_detector a b stop early vdd vss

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

* Common mode at 0.94 vdd, 15 uA. Below about 0.9 vdd the input pair discharged the latch too
* slowly at the slow corners, and the outputs stalled near 0.4 V with both sides below threshold.
xrtop vdd common vss rppd w=0.5u l=8u
xrbot1 common middle1 vss rppd w=0.5u l=45u
xrbot2 middle1 middle2 vss rppd w=0.5u l=45u
xrbot3 middle2 vss vss rppd w=0.5u l=45u
xccommon common vss cap_cmim w=20u l=20u

* The latch is clocked from A's edge through a NAND and an inverter. The filters delay the
* fundamental by about 55 degrees, which the chain and the latch's integration use up, so the latch
* samples near the rising crossing of the filtered waves. The inverter drives the tail, precharge
* and equalizer gates. At half this width the clock's low phase at slow_hot was too short to bring
* the last winner's output back up, and that side won again at any skew.
* Once done is high, run holds clock1 high and the latch in precharge, so the detector draws no
* supply current at peak.
xrunn run stop vss vss sg13_lv_nmos w=0.5u l=0.13u
xrunp run stop vdd vdd sg13_lv_pmos w=1u l=0.13u
xsq1n clock1 a nand1 vss sg13_lv_nmos w=12u l=0.13u ng=3
xsq1s nand1 run vss vss sg13_lv_nmos w=12u l=0.13u ng=3
xsq1p clock1 a vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3
xsq1r clock1 run vdd vdd sg13_lv_pmos w=1u l=0.13u
xsq2n clock clock1 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xsq2p clock clock1 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8

* dummy clock input on B
xdsq1n dummy1 b dnand1 vss sg13_lv_nmos w=12u l=0.13u ng=3
xdsq1s dnand1 run vss vss sg13_lv_nmos w=12u l=0.13u ng=3
xdsq1p dummy1 b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3
xdsq1r dummy1 run vdd vdd sg13_lv_pmos w=1u l=0.13u
xdsq2n vss dummy1 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xdsq2p vdd dummy1 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8

* StrongARM tail
xtail tail clock vss vss sg13_lv_nmos w=16u l=0.13u ng=4

* input pair, 4 um2 each for matching
xinb pb gb tail vss sg13_lv_nmos w=16u l=0.25u ng=4
xina pa ga tail vss sg13_lv_nmos w=16u l=0.25u ng=4

* The latch must split its outputs while they are still high. Near 0.5 V both sides of the
* cross-coupled pair are below threshold at the slow corners, and with the 8 um, 0.2 um latch and
* 8 um tail of the first cut the outputs stalled there at 0.37 and 0.38 V until precharge.
xlnb ob oa pb vss sg13_lv_nmos w=16u l=0.13u ng=4
xlna oa ob pa vss sg13_lv_nmos w=16u l=0.13u ng=4
xlpb ob oa vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xlpa oa ob vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* Precharge and equalizers. pa and pb rest at vdd less a threshold through the latch NMOS, so
* the evaluation starts without first discharging them from vdd. If the last winner's output is
* not back near vdd when the next evaluation begins, it wins again at any skew.
xprob ob clock vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xproa oa clock vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xeqo oa clock ob vdd sg13_lv_pmos w=12u l=0.13u ng=4
xeqp pa clock pb vdd sg13_lv_pmos w=8u l=0.13u ng=2

* Restoring stage. Each inverter turns its falling output into a full-swing pulse, and the
* cross-coupled pull-downs let only the first one through, so a split of a few tenths of a volt
* sets the SR latch at typical and fast_cold. At the slow corners the outputs split only at the
* end of the high phase, the pulse is too short to set the latch, and early keeps its last state.
xrna ra oa vss vss sg13_lv_nmos w=2u l=0.13u
xrpa ra oa vdd vdd sg13_lv_pmos w=4u l=0.13u
xrnb rb ob vss vss sg13_lv_nmos w=2u l=0.13u
xrpb rb ob vdd vdd sg13_lv_pmos w=4u l=0.13u
xrxa ra rb vss vss sg13_lv_nmos w=1u l=0.13u
xrxb rb ra vss vss sg13_lv_nmos w=1u l=0.13u

* NOR SR latch: rb (ob fell, B early) sets early, ra (oa fell) clears it
xs1na early ra vss vss sg13_lv_nmos w=2u l=0.13u
xs1nb early late vss vss sg13_lv_nmos w=2u l=0.13u
xs1pa s1 ra vdd vdd sg13_lv_pmos w=4u l=0.13u
xs1pb early late s1 vdd sg13_lv_pmos w=4u l=0.13u
xs2na late rb vss vss sg13_lv_nmos w=2u l=0.13u
xs2nb late early vss vss sg13_lv_nmos w=2u l=0.13u
xs2pa s2 rb vdd vdd sg13_lv_pmos w=4u l=0.13u
xs2pb late early s2 vdd sg13_lv_pmos w=4u l=0.13u

.ends phase_detector
