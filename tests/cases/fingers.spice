* nine fingers of one switch, three of them drawn with drain and source exchanged,
* a driver of three fingers, and fingers that differ from the switch in one thing each
.subckt core out gate_n gate_x vdd vss
X0 out gate_n vss vss sg13_lv_nmos ad=1p pd=6u as=0.5p ps=6.5u w=5u l=0.13u pre_layout=0
X1 vss gate_n out vss sg13_lv_nmos ad=0.5p pd=6.5u as=1p ps=6u w=5u l=0.13u pre_layout=0
X2 out gate_n vss vss sg13_lv_nmos ad=1p pd=6u as=0.5p ps=6.5u w=5u l=0.13u pre_layout=0
X3 out gate_n vss vss sg13_lv_nmos ad=1p pd=6u as=0.5p ps=6.5u w=5u l=0.13u pre_layout=0
Xmim1 out vss cap_cmim l=1.15u w=1.15u
X4 vss gate_n out vss sg13_lv_nmos ad=0.5p pd=6.5u as=1p ps=6u w=5u l=0.13u pre_layout=0
X5 out gate_n vss vss sg13_lv_nmos ad=1p pd=6u as=0.5p ps=6.5u w=5u l=0.13u pre_layout=0
X6 out gate_n vss vss sg13_lv_nmos ad=1p pd=6u as=0.5p ps=6.5u w=5u l=0.13u pre_layout=0
X7 vss gate_n out vss sg13_lv_nmos ad=0.5p pd=6.5u as=1p ps=6u w=5u l=0.13u pre_layout=0
X8 out gate_n vss vss sg13_lv_nmos ad=1p pd=6u as=0.5p ps=6.5u w=5u l=0.13u pre_layout=0
X10 gate_n gate_x vdd vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=5u l=0.13u pre_layout=0
X11 gate_n gate_x vdd vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=5u l=0.13u pre_layout=0
X12 gate_n gate_x vdd vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=5u l=0.13u pre_layout=0
X20 out gate_x vss vss sg13_lv_nmos ad=1p pd=6u as=0.5p ps=6.5u w=5u l=0.13u pre_layout=0
X21 out gate_n vss vss sg13_lv_nmos ad=1p pd=6u as=0.5p ps=6.5u w=5u l=0.26u pre_layout=0
X22 out gate_n vss vdd sg13_lv_nmos ad=1p pd=6u as=0.5p ps=6.5u w=5u l=0.13u pre_layout=0
X23 out gate_n vss vss sg13_lv_nmos ad=2p pd=6u as=0.5p ps=6.5u w=5u l=0.13u pre_layout=0
C0 out vss 1.5f
.ends core
