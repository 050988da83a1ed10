* Lumped summing Chireix combiner, off-core, between out_a, out_b and the 50 ohm load

.subckt combiner a b rf vss

* Quarter-wave T section from a: X = 1/B = 38 ohm at 2.45 GHz
* Every inductor carries a series R of wL/15 (Q = 15), because the kit has no inductor model.
la1 a sa1 2.4685n
ra1 sa1 ma 2.5333
xca ma vss cap_cmim w=33.70u l=33.70u
la2 ma sa2 2.9960n
ra2 sa2 da 3.0747
xdca da rf cap_cmim w=72.98u l=72.98u

* Quarter-wave T section from b, identical to the one from a
lb1 b sb1 2.4685n
rb1 sb1 mb 2.5333
xcb mb vss cap_cmim w=33.70u l=33.70u
lb2 mb sb2 2.9960n
rb2 sb2 db 3.0747
xdcb db rf cap_cmim w=72.98u l=72.98u

* The 8 pF blocks keep every DC path from a and b open, so the branches can rest at opposite
* rails. Each adds -j8.1 ohm, which the second inductor of its section absorbs (2.47 to 3.00 nH).

* Compensation at a, series resonant near 3.46 GHz, so capacitive at the carrier and
* inductive at its harmonics. Both legs are tuned with about 820 fF on each node (output
* stage, core wiring and detector input), so that neither node sees any susceptance at
* theta = 30. That leaves about +25 and -25 mS at theta = 90, not 30 mS, because the
* lossy sections transfer only 29 mS against the ideal 34.6.
lca a sca 5.188n
rca sca mca 5.3242
xcca mca vss cap_cmim w=16.46u l=16.46u

* Compensation at b through an 8 pF block
lcb b scb 2.2375n
rcb scb mcb 2.2962
xccb mcb vss cap_cmim w=72.98u l=72.98u

.ends combiner
