* Class-D output stage with a tapered, non-overlapped gate drive

.subckt output_stage in out vdd vss

* First driver, small to keep the trim cell's load under 30 fF
xn1 n1 in vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xp1 n1 in vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4

* Second driver, taper about 4
xn2 n2 n1 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xp2 n2 n1 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8

* Split last drivers for break-before-make. Each pulls its gate hard towards the off
* state and only weakly towards the on state, so the conducting switch lets go first and
* the load current can swing the drain during the gap. The weak sides
* are sized so that both gates still come within 0.1 V of the rails in a half period at slow_hot.
xn3p gate_p n2 vss vss sg13_lv_nmos w=45u l=0.13u ng=10
xp3p gate_p n2 vdd vdd sg13_lv_pmos w=100u l=0.13u ng=20
xn3n gate_n n2 vss vss sg13_lv_nmos w=27u l=0.13u ng=6
xp3n gate_n n2 vdd vdd sg13_lv_pmos w=45u l=0.13u ng=10

* Switches, 5 um fingers. NMOS about 2.2 ohm, PMOS about 3.5 ohm: the PMOS is kept narrower
* than equal resistance would ask, because its gate charge per ohm is three times the NMOS's.
xno out gate_n vss vss sg13_lv_nmos w=280u l=0.13u ng=56
xpo out gate_p vdd vdd sg13_lv_pmos w=590u l=0.13u ng=118

.ends output_stage
