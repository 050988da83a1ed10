Design notes
============

Failures met while designing eldrix, each with its cause and the fix. Figures are from schematic
runs of the benches named.

Output stage
------------

Forced current counted as switching charge
   The first output_stage bench fed its on-resistance instances from the same supply that it
   measured, so the 10 mA forced into the output appeared as 4 pC of switching charge per cycle.
   The resistance instances now run from a supply of their own.

PMOS gate never fully low
   With a small skewed last driver (16 µm NMOS), the PMOS gate stopped near 0.5 V, so the switch
   was never fully on. The Ron times switching power product looked good (about 21 mW·Ω) but was
   not real. The weak sides of the last drivers were enlarged, and full gate swing is now checked
   when sizing.

Gates unsettled at slow_hot
   The best typical sizing (26.6 mW·Ω) left the PMOS gate at 0.41 V and the NMOS gate at 0.80 V of
   1.08 V at slow_hot. The weak sides went to 45 µm and the second inverter to 16/40 µm, so both
   gates now reach within 0.1 V of the rails at slow_hot. This costs about 4 mW·Ω at typical and
   leaves the stage at 30.6 mW·Ω against the plan's 24.

Combiner
--------

Compensation read through the outphasing
   Driving both combiner inputs with one source behind 3 Ω mixed the outphasing of the two node
   voltages into the compensation susceptance, which read ±35 mS. The combiner bench now solves
   the two-port from two one-sided AC runs and reports Im(Y11 + Y12).

Limiter and trim delay
----------------------

Trim bank never settled at slow_hot
   The first trim cell had a 1 µm NMOS driver, and at slow_hot its output never switched fully.
   The drive here is about 400 µA/µm (NMOS) and 210 µA/µm (PMOS) at typical, so the driver went
   to 8/16 µm, the limiter's squaring inverter to 4/8 µm and the re-squaring inverter to 3/6 µm.

Delay measured across cycles
   Timing the trim cell with counted edges (rise=10) paired edges from different cycles. The
   bench now times each output edge from the input edge just before it.

Delay step falls with code
   The trim step falls from about 1.2 ps to 0.84 ps across the codes at typical, and from 1.36 to
   0.65 ps at slow_hot, so the window is lopsided (-17.2 to +13.7 ps at typical). Incomplete
   settling of the bank in half a period explains part of it, and the driver transistor's share of
   the resistance the rest. The LSB therefore spreads 0.71 to 1.29 times over corners instead of the
   planned 0.8 to 1.2. This is open.

Benches
-------

Deck simulated twice
   A deck with both .meas cards and a .control section is run twice by ngspice in batch mode, and
   the second run fails because an Icarus co-simulation can't be restarted. The power and system
   benches now make every measure inside their control sections.

Row parameter hidden in an include
   signoff requires the deck itself to use each row parameter, and the carrier source that uses
   the skew lives in benches/stage.inc. The system deck now maps {skew} to b_skew, which the
   include reads.
