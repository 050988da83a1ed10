Design notes
============

Failures met while designing eldrix, each with its cause and the fix. Figures are from schematic
runs of the benches named.

Output stage
------------

The stage is a class-D inverter (NMOS 310 µm, PMOS 650 µm, 1.1 times the first cut) behind
four inverting stages: an input inverter of about 30 fF, a second inverter, and a predriver and
a last inverter for each switch gate. The tapers are about 2, 3, 3 and 4. The drive sits in
its own subcircuit (output_drive) so that the output_stage bench can feed it from a supply of
its own and read its power. The stage inverts.

Sizes tried, all with core_power (schematic, trim at 10000, so the branches are not aligned):

==========================================  =========  ==============  ==============  ==================
Drive (predrivers, last inverters, n/p µm)  Switches   slow_hot        slow_cold       typical
==========================================  =========  ==============  ==============  ==================
first cut, split skewed last drivers        280 / 590  9.72 dBm        9.60 dBm        not run
three stages: 10/20, 20/40; 35/85, 80/160   310 / 650  6.27 dBm        -1.21 dBm       13.04 dBm, 58.0 mW
four stages: 12/24, 24/48; 35/85, 80/160    310 / 650  11.15 dBm, 30%  11.51 dBm, 33%  13.05 dBm, 59.1 mW
four stages: 14/29, 29/58; 38/78, 80/160    310 / 650  11.26 dBm, 31%  11.66 dBm, 34%  13.07 dBm, 58.3 mW
the same drive made 1.1 times wider         336 / 708  11.46 dBm, 31%  11.84 dBm, 34%  13.18 dBm, 60.8 mW
==========================================  =========  ==============  ==============  ==================

The fourth row is the cell. The fifth reaches 11.5 dBm at slow_hot within 0.04 dB, but its
DC power at typical passes the specification's 60 mW, so the switches stay at 1.1 times.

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

Switch gates alone take more than the drive budget
   A one-off deck that drove the switch gates of both branches from ideal 25 ps ramps, into the
   combiner and 50 Ω, drew 5.7 mW a branch from the gate sources at typical for the 1.1 times
   switches, and 7.2 mW at fast_cold. Miller charge from the swinging drain adds about a third.
   The plan's 5 mW and 6.5 mW drive budgets sit below this, so no drive meets them. The cell
   draws 10.0 mW a branch at typical and 13.2 mW at fast_cold (output_stage bench, schematic).
   Narrower last inverters would save predriver charge, but the gate edges are already 80 to
   100 ps at slow_hot (output_stage bench).

Delayed copy too slow for a NAND/NOR non-overlap
   A corner-stable non-overlap from a NAND and a NOR fed by the signal and a copy delayed by two
   small inverters did not work: the delayed copy had to drive the series devices of both gates
   and lagged by 80 to 100 ps at typical. A fast enough copy would cost as much charge as the
   predrivers, so the non-overlap is set by the ratios of the last inverters instead.

Positive non-overlap costs output at the slow corners
   With the three-stage drive, skewing the predrivers for a gap of about +4 ps at typical gave
   +12 ps at slow_hot, and the output there fell from 11.0 to 9.8 dBm in a two-branch test deck
   like the output_stage bench. During the gap the capacitive branch's node is swung back by its
   load current. The cell keeps a small overlap instead (-6 to -17 ps at the half-supply
   crossings, output_stage bench), which costs some crowbar current through the switches but
   keeps the node driven.

Three-stage drive collapsed behind the trim cell
   With a 30 fF input inverter driving a fanout of about 4, the stage worked from the bench's
   squared 30 ps carrier, but behind the limiter and trim cell at slow_cold (core_power) its
   input inverter's output only crept between the rails, the switch gates stopped at 0.7 V and
   the output fell to -1.2 dBm. At ss, -40 °C and 1.08 V, the two thresholds add up to about the
   supply, so an inverter with a slow input barely conducts near mid-rail. A second small
   inverter now keeps the first stage's fanout near 2.

Load still sets each branch's timing
   With both inputs in phase, node B leads node A by 19 ps at typical and by 41 to 44 ps at the
   slow corners (output_stage bench, node_b_lag_ps). Gate sources behind 5 Ω, in the one-off
   deck above, still leave 12 ps at typical, and Ron against the ±25 mS of the loads alone
   accounts for about 7 ps, so a drive cannot remove it. The centring cap in B's trim cell was
   sized for the first cut and delays B by about 35 ps at typical (a trial run without it), so
   at code 10000 B lags A by 8.5 to 26 ps in core_power.

Combiner
--------

The legs are tuned so that neither node sees any susceptance at θ = 30, with 819 fF on each
node: 729 fF of output stage (output_stage bench, typical), 60 fF of core wiring and 30 fF for
the detector's input filter. The lossy sections transfer only 29 mS of the ideal 34.6, so this
leaves +25.1 and -25.2 mS at θ = 90 rather than ±30 (combiner bench, typical). The MIM corners
detune the T sections, and the θ = 90 susceptances move to +13.6 and -38.5 mS at slow_hot and
+31.2 and -18.2 mS at fast_cold.

Compensation read through the outphasing
   Driving both combiner inputs with one source behind 3 Ω mixed the outphasing of the two node
   voltages into the compensation susceptance, which read ±35 mS. The combiner bench now drives
   both nodes from ideal sources, in phase for θ = 90 and 120 degrees apart for θ = 30, and
   reads each node's admittance directly.

First legs ignored the node capacitance
   The first legs gave ±30 mS on their own, but each node also carries 0.7 to 0.8 pF (+10 to
   +12 mS), and the lossy transfer over-compensates by another 4.7 mS, so with the first cut's
   675 fF the nodes saw +40 and -19 mS. The legs now count both.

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
   The first trim cell put the whole bank on one node behind one square of rppd and an 8/16 µm
   driver. Its step fell from 1.17 to 0.85 ps across the codes at typical and from 1.7 to 0.9 ps
   at slow_hot, so the window around 10000 was lopsided (-17.2 to +13.7 ps at typical). Two
   causes were found with trial cells at fixed codes. The bank settled only to about 3 tau in a
   half carrier period at the slow corners, and the driver transistor carried about half of the
   stage's resistance, so its slow turn-on weighed more at small codes. Adding a fixed bank
   capacitor or a stronger pre-driver did not change the ratio of the last step to the first
   (0.73). The bank is now split over two equal stages (each bit's units divided between them),
   with 16/32 µm drivers and 1.1 µm of rppd a stage. The trim_delay bench (schematic) now gives
   an LSB of 1.135 ps at typical, 1.31 and 1.38 ps at slow_hot and slow_cold and 0.83 ps at
   fast_cold, a worst DNL of 0.22 LSB, and a window of -18.8 to +16.4 ps around 10000 at
   typical. The cost is power: 1.02 mW a cell at typical and 1.31 mW at fast_cold, against
   0.44 and 0.6 mW before.

Window centring and the step to the null
-----------------------------------------

B leads A more at the slow corners
   With both carriers in phase, node B leads node A by 19 ps at typical, 41 and 44 ps at
   slow_hot and slow_cold and 10 ps at fast_cold (output_stage bench, schematic). A centring cap
   on B's first trim driver adds delay in the ratio 1.47, 1.29 and 0.67 to typical, and a cap on
   the trim cell's middle inverter 1.45, 1.49 and 0.64 (trial decks at fixed codes), so no
   single element follows the lead. 109 fF on the middle node, with an RC offset in A, cut
   B's output at the slow corners and was dropped. The cap on the first driver went from 7.4 to
   8.15 µm instead, which puts the null at codes 12.6, 19.3, 22.6 and 12.0 (null bench,
   schematic, typical, slow_hot, slow_cold, fast_cold). With ±8 ps of skew the search then
   needs codes 5.6 to 19.7, 13.2 to 25.4, 16.8 to 28.4 and 2.4 to 21.6, all inside the range.

Inverters on the bank nodes crept at slow_cold
   With 3/6 µm inverters reading the bank nodes, branch B's node fundamental at theta = 0 fell
   from 0.55 V at code 4 to 0.33 V at code 28 at slow_cold, and the null could not pass 16 dB
   at any code (null bench). The middle inverter swung only 0.1 to 0.85 V, because it read a
   slow RC edge and drove the 16/32 µm second driver, and at ss, -40 °C and 1.08 V the two
   thresholds add up to about the supply. Both bank readers went to 6/12 µm, and the best null
   at slow_cold rose to 41 dB.

The step from alignment to the null grows at the slow corners
   The null code at theta = 0 lies 3.0 codes (3.4 ps) past the alignment code at theta = 90 at
   typical, 9.0 codes (11.8 and 12.3 ps) at slow_hot and slow_cold and 1.2 codes (1.0 ps) at
   fast_cold (null bench, schematic). It grows with falling overdrive more than with the
   switch resistance: typical devices at 1.08 V give 5.1 codes, slow devices at 1.2 V 5.5 codes.
   A drive 1.5 times stronger (7.4 codes at slow_cold), switches with equal NMOS and PMOS
   resistance (8.4 codes) and typical capacitors at slow_cold (8.6 codes) hardly moved it, so
   the switches' own resistance under load current sets it, not the gate edges or the combiner's
   corners. The detector's bias has to follow it (see Phase detector).

Phase detector
--------------

Clock from a filtered copy of A
   Clocking the StrongARM directly from out_a put the sample near the top of the filtered wave,
   where its slope is small, and two inverters from out_a added about 47 ps. A squaring chain
   driven from filtered A did not work either: a 0.3 V sine at 2.45 GHz gets less than unity gain
   from small inverters, so the clock came 200 to 250 ps late, and large ones cost up to 0.45 mW.
   The latch is now clocked through two inverters from out_a, after two-pole filters that delay
   the fundamental by about 55 degrees, so it samples near the rising crossing.

Hysteresis from slow precharge
   The outputs did not finish precharging within the low half of the clock, so the last winner
   started lower and won again. Larger precharge devices and PMOS equalisers across both output
   pairs fixed it.

No regeneration at slow_cold
   At ss, -40 C and 1.08 V, Vtn + |Vtp| is about 1.2 V and the cross-coupled pair sat below
   threshold, so early stayed at mid-rail. The common mode went up to three quarters of vdd and
   the latch devices were widened (8 µm NMOS, 4 µm PMOS).

Detector aligned edges, not fundamentals
   In the whole stage the first detector balanced about 20 ps away from the alignment of the
   out_a and out_b fundamentals, although its own bench (ideal squares into 1 pF) showed 2.6 ps.
   Its filter pole sat near 6 GHz and it sampled at out_a's edge, so it compared edge shapes,
   which differ between the branches because A's compensation leg is capacitive and B's
   inductive. Two matched poles near 2.45 GHz fixed most of it: the system bench null at typical
   went from 22 and 17 dB to 34.9 and 28.1 dB (-8 ps and +8 ps).

Kickback larger than the signal
   With 2 kΩ filters and 150 fF coupling, kickback swung the latch inputs by about 0.7 V peak to
   peak against 0.13 V of signal. The filters went to 1 kΩ and the coupling to 300 fF.

Offsets larger than planned
   Static runs of the whole stage at typical show out_b leading out_a by about 27 ps at
   theta = 90 with no centring, against the 9.5 ps of the plan, and the theta = 0 null lying
   about 7 ps of B delay past the theta = 90 alignment, against 1.6 ps. The drain capacitance of
   the output switches (about 0.6 pF a branch) with the compensation legs makes both larger.
   The centring cap grew to about 82 fF and the detector bias to match, tuned at typical only.

Kickback turned into hysteresis
   With 4 kΩ from each latch input to the common mode, the search at typical ended at codes 28
   and 3 for -8 ps and +8 ps of skew, 25 codes for 16 ps, and other bias sizes gave 31 and 1.
   Kickback charges the AC-coupled inputs by an amount that depends on the decision, and the
   resistance held that charge from one carrier cycle to the next, so the detector favoured its
   last decision. With about 800 Ω the codes became 15 and 0, which follows the skew. The bias
   then sits about 8 ps short of the null, and is open.

Benches
-------

Deck simulated twice
   A deck with both .meas cards and a .control section is run twice by ngspice in batch mode, and
   the second run fails because an Icarus co-simulation can't be restarted. The power and system
   benches now make every measure inside their control sections.

Trim code read as -1
   The system bench first formed the code from the sum of the five trim node voltages at the last
   time point, and printed -1 at fast_cold. It now finds each bit at the end of the run and
   compares it with half the supply.

Row parameter hidden in an include
   signoff requires the deck itself to use each row parameter, and the carrier source that uses
   the skew lives in benches/stage.inc. The system deck now maps {skew} to b_skew, which the
   include reads.
