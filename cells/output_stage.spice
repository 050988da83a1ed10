* Class-D output stage: gate drive and switches

.subckt output_stage in out vdd vss
xdrive in gate_n gate_p vdd vss output_drive
xswitch gate_n gate_p out vdd vss output_switch
.ends output_stage

* The drive is a subcircuit of its own so that a testbench can feed it from a separate
* supply and read its power. It inverts, so the stage's output is the input inverted.
.subckt output_drive in gate_n gate_p vdd vss

* Input inverter, about 30 fF for the trim cell's re-squaring inverter. Its fanout is
* kept near 2, because the trim cell's edges are slow at the slow corners.
xn1 a in vss vss sg13_lv_nmos w=5.5u l=0.13u ng=2
xp1 a in vdd vdd sg13_lv_pmos w=11u l=0.13u ng=4
xn2 b a vss vss sg13_lv_nmos w=10u l=0.13u ng=4
xp2 b a vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8

* Predrivers, one for each switch gate
xn3n drive_n b vss vss sg13_lv_nmos w=14.4u l=0.13u ng=6
xp3n drive_n b vdd vdd sg13_lv_pmos w=28.8u l=0.13u ng=12
xn3p drive_p b vss vss sg13_lv_nmos w=28.8u l=0.13u ng=12
xp3p drive_p b vdd vdd sg13_lv_pmos w=57.6u l=0.13u ng=23

* Last inverters, fanout about 4 into the switch gates. Their ratios leave the
* switches overlapping by 6 to 17 ps at the half-supply crossings: a positive gap
* lets the capacitive branch's node swing back and costs output at the slow corners.
xnln gate_n drive_n vss vss sg13_lv_nmos w=38.3u l=0.13u ng=8
xpln gate_n drive_n vdd vdd sg13_lv_pmos w=77.6u l=0.13u ng=16
xnlp gate_p drive_p vss vss sg13_lv_nmos w=80u l=0.13u ng=16
xplp gate_p drive_p vdd vdd sg13_lv_pmos w=160u l=0.13u ng=32

.ends output_drive

* Switches, 1.1 times the first cut, 5 um fingers
.subckt output_switch gate_n gate_p out vdd vss
xno out gate_n vss vss sg13_lv_nmos w=310u l=0.13u ng=62
xpo out gate_p vdd vdd sg13_lv_pmos w=650u l=0.13u ng=130
.ends output_switch
