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
   The output_stage bench now makes this measurement itself, with a second pair of switches on
   ideal 50 ps ramps: 5.32 and 5.06 mW for branches A and B at typical and 6.96 and 6.73 mW at
   fast_cold (schematic), from 0.61 pC on the NMOS gate and 1.20 pC on the PMOS gate at typical.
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

Efficiency at θ = 30 out of reach
   The row asks for 15% at every corner. Three stages were tried against it.

   ===============================================  ========  =========  ==========================
   Stage                                            typical   fast_cold  Run
   ===============================================  ========  =========  ==========================
   first cut: 280/590 µm switches, split drivers    14.3%     11.8%      power bench, schematic
   four-stage drive, 310/650 µm switches (cell)     11.4%     11.4%      core_power, extracted
   the same drive 0.67 times as wide                12.3%     11.7%      core_power, schematic
   ===============================================  ========  =========  ==========================

   The first row comes from the first cut's sign-off, where the search stopped well short of the
   null, and the first cut missed 11 dBm at θ = 90 at the slow corners by more than 1 dB. The
   second row has the trim at code 17, next to the extracted null code 16.8, and the third at code
   11. The narrower drive gave 10.96 dBm at θ = 90 at slow_hot, below the 11 dBm of pout_peak, so
   the cell keeps the wider one.

   The datasheet's Power by block table shows where the power goes (make power-blocks, schematic,
   the trim at the whole code nearest each corner's null). At θ = 30 and typical the stage draws
   37.2 mW for 4.26 mW into 50 Ω (11.5%). The two drives take 19.8 mW of it, the switches 12.7 mW,
   the trim cells 2.6 mW, the detector 1.1 mW and the limiters 1.0 mW. fast_cold splits the same
   way and also gives 11.5%. The slow corners give 8.5% (slow_hot) and 9.0% (slow_cold). Their
   drives take 55 and 58% of the supply, and their output at θ = 30 is only 2.3 mW.

   The drive draws 1.85 to 1.87 times the power that ideal 50 ps ramps on the switch gates draw
   (output_stage bench, schematic, every corner). The table replaces the drive's power at θ = 30
   by a multiple of that gate power, which the bench measures at θ = 90 (the drive itself draws 1
   to 4% more at θ = 30), and takes the detector's supply out, as if the detector were stopped
   after calibration. The last two rows are explained below.

   ====================================================  =======  ========  =========  =========
   Efficiency at θ = 30, schematic                       typical  slow_hot  slow_cold  fast_cold
   ====================================================  =======  ========  =========  =========
   as measured                                           11.5%    8.5%      9.0%       11.5%
   detector stopped                                      11.8%    8.8%      9.3%       11.8%
   drive at 1.8 times the gate power, detector stopped   12.2%    9.1%      9.7%       12.0%
   drive at 1.5 times the gate power, detector stopped   13.4%    10.1%     10.7%      13.2%
   ideal-ramp gates                                      15.4%    11.6%     12.5%      15.1%
   ideal-ramp gates, detector stopped                    16.0%    12.1%     13.1%      15.7%
   nodes at -120°, measured                              15.6%    16.7%     17.6%      13.6%
   nodes at -120°, drive at 1.5 times, detector stopped  18.0%    19.2%     20.5%      15.6%
   ====================================================  =======  ========  =========  =========

   A real drive cannot get near the ideal gates. Nearly all of its excess is the chain's own
   capacitance, and a chain with fanout f carries about 1/(f - 1) of the capacitance it drives, so
   1.3 times the gate power would need fanouts near 4.3 all the way to the switches. That makes
   the gate edges 1.5 to 2 times slower, and they are already 77 to 100 ps at slow_hot
   (output_stage bench), where a drive 0.67 times as wide already lost pout_peak (10.96 dBm, third
   row of the first table). A drive sized for the slow_hot edges stays at 1.5 to 1.8 times the gate
   power, which leaves 12.2 to 13.4% at typical and 9.1 to 10.1% at slow_hot with the detector
   stopped. Even ideal gates, with the detector stopped, leave the slow corners at 12.1 and 13.1%.

   What holds the slow corners back is the node phase and the combiner. With the trim at the null,
   node B's fundamental lags node A's by 132.6° at θ = 30 at typical, by 142.6 and 142.8° at the
   slow corners and by 126.3° at fast_cold, against 120° for an ideal stage. This is the stage's
   AM-PM. The trim is set for the null at θ = 0, and each branch's timing moves with its load
   (see Load still sets each branch's timing), which changes with θ. The stage therefore
   outphases further than asked, and its output at θ = 30 lies 6.8 dB below θ = 90 at typical and
   7.7 and 8.0 dB below at the slow corners. To measure the cost we ran the power_blocks bench
   again with B's carrier lag in the θ = 30 window cut from 120° to 107° at typical, 90° at both
   slow corners and 113° at fast_cold (``--at lag30=N``, schematic), which puts the nodes within 2°
   of -120°. The efficiency then reads 15.6, 16.7, 17.6 and 13.6%, with the output 5.2, 4.3, 4.6
   and 5.4 dB below θ = 90. The AM-PM costs about 4 points at typical and 8 at the slow corners,
   more than the drive's excess over ideal gates.

   The combiner loses 42% of the power that enters it at θ = 30 at typical, 53% at both slow
   corners and 38% at fast_cold, against 19 to 24% at θ = 90 (make power-blocks). A lossless
   combiner would give 19.8, 18.1, 19.2 and 18.5% with the stage as it is, but the inductors' Q of
   15 is specified, and at that Q the loss at θ = 90 alone is 19 to 24%.

   The limit of this topology is therefore set at the slow corners, at 9 to 11% with a drive that
   keeps pout_peak and 12 to 13% even with ideal gates and the detector stopped. To pass 15% at
   today's output, the DC power at θ = 30 must stay under 28.4, 15.2, 15.4 and 37.5 mW (typical,
   slow_hot, slow_cold, fast_cold). A different stage would need one of the changes below. Each
   figure is taken against the cell at the corner where it binds (make power-blocks and the
   output_stage bench, schematic).

   ===============================  ===================================================================
   Change                           What it needs
   ===============================  ===================================================================
   a smaller drive alone            3.1 mW for both drives at slow_hot, 0.41 times the ideal-ramp gate
                                    power (3.9 mW and 0.51 times with the detector stopped), which no
                                    drive can reach
   less switching charge per watt   the drives and switches together at 0.54 times today's power at
   (a segmented branch that turns   θ = 30 at slow_hot (12.5 of 23.2 mW), 0.57 at slow_cold and 0.76
   off part of its switches at      at typical and fast_cold, with the detector stopped and the same
   back-off, or a class-E branch)   output. Halving the drive alone gives 12.2% at slow_hot, and
                                    taking away the switches' whole loss 13.1%, so both must fall
   a second mode that corrects the  node B moved 12.6° (typical) to 22.8° (slow_cold) earlier at
   node phase at back-off           θ = 30, that is 14 to 26 ps, more than the trim's ±16 ps. Typical
                                    and the slow corners then pass as they are (15.6, 16.7 and 17.6%),
                                    and fast_cold also needs the detector stopped and a drive at 1.5
                                    times the gate power (15.6%). At slow_hot a full correction
                                    takes the back-off ratio under 4.5 dB (next item)
   a combiner that loses less at    a loss at θ = 30 of at most 17% at slow_hot, 22% at slow_cold,
   back-off                         24% at typical and 19% at fast_cold, against 38 to 53% today and
                                    19 to 24% at θ = 90 with inductors of Q 15
   ===============================  ===================================================================

   The row stays open for this topology with this analysis. Its best figure is 11.5% at typical and
   fast_cold with the trim at the null code (make power-blocks, schematic).

Back-off ratio past 7.5 dB at the slow corners
   With the trim at the null code and no skew, the output at θ = 30 lies 7.70 dB below the output
   at θ = 90 at slow_hot and 8.04 dB below at slow_cold (make power-blocks, schematic), outside
   the function row's 4.5 to 7.5 dB, while typical and fast_cold give 6.81 and 6.29 dB. The cause
   is the node phase at θ = 30 (above). The runs with the nodes brought to -120° by the carrier
   alone give 4.29 and 4.64 dB at the slow corners, so a full correction overshoots at slow_hot and
   a back-off mode would have to correct only part of the phase there. Nothing in this stage fixes
   it, so the function row would miss at the slow corners even with the search ending at the null.

Power windows unsettled at slow_cold
   The first power_blocks windows ended at 8 and 15 ns, and the post script refused the slow_cold
   run because its DC power moved by 0.53% between the halves of the θ = 90 window. The switches'
   power was still rising by about 0.3% a nanosecond at 8 ns while the branch loads settled. The
   windows now end at 12 and 20 ns. In a 30 ns trial run at slow_cold every figure had settled
   within 0.05% by those points.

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
   0.44 and 0.6 mW before. These figures predate the layout, for which the cells lost their
   estimated wire loads. The same bench now gives an LSB of 1.00 ps, a window of -16.5 to
   +14.4 ps and 1.11 mW at typical, so the window misses ±16 ps again.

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
   The null bench on the schematic (``--schematic``) now puts the null at 11.73, 17.63, 21.27 and
   11.45, 0.6 to 1.7 codes lower. The shift has not been traced to one of the detector and bench
   changes made since.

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

Trim step smaller in the extracted core
   The null bench on the extracted core at typical puts the null at codes 27.9, 17.7 and 8.6
   with -8, 0 and +8 ps of skew, so one code moves B by 0.78 to 0.89 ps there, against 1.00 ps
   from the trim_delay bench on the schematic at typical. With no skew the null lies at code 17.7 at
   typical, 27.8 at slow_hot, 31.5 at slow_cold and 15.6 at fast_cold (null bench, extracted),
   so -8 ps of skew asks for codes past 31 at both slow corners, and at slow_cold even no skew does. The extracted trim cell has not
   been simulated on its own, so the loss is not yet traced to a node. This is open.

Phase detector
--------------

The core holds the first detector described below, resized and drawn again as the last note of
this section describes. A second scheme (a race of
two ramps behind squared fundamentals) was built and measured and then set aside, because its
squarers did not switch at the slow corners and its offset was 3.98 ps (1σ). Its review is in
doc/design_review.rst.

Stuck at the slow corners in the stage
   Before the fixes at the end of this section, the system bench on the extracted core ended at
   codes 0 and 0 at slow_hot and 0 and 31 at slow_cold (-8 and +8 ps of skew), and the
   detector_stage bench (schematic, code 16) balanced at -13.75 ps of B delay at typical and
   -2.75 ps at fast_cold and found no flip within ±16 ps at the slow corners. The causes and
   fixes are in the three notes after "Kickback turned into hysteresis".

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
   then sat about 8 ps short of the null (the balance table below has today's figures).

No decision at the slow corners in the whole stage
   In the detector_stage bench both latch outputs sagged to about 0.4 V and came back, and early
   stayed put at every skew at slow_hot and slow_cold. The latch was not at fault. The carriers
   started from zero, so the limiters' coupling caps held both branches still for about 3 ns at
   the slow corners, and the decision at 5.9 ns came while the detector's common mode was still
   moving. The bench now starts in_a and in_b at their mean. With that the first-cut latch
   swings to the rail at both slow corners (skew 0), though only for the reason in the next note.

Last winner kept winning at slow_hot
   With the startup fixed, early stayed high at slow_hot for every skew from -100 ps to +160 ps.
   The 1.5 µm precharge devices left the winning output near 0.7 V when the next evaluation
   began, so the same side won again. Precharge devices of 4 µm and equalizers of 2 µm finish
   within the clock's low phase, and the balance came back inside the range at every corner.

Balance short of the null at the slow corners
   After the precharge fix the balance in the detector_stage bench sat 6 to 12 ps early at
   typical and at both slow corners (-9.5, -6.5 and 0.5 ps at typical, slow_hot and slow_cold).
   Narrowing xmbias to 1 µm moved typical by +5.3 ps but slow_hot by only +2.8 ps, although
   slow_hot needs twice as much as typical.
   Two changes moved the slow corners more than the fast one. A 60 fF second cap on B (30 fF
   before) lags B and moved typical, slow_hot and slow_cold by +6, +4 and +6 ps, but fast_cold
   by only +1 ps. Doubling the clock inverters samples earlier in the wave where the chain is
   slow, and moved slow_hot by +5.5 ps against +3.5 ps at typical. Raising the common mode
   (rtop 25 µm) added about 3 ps at every corner, fast_cold included, so it was left out.

With the sizes of that time, the balance at code 16 against its target (detector_stage bench,
schematic, seven steps of 0.25 ps). The target is (null code + 0.5 - 16) LSB, with the null codes
and LSBs from the null and trim_delay benches.

===========  ==========  ==========  ==========  ==========
Corner       typical     slow_hot    slow_cold   fast_cold
===========  ==========  ==========  ==========  ==========
Target       -3.3 ps     +5.0 ps     +9.8 ps     -2.9 ps
balance_ps   +0.1 ps     +3.9 ps     +7.1 ps     +0.9 ps
===========  ==========  ==========  ==========  ==========

The 1 ps target is open at every corner. Typical and fast_cold sit 3.4 and 3.8 ps late (three
and four LSBs), slow_hot 1.1 ps early and slow_cold 2.7 ps early. The remaining error follows
neither the switch Ron nor the corner's speed alone, so no single size we tried removes it.

Regeneration was also open near the balance at the slow corners. At skew 0, which is 4 ps
from the balance at slow_hot and 7 ps at slow_cold, the winning output falls only to about
0.37 V and the loser to 0.42 V before the clock ends, and early is set by the SR latch from that
small split. A tail of 16 µm or a common mode raised to about 0.84 vdd took the winner to about
0.22 V and 0.27 V, not to the rail, and the common mode moved every balance by about +3 ps.

The larger precharge devices and clock chain raised the detector's supply power at typical from
0.79 mW to 1.09 mW (phase_detector bench, schematic), with 0.50 mW drawn from out_a and out_b.

Drawn latch decides one way
   In the extracted core the detector_stage bench at typical reads early high at every skew from
   -16 to +16 ps, and the system bench ends at code 31 for both -8 and +8 ps. In a 6 ns run of
   that deck ob falls to 0.21 V every cycle and oa only to 0.57 V. Three filter variants built
   and extracted the same way (B's second cap back to 4.5 µm, that cap swapped onto A, and B's
   cap back with a 1 µm bias NMOS) all left early high over the whole range, so the offset is in
   the drawn latch, not the filters. The extracted netlist's wiring is lopsided there: 5.1 fF
   from the clock to ob against 1.9 fF to oa, 6.4 fF from ob to pb against 2.0 fF from oa to pa,
   4.2 fF from gb to oa against 0.05 fF from ga to ob, and 3.7 fF from ga to late against
   0.06 fF from gb. The latch and its tracks had to be drawn as mirror images, like the input
   pair, which the next note describes. The drawn first-cut latch, with 1.5 µm precharge
   devices, ended at codes 31 and 0 at typical instead (system bench, extracted, -8 and +8 ps).

Detector kept its power-up state
   The drawn detector's SR latch kept whatever state it took at power-up. In the stage at
   θ = 90, code 16, typical, early stayed where it started at every skew from -30 to +30 ps
   (extracted core, the latch started each way). At ±30 ps the StrongARM did resolve, but so late
   in the half period that the NAND latch's other output never passed about 0.54 V. Every bench
   held vdd from the operating point, where the latch settles with early high, so every search
   ended at code 31. Started with early low, the power bench ended at code 0 and read 10.98 dBm
   and 27.6% at slow_hot and 60.60 mW at typical, failing pout_peak, eff_peak and pdc_peak. The
   power bench now runs with the latch started both ways (early_start), and the rows ending in
   _early_low hold the peak figures to the second start.

   The cause was the latch's speed against its load. The extracted wiring put about 25 fF on each
   of oa, ob, pa and pb, and the schematic failed the same way with 20 fF on those four nodes. At
   the slow corners even the bare schematic did not regenerate. The input pair first discharged
   the precharged pa and pb, then both outputs fell together to about 0.4 V, where both sides of
   the cross-coupled pair are below threshold, and the clock ended before they split.

   Three attempts, each judged with the detector's nodes saved in the stage at code 16, skews of
   -30 to +30 ps and the latch started both ways:

   1. A restoring stage (inverters with cross-coupled pull-downs) and a NOR SR latch behind the
      first latch, on the schematic with 20 fF of wire load. It followed the phase at typical and
      fast_cold, but at the slow corners the outputs still ended near 0.43 and 0.53 V, and the
      latch kept its start state.
   2. The latch resized for the slow corners. pa and pb are no longer precharged (they rest a
      threshold below vdd through the latch NMOS), the common mode went from 0.75 to 0.94 vdd, and
      the tail and latch NMOS to 16 µm at 0.13 µm. The schematic then regenerated at every corner
      from either start. Drawn in the old floorplan, the clock ran beside oa for 26 µm (5.5 fF
      against 1.4 fF to ob), and the extracted detector read B early at every skew.
   3. The detector drawn as a mirror image. At first it kept its first decision at typical, because
      ra ran beside ga and each decision's edge kicked A's input the same way as the decision. At
      slow_hot the last winner's output was not back near vdd when the next evaluation began (the
      clock's low phase is about 120 ps there), so it won again. Shielding the latch's analog
      tracks, a 12 µm output equalizer, a clock inverter twice as wide, and the latch moved next to
      the centre line, which cut oa and ob from 37 to 29 fF, removed the first at typical. At the
      slow corners the latch still makes no decision (No decision at the slow corners after a slow
      supply ramp).

   The drawn detector now has the latch, its precharge and the restoring stage next to the centre
   line, the SR latch halves outside them and then the input pair halves (A B | B A). B's devices
   are placed mirrored, each opposite its A twin, and the tail and output equalizer sit on the
   centre line. The channel's tracks follow one fixed order (DETECTOR_TRACKS in layout/core.py).
   Twins that keep to their own side share a track, and the nets that cross the centre lie in
   mirrored order about the latch outputs, between run, vss and vdd as shields, with a free track
   between each. Extracted, oa and ob carry 29.0 and 29.4 fF and pa and pb 24.7 and 26.5 fF.

   In the CI run each corner's search from the operating point ends at the same code from both
   starts (code 31 at every corner in the power bench), and the peak rows pass from both: 13.05 dBm, 34.6% and 58.30 mW at
   typical, 11.14 dBm and 30.5% at slow_hot. The detector_stage bench on the extracted core
   balances at +9.9 ps at typical and +12.6 ps at fast_cold from either start, 8 to 13 ps later
   than the null code, and makes no decision at the slow corners (next note but one), so the
   balance is still open under the null rows. The larger latch and clock chain draw 1.85 mW from vdd while calibrating (phase_detector
   bench, typical, schematic), and the detector's offset over eight samples is 1.97 ps (1σ).

DC power at peak with the branches aligned
   With the detector running, every code from 0 to 17 drew more than 60 mW at typical (60.08 mW at
   code 16 and 60.02 to 60.04 mW at code 17, the null code with no skew, whole stage with the trim
   held and no logic), and only the late codes came under (59.26 mW at code 31). A search that
   aligned the branches would still have missed pdc_peak. The detector now stops once done is
   high. Its stop input holds the clock chain's NAND output high, so the latch stays in precharge
   and draws no supply current at peak (0.02 mW for the common-mode divider, power_blocks bench).
   pdc_peak reads 58.30 mW at typical from both starts (CI run).

No decision at the slow corners after a slow supply ramp
   At slow_hot and slow_cold the drawn StrongARM does not split its outputs within the clock's
   high phase, so the restoring stage and the NOR latch are not set by the phase, and early keeps
   what the start gives it. From the operating point both of the power bench's starts end at
   code 31 at the slow corners, but with the supply ramped from 0 V over 100 ns (the rows ending in
   _ramp, reset released 13 ns after the supply is full) the search ends at code 0 at both slow
   corners: 10.95 dBm and 27.9% at slow_hot, 11.18 dBm and 29.2% at slow_cold (power bench, no
   skew, extracted core). In the stage at code 16 with no logic (detector_follow bench), early
   stays high at +30 ps at slow_hot from early low and at slow_cold from both starts.

   A run that sweeps the skew slowly at code 16 (+30 to -30 ps over 20 ns and back, extracted
   core, no logic) shows why a balance taken from a fresh start each time hides this: the flag has
   memory. At typical it flips high at -0.4 ps on the way down and low again only at +21 ps on the
   way up, and at slow_hot it never flips. The detector_stage bench's balances (+9.9 ps at typical)
   lie between such thresholds.

   Four attempts, each left out:

   1. pa and pb precharged to vdd by 4 µm PMOS (two halves, one over each input half, in place of
      the pa-pb equalizer), drawn, extracted and run through the whole sign-off. The flag then
      followed ±30 ps at every corner from both starts and the _ramp rows passed (code 3, 11.03 dBm
      and 28.5% at slow_hot; code 15 at slow_cold), but the held-supply search at slow_hot still
      ended at code 3 from early high and 31 from early low, and the null at typical with +8 ps
      fell from 28.2 to 18.2 dB (code 31) and function_typical rose from 7.69 to 9.40 dB. The
      swept-skew run still showed the memory: -1.3 and +25.8 ps at typical, and one flip only
      (-19.7 ps) at slow_hot. At slow_hot the StrongARM now decided for B but its output fell only
      at the end of the high phase, and the restoring pulse on rb (0.85 V for about 100 ps) pulled
      late only to 0.77 V, too little to set the NOR latch.
   2. On top of 1, the NOR latch's set NMOS at 4 and 8 µm in place of 2 µm (extracted netlist
      edited, swept-skew run): slow_hot still flipped only once, at -14.8 ps, and slow_cold once,
      at -9.8 to -11.3 ps.
   3. On top of 1, the restoring inverters doubled (4 and 8 µm), or the coupling resistors
      halved to about 400 Ω (swept-skew runs as in 2): typical flipped at +3.4 and +22.0 ps and at
      -5.1 and +25.8 ps, and slow_hot once only, at -12.2 and -22.4 ps.
   4. The latch's PMOS at 8 µm and the output precharge at 16 µm in place of 4 and 8 µm, because
      at slow_hot the last winner's output was still about 0.1 V below the other when the next
      evaluation began. Drawn (DRC and LVS clean), extracted and put through the whole sign-off
      (``make signoff``, 8 cores). detector_follows then passed at every corner, but from the
      operating point the slow_hot search ended at code 0 from early high, so pout_peak and
      eff_peak failed there (10.94 dBm and 27.93%), the _ramp rows still read 10.95 dBm and
      27.95%, and at typical with +8 ps the search ended at code 31 (null 18.2 dB, function_typical
      9.40 dB). In the swept-skew run (the committed extraction with these widths scaled) the flag
      flipped at -3.9 and +20.8 ps at typical and once only, at -23.2 ps, at slow_hot.

   The cause lies in the latch's speed at 1.08 V on the slow process: its outputs fall together
   for most of a 200 ps high phase and split only at its end, and the restoring pulse that is
   left before precharge is too short to set the NOR latch, so what is left from the last cycle
   decides. We bounded it with ideal parts, each in a one-off run:

   - The schematic StrongARM alone, with an ideal clock (50 ps edges), its inputs held through
     800 Ω and the restoring stage and NOR latch behind it. At slow_hot its outputs split almost in
     proportion to the input within the high phase (0.06, 0.23 and 0.65 V for 4, 16 and 64 mV),
     and early follows a reversal of the input only at 64 mV. With a 360 ps high phase, as a clock
     at half the carrier would give, it follows 4 mV at slow_hot and 1 mV at typical. In this
     bench the schematic's output equalizer (four fingers, so unequal source and drain areas)
     biased the latch by more than 4 mV at typical, and swapping its drain and source moved the
     bias from A to B. The drawn equalizer is its own mirror image.
   - In the stage (extracted core, code 16, the swept-skew run above), with the detector's clock
     replaced by an ideal clock at half the carrier that rises where its own clock rises: +1.9 and
     +11.3 ps at typical and -12.7 and +28.1 ps at slow_hot with the sizes of attempt 4, and no
     flip at slow_cold with either size. There, with today's sizes, the latch's output fell to
     0.11 V at +28 ps, but only about 50 ps before precharge, and ra's pulse (0.83 V) did not
     clear early.
   - The latch's inputs driven by an ideal amplifier from the coupled nodes, so that no kickback
     reaches the filters. With a gain of 1 the committed detector flipped at -4.0 and +11 ps at
     typical and not at all at the slow corners. With a gain of 4 and the sizes of attempt 4:
     -5.1 and +4.9 ps at typical, -11.1 and +14.4 ps at slow_hot, and -6.6 and +15.6 ps at
     slow_cold. At slow_hot the StrongARM's own decision then changed at -1.1 and +7.2 ps, and
     the NOR latch added the rest.
   - The precharge held off by an ideal delay after the tail turns off, so that the restoring pulse
     lasts longer (sizes of attempt 4). With 60 ps at the full rate: +7.0 and +14.8 ps at
     typical, but at slow_hot the precharge then never completed and the latch stuck, and
     slow_cold did not flip either.
     With 100 ps and the ideal clock at half the carrier: +4.3 and +11.6 ps at typical, +1.8 and
     +21.0 ps at slow_hot and one flip only (-0.7 ps) at slow_cold, with the latch's own decision
     keeping 7 to 11 ps.
   - A transistor capture in the extracted netlist (not drawn): a PMOS-input StrongARM on oa and
     ob, clocked with the precharge and reset during the evaluation, in place of the restoring
     stage. It never set the NOR latch (±30 ps, both starts, every corner). At typical the
     precharge raised the winner's output within about 40 ps, before the capture's tail was fully
     on.
   - An ideal capture, taken from the swept-skew runs of attempt 4 as the sign of ob - oa at each
     falling clock edge: +8.7 and +13.3 ps at typical, +7.9 and +15.3 ps at slow_hot and +9.1 and
     +17.9 ps at slow_cold, against the flag's -3.9 and +20.8 ps at typical and a single flip at
     each slow corner.

   So neither a longer evaluation, a later precharge nor four times the input removes the memory at
   the slow corners, because the flag is set by a pulse that ends when the latch precharges, while
   the latch's own decision at the end of its evaluation keeps a window of 5 to 9 ps. Passing needs
   a capture stage that samples that decision before the precharge begins and holds it through the
   precharge without taking time from it (a second latch clocked just ahead of the precharge, reset
   each cycle) in place of the SR latch set by the restoring pulse, and then more gain ahead of the
   latch for the rest of the window. The _ramp rows and detector_follows stay open with these
   figures.

Real-number model
-----------------

model/eldrix_model.sv works at the carrier's fundamental. Each branch is a square of amplitude
2·VDD/π, rounded by an edge time (sinc(πf·t_edge)), behind its switch resistance and its node
capacitance, and the combiner is its two-port with the load, taken from an AC run. The model bench
(tools/model_bench.py) fits these from block runs of the extracted core at each corner. The notes
below are the fits that did not work, in the order they were tried, with the model's error at
θ = 30 and code 16 against the whole stage (model bench).

A linear source at the node
   A Thevenin fit from the core with open outputs and into 20 Ω gave a source of 2.8 - j1.3 Ω,
   which reads as 8.7 pF on the node. An open class-D node swings rail to rail whatever its
   capacitance, and the stage's timing moves with its load, which no linear source can show. The
   node capacitance now comes from an AC run of the stages held at either rail (807 fF at typical),
   and the resistance and the square from the large-signal runs.

Delays taken at θ = 90 only
   With the squares' delays fitted in the whole stage at θ = 90, the model read 0.60 dB high at
   θ = 30 at typical, and with them fitted into equal resistors, 0.28 dB low. The load current
   moves the node while both switches are off, so each square's delay grows with its node's load
   susceptance B, by kappa·B, with one kappa for both stages (0.07 ps/mS at fast_cold to
   0.35 ps/mS at slow_cold). The network is solved again with the susceptances it gives until they
   settle.

Resistance from a resistive load at the slow corners
   With the switch resistance and the edge fitted into 25 Ω (and the open node for the square's
   size), the error was 0.50 dB at slow_hot and 0.90 dB at slow_cold, and into 50 Ω 0.42 and
   0.80 dB. At θ = 30 each node drives a load with a large inductive part (84 + j55 Ω at A and
   37 + j21 Ω at B, slow_cold), and that load's current helps the node across each transition, so
   the square there is larger than the open node suggests. The core now runs into 45 Ω in series
   with 2.27 nH, much like a branch's load at θ = 30, and the resistance is the one for which this
   run and the whole stage at θ = 90 need the same square.

Open-run figures before the limiters had started
   The open run's node phasors and supply current were first taken over the four cycles that end
   at 3.3 ns, before the limiters have started at slow_cold (2.4 ns, limiter bench), and B's delay
   at code 16 was tied to that window. The model then read 0.57 dB low at slow_cold. They now
   come from the run's own code 16 step, which ends at 24 ns.

Code steps read too early
   With two carrier cycles a code, the second cycle still moved by up to 0.67 ps after the large
   steps (16 to 0, 7 to 8). With three cycles a code the third moves by less than 0.02 ps from a
   fourth, so the bench holds each code for three cycles.

Calibration logic flow
----------------------

Flow stopped under make test
   flow/run.sh passed when signoff ran it alone, but under ``make test`` the flow's own make
   inherited MAKEFLAGS (-j2 and --output-sync) from ours and stopped at once with no rule for
   2_1_floorplan.sdc, so CI's first run with the flow bench failed its three rows. The script now
   clears MAKEFLAGS, MFLAGS and MAKELEVEL before it starts the flow.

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

Stage runs slowed by the co-simulation
   With a d_cosim instance in a deck, ngspice lowers trtol from 7 to 1 for the whole circuit. A
   system run of the extracted core at typical took 9.5 CPU-minutes with the trapezoidal rule
   and about twice that with gear, with the same figures. ``set xtrtol=7`` (in the [spice]
   init of signoff/eldrix.toml) and a shorter schedule (release just before a clock edge, carrier source following
   done in 0.2 ns, 8 ns for each of theta = 30 and 0) cut it to 4.6 CPU-minutes, with null, power
   and back-off within 0.02 dB (system bench, typical, -8 ps). A 4 ps step limit saved nothing.

Windows at fixed times
   The power bench's window ended at a fixed 69 ns, 2.5 ns after done, and the source stepped to
   θ = 30 at a fixed time, while tools/fourier.py never read done. One more clock of wait in the
   logic, still within the 12 cycles of cal_cycles, would have measured the "θ = 30" window at
   θ = 90, where the efficiency passes, and a run in which done never rose still gave figures. The
   source now steps from done: benches/stage.inc integrates the time since the source saw done,
   and each deck's schedule of angles is a function of it. fourier.py reads done from the
   waveform, places every window from it and refuses a run where done never rose, a window that
   would end past the run, and one that starts less than 2 ns after done or after the source's
   step. The schedule was sized from the output's settling, read cycle by cycle in the system
   bench (extracted core): across done the output moves by under 0.01 dB, after a 1 ns step to
   θ = 30 it is within 0.02 dB a cycle after 2.5 ns, and the null is within 0.05 dB after 3 ns at
   slow_hot (0.2 dB off after 2.5 ns, which moved the null by 0.05 dB). The system run now ends
   21.7 ns after done instead of 22.6, and the power bench measures θ = 90 and θ = 30 in one run.
   Its figures equal the two earlier runs' within 0.01 dB at typical and slow_hot.

Recalibration never tested at θ = 30
   The recal bench pulsed reset at 66 ns, while the source, which sees done three clocks late, was
   still at θ = 90, so the settle wait of the logic was never exercised, and with both searches at
   code 31 the row could not fail. The pulse now comes from the time the source has run at
   θ = 30, after a settled ten-cycle window that the bench measures (p30_dbm, 4.74 dBm at typical,
   the same as the power bench). The skew is 0 ps, whose null code lies mid-range (17.7 at
   typical, extracted), so a search that ends early or late shows as a change of code. With
   today's detector both searches still end at code 31.

Solver settings of the whole-stage runs
   A system run of the extracted core took 7.6 to 8.0 CPU-minutes on this machine, so the 24 of
   them would not fit a two-core CI. The run was held at its 2 ps step cap on nearly every point
   (42,800 points in 85 ns), and 83% of its time went to loading the devices, three iterations a
   point. KLU saved 5%. A 5 ps cap at reltol 1e-4 saved 10% and moved the null by 0.13 dB, and a
   3 ps cap at reltol 1e-3 moved it by 0.08 dB. reltol 1e-3 with a 4 ps cap halved the run
   (9,600 iterations in place of 18,400 over the first 12 ns) and kept every figure within
   0.02 dB and every code: null 34.89 against 34.89 dB at typical and 31.61 against 31.58 dB at
   slow_hot (-8 ps), 20.11 against 20.10 dB with code 24 in both at fast_cold (+8 ps), and the
   power bench within 0.003 dB at typical and slow_hot. Several nearby settings moved the null
   by 0.05 to 0.4 dB, so the null's last tenth of a dB is numerical, not physical. The idle bench,
   where nothing switches, gives the same figures with 100 ps steps in a tenth of the time.

   With these steps the first clean-clone CI run pinned to two cores took 99.9 minutes, against
   the 100 that the project holds itself to. Its largest items were the 24 system runs (109
   minutes of run time, two at once), the model bench (27), the four power runs (25, while the
   core's configuration shared the cores) and the limiter bench (11). The model bench's
   transients, core_power and the limiter bench then went to reltol 1e-3 (with 4 ps steps where
   they had 2 ps): the model's agreement and smallest trim step moved by 0.001 dB and 0.0004 LSB,
   core_pout_peak by 0.002 dB, and the limiter's figures not at all, in about 60% of the time. KLU
   in the whole-stage benches gave every figure to the last digit printed at typical and
   slow_hot, and the final run took 81.7 minutes and 158 CPU-minutes.

   KLU did change one mismatch sample. In sample 6 at typical the search ended at code 31 for both
   skews with the default solver and at code 0 with KLU (null 40.9 against 14.2 dB at -8 ps). A
   rerun of that sample with the detector's nodes saved shows why: in both runs the latch output
   oa stays above 0.57 V from the second control cycle on while ob falls to 0.01 to 0.2 V, and the
   SR latch keeps the state it took in the first nanoseconds through every decision (early high throughout with the default
   solver, low throughout with KLU). The detector's decision there is set by rounding, not by the
   phase, which is finding 41 at typical. The setting stays. With the redrawn detector (Phase
   detector, Detector kept its power-up state) sample 6 ends at code 31 with -8 ps and code 15
   with +8 ps.

Logic left unknown without a reset edge
   With the first clock edge moved after the release, done never rose. The flops in Icarus reset
   on an edge of rst_n or of the clock, and rst_n was low from time zero with no clock edge
   before its release. rst_n now falls at 0.3 ns.

Layout
------

The core is drawn by layout/core.py, which places the kit's PCells and draws their wiring, and
``make layout`` writes build/gds/core.gds. The script reads every device size from the cells'
SPICE files when it runs, so a resized device moves the drawing with it. ``make layout-png``
draws doc/core_layout.png.

.. image:: core_layout.png

Branch B is drawn once and placed mirrored for A, so the two trim cells, output stages and routes
to out_a and out_b are mirror images about the core's centre line. A branch is one row: NMOS on
the vss rail at the bottom, mirrored PMOS under the vdd rail at the top, and between them a
channel of metal3 tracks, one a net, joined to the gate pads and drain bars by metal4 stubs. From
the centre out come the trim cell's two stages (driver, rppd and inverter each), the output
stage's six inverters and the switches. out reaches the detector on a metal5 line over the
channel's free track, so that no metal3 track runs under it.

Each trim stage has its own bank under the vss rail, with the bank's riser straight below the
stage's bank track. The ctr2 track is stretched so that the second bank clears the first. B's
centring cap sits under the first bank. A has the same cap at the mirrored place as a dummy with
both plates on centre_a, which LVS drops.

A bank is one array of units at a 2.6 by 3.3 µm pitch, each unit over its own switch. The top
plates of a row share one TopMetal1 strip of the minimum width (1.64 µm), and the strips meet in
a spine next to the riser. Each row ends in a dummy under the strip with its bottom plate shorted
to the bank, and the dummy rows above and below are tied to vss. The first bank is four rows of
four and the second three rows of five, so neither has a dummy among its units. Each bit takes
point-symmetric pairs of places, so its centroid is the array's centre, and each bit also gets
its share of the end columns (see the notes below).

The phase detector is a row of the same kind between the branches, on the same vss rail, with
A's side on the left and B's devices placed as mirror images of A's (Phase detector, Detector kept
its power-up state). Its input pair is split into halves in an A B | B A array around the latch,
with a dummy at each end. Its filters, coupling caps and common-mode ladder sit over its
vdd rail, A's filter on the left and B's on the right. The caps whose bottom plate is vss share
one metal5 plate, which two metal5 straps feed from the vss rail. The detector's row is taller than
a branch needs, so the branches are drawn with their vdd rail at the detector's height and the
rails meet end to end. The spare height goes to each branch's channel, where it deepens the drain
block described below.

Supply and output wiring
~~~~~~~~~~~~~~~~~~~~~~~~

The switch current goes straight up to pins over the switches, because Magic's extraction is
capacitance only and no run would see resistance in the wiring. Under the NMOS switch the vss rail
is deepened away from the row into a source bar 8 µm tall, which every source strip joins, and the
bar is stacked from metal1 to a TopMetal2 strap with as many cuts as fit on every level. The PMOS
switch has the same bar in its stretch of the vdd rail. The straps are the vdd and vss pins, one
of each over each branch, where the chip's supply grid lands. The rails keep their own cuts and
TopMetal1 pads elsewhere, stopping 0.25 µm short of the bars, and still carry the drive, the trim
cells and the detector.

On the output side the drain bars and the channel between them form one drain block, 5.9 µm tall,
stacked from metal2 to metal5 with TopVia1 under a TopMetal1 bus 0.33 µm larger on each side. The
out pin sits on the bus over the middle of the NMOS drains, because the NMOS has half the PMOS's
cuts under it. The metal5 line to the detector runs into the block.

The layout script prints the resistance of each path of each branch and stops with an error, and
without writing the GDS, if one is over 0.1 Ω or cannot be computed. It measures the drawn shapes
(cuts are counted in the GDS, and each bar, strap and bus is checked to be covered) and takes the
kit's typical sheet and via values from its ITF file (libs.tech/parasitics/itf/sg13g2_typ.itf).
Each figure is the drop at the worst finger, the one furthest from the pin, over the switch's whole
current. The current is taken to leave the finger strips evenly along the bar, cross the bar in its
lowest metal, rise evenly through every level of cuts and run along the strap or bus to the pin.
A strip that gives off its current evenly drops half its resistance at the far end, or an eighth
when it is fed in the middle (layout/wiring.py, tested in tests/test_wiring.py). The finger metal
over the active belongs to the device and is not counted. Branches A and B print the same figures.

From ``make layout`` (layout/core.py, kit typical values):

======================== ================================ ========== =======================
Path, each branch        Cuts a level                     Resistance Largest terms
======================== ================================ ========== =======================
vss pin to NMOS sources  1122 Via1 to Via4, 333 TopVia1,  0.081 Ω    TopVia2 17 mΩ, metal1
                         64 TopVia2                                  across the bar 14 mΩ
vdd pin to PMOS sources  2346 Via1 to Via4, 702 TopVia1,  0.050 Ω    strap 11 mΩ, TopVia2
                         132 TopVia2                                 8 mΩ
NMOS drains to out pin   2048 Via2 to Via4, 666 TopVia1   0.052 Ω    metal2 across the block
                                                                     22 mΩ, Via2 to Via4 13 mΩ
PMOS drains to out pin   4288 Via2 to Via4, 1386 TopVia1  0.043 Ω    bus 21 mΩ, metal2 10 mΩ
======================== ================================ ========== =======================

Before, the pins sat at the core's centre line and each switch current ran about 60 squares of
2.4 µm rail to them, about 0.9 Ω. Note that 0.1 Ω is met at the kit's typical values only. Its
technology LEF gives higher values for a high-resistance corner (20 Ω a cut on Via1 to Via4
against 9), and no file of the kit gives a temperature coefficient. A one-off run of the same
computation with the LEF's values, outside the build, gives 0.150, 0.086, 0.076 and 0.058 Ω for
the four paths above.

The output and supply wiring uses the kit's DC current limits (from its technology LEF): 1 mA/µm
on Metal1, 2 mA/µm on Metal2 to Metal5, 15 mA/µm on TopMetal1, 16 mA/µm on TopMetal2, 0.4 mA a
via, 1.4 mA a TopVia1 and 10 mA a TopVia2. Outside the detector a finger keeps the PCell's
0.16 µm metal1 alone wherever that carries its current (0.15 mA). The script takes each device's
average current from the branch's flattened netlist: 16 mA for each switch, which is the NMOS
switch's average in core_power at typical (schematic), and for a driver the charge of the gates
it drives, at 2 fF per µm of gate width, 1.2 V and 2.45 GHz. A drain strip gets metal2 over the
top of its length where metal1 alone would carry more, and a source strip over the bottom. Where
the two would overlap, as in the NMOS switch, the sources rise to metal3 through short metal2
pads instead, so that no drain and source metal2 run side by side.

==================== ============================================== =====================
Wiring               Metal                                          Width
==================== ============================================== =====================
output bus           TopMetal1, on a metal2 to metal5 drain block    6.56 µm, 66.2 µm long
drain block          Metal2 to Metal5 with TopVia1                   5.9 µm, 64.5 µm long
source bars          Metal1 to TopMetal2, the strap on top           8 µm, 31.8 µm long
                                                                     (NMOS) and 66.5 µm
                                                                     (PMOS)
vdd and vss rails    Metal1 to Metal3, and TopMetal1                 2.4 µm
NMOS switch fingers  Metal1, with metal2 on 71% of each drain and    0.22 µm each
                     metal3 on 71% of each source
PMOS switch fingers  Metal1, with metal2 on 39% of each drain and    0.22 µm each
                     of each source
==================== ============================================== =====================

A switch averages 16 mA, so a drain strip carries about 0.52 mA in the NMOS and 0.25 mA in the
PMOS. Its peak current is several times that. At the DC limits every level of cuts on the paths
above holds at least 300 mA, each strap 128 mA on either side of its pin, and the bus's TopMetal1
alone 98 mA, of which at most three quarters of a switch's current passes the pin. The lowest
metal of the bars, where the strips join, holds 32 mA in the NMOS source bar and more in the
others, twice the average. Each rail carries about 48 mA.

============ =========== ==============================================
Port         Metal       Place
============ =========== ==============================================
vss, vdd     TopMetal2   straps over each branch's switches, vss over the
                         NMOS and vdd over the PMOS (a pin a branch)
out_a, out_b TopMetal1   output buses, over the middle of each NMOS switch
in_a, in_b   Metal4      bottom edge, either side of the centre
t0 to t4     Metal4      bottom edge, under B's first trim bank
early        Metal3      the detector's early track
============ =========== ==============================================

The wiring of each net, extracted from the drawn core (``signoff extract``, every coupling of the
net counted), against the estimate the schematic carried:

================== ============ ==========================================
Net                Extracted    Estimate
================== ============ ==========================================
out_a, out_b       191 fF       110 fF (50 in the stage, 60 in the combiner)
gate_p             87 fF        40 fF
gate_n             47 fF        25 fF
drive_p            36 fF        12 fF
drive_n            21 fF        8 fF
b                  24 fF        6 fF
a                  7.9 fF       4 fF
delayed            6.8 fF       3 fF
bank1              17.0 fF      4 fF
bank2              16.3 fF      4 fF
centre_a           14.3 fF      2 fF
centre_b           13.3 fF      2 fF
ctr2               9.8 fF       2 fF
middle             9.2 fF       1 fF
================== ============ ==========================================

Of each bank's wiring, 4.1 fF (bank1) and 3.6 fF (bank2) couple to the units' own bottom plates,
0.19 fF for a unit inside the array and 0.32 fF for one in an end column, and about 9 fF is to
vss. The two branches' figures agree within 1 fF.

The supply and output wiring over the switches raised out_a from 188.3 to 190.9 fF and out_b from
188.4 to 191.1 fF (every capacitor on the net in build/extracted/core.spice, summed, before and after), so the branches
still agree within 0.2 fF. The TopMetal2 straps are 0.6 fF of it, since the same drawing with the
bars stopped at TopMetal1 extracts 190.3 fF. The rest is the drain block and the taller branch row,
whose longer stubs also add about 0.2 fF to every other net in the table.

With this wiring, ``signoff run signoff/core.toml`` passes DRC and LVS and gives core_pout_peak
(extracted core, trim at 10000) of 13.10, 11.26, 11.65 and 13.79 dBm at typical, slow_hot,
slow_cold and fast_cold, against 13.10, 11.26, 11.66 and 13.79 dBm before and 11 dBm required. The
extraction sees none of the resistance taken out, so these figures show only that the added
capacitance costs nothing.

Trim unit under the smallest MIM
   The trim cell's units were 1.14 × 1.14 µm, 1.2996 µm², under the kit's 1.30 µm² (MIM.f), and
   were drawn 1.14 × 1.145 µm, which LVS accepts within its 1% tolerance. The schematic has since
   moved to 1.15 µm, and the units are drawn at their size.

TopMetal1 too narrow over a unit
   A unit's own TopMetal1 is 1.26 µm wide, under the 1.64 µm minimum (TM1.a), and at a 2.6 µm
   pitch two units' TopMetal1 cannot keep 1.64 µm apart either. The first drawing joined the top
   plates with one TopMetal1 plane, which covered every unit's metal5 margin and added about
   1.1 fF from the bank to each unit's bottom plate, in parallel with the unit's 1.98 fF. The
   rows now have a strip each, 1.64 µm wide and 3.3 µm apart, which adds 0.19 fF to a unit.

Bank node loaded by its dummies
   In the first drawing the bank node extracted about 35 fF against 5 fF estimated. Besides the
   plane, every dummy of the ring had its bottom plate shorted to the bank, and each such plate
   adds about 0.3 fF of metal5 to substrate. Only the row ends' dummies are on the bank now, and
   the dummy rows are on vss. A bank node extracts 16 to 17 fF, and the trim cell has two of them.

Shorted dummies weight the end columns
   A shorted dummy plate beside a unit at the 2.6 µm pitch added 0.46 fF to that unit. With the
   end dummies 0.75 µm further out it still added 0.15 fF, and the first pattern put t0, t1 and
   t2 in end columns and no t3, so that t3 came to 7.5 LSB and the step into 01000 to 0.48 LSB
   (capacitance, extracted). The end dummies now stand 1.5 µm out, which leaves 0.13 fF, and each
   bit takes its share of end-column pairs. The single pair of t2 goes to the end columns in the
   first bank and inside in the second. The bits now weigh 1, 2.00, 4.09, 8.15 and 16.34 times
   t0, so each major step is about 1.1 LSB.

Dummy among the units
   Fifteen units in rows of four left one place for a shorted dummy, which added 0.46 fF to the
   unit beside it. The second bank is now three rows of five.

Switch fingers stacked
   The first drawing stacked metal1 to metal3 over every NMOS finger and metal1 and metal2 over
   every PMOS one. Drain and source metal side by side at the 0.29 µm gaps of the 0.51 µm finger
   pitch gave each output node about 360 fF of wiring (extracted, 280/590 µm switches). The
   fingers now keep bare metal1 wherever it carries the current, as described above. One version
   of the script gave every strip the whole device's current, so that all fingers were stacked
   again and out extracted 279 fF. With the current shared out, out extracts 189 fF with the
   310/650 µm switches. The same drawing with bare metal1 on every finger, which would break the
   current limits, extracts 167 fF, so the PCell's own metal1 beside the poly and the next finger
   is most of it, and 150 fF cannot be reached without fewer or shorter fingers. About 21 fF of
   the 189 fF couples to gate_p and gate_n, and about 12 fF is the detector's input wiring.

Gate nets mostly in the fingers
   The same metal1 beside each poly finger is most of the gate nets' wiring. The NMOS switch on
   its own extracts 21 fF on its gate, and the metal2 of the drivers' drains, the gate bars and
   the tracks add the rest. The last inverters sit next to the switches, gate_p's nearest.

Source pads too close
   A source's first metal2 pad began less than 0.21 µm above its plain metal2, which gave via
   arrays 0.11 µm apart (V1.b, V2.b), 0.1 µm notches in the widened metal1 (M1.b) and 0.16 µm
   metal2 gaps (M2.b). The pads now start at least 0.21 µm clear.

TopVia1 at the bus's ends
   The drain bars' TopVia1s stood 0.1 µm inside the ends of the TopMetal1 bus (TV1.d, 0.42 µm).
   The bus now runs 0.33 µm past the bars.

Out line on its via
   The metal5 line from out to the detector ended on its via4 at the corridor (M5.c1). It now
   runs 0.25 µm past.

Gate contacts past the bar
   Each gate bar ended at the last finger, so its last contact stood outside the poly and the
   metal1 (Cnt.g, M1.c). The bars now run 0.1 µm past the last finger.

Small metal islands
   Via pads of 0.3 × 0.3 µm and tracks with a single stub broke the minimum area of Metal2 and
   Metal3 (0.144 µm², M2.d and M3.d). Pads are now at least 0.15 µm², and tracks at least
   0.35 µm long.

Via arrays laid over each other
   The switches' drain pads put their via arrays inside those of the output bus, which gave
   merged vias (V2.a, V3.b). The switches have no drain pad. The same happened where the vdd
   rail's pads met the passive block's vdd tie and the steps between the rails, and the rails now
   leave a gap wherever a stub crosses them.

Vias off the grid
   Centred via arrays fell between grid points (via1_drw_Offgrid and the like). Arrays now sit on
   the 5 nm grid with 5 nm to spare on each side.

Well ties and implant
   The n-tap under the vdd rail came 0.2 µm from the well's end (NW.e, 0.24 µm), and the bank's
   row-end p-taps had too little pSD (pSD.k, 0.25 µm²). The n-tap is inset 0.4 µm, and the bank's
   ties are 0.7 × 0.4 µm.

TopVia1 at the plane's edge
   The dummies had their TopVia1 0.23 µm from the edge of the first drawing's plane (TV1.d,
   0.42 µm). The strips and the dummy rows' TopMetal1 now run 0.42 µm past every TopVia1.

Tabs to the larger caps
   On MIMs above a few µm the PCell draws TopMetal1 0.36 to 0.55 µm inside the MIM's edge, so a
   tab that stopped 0.2 µm inside left a gap or a narrow step (TM1.a, TM1.b). The tabs now reach
   into the plate by a length read from the PCell.

Outputs shorted to vdd
   LVS found out_a, out_b and vdd shorted. The detector's vdd rail had put a via stack on the
   metal4 risers that take a and b up to the filters, and rail pads now skip every stub that
   crosses a rail.

Extracted core at the slow corners
   The first drawn core gave 12.68 dBm at typical, 5.75 dBm at slow_hot, 1.19 dBm at slow_cold
   and 13.63 dBm at fast_cold in core_power (extracted), against 9.72 and 9.60 dBm at slow_hot
   and slow_cold from the schematic. At slow_cold B's switch gates rose only to 0.55 to 0.59 V,
   and deleting the bank and centring nodes' wiring from the extracted netlist alone brought that
   run to 7.98 dBm. With the cuts above and the output stage's four-stage drive, the extracted
   core gives 13.10 dBm at typical, 11.26 dBm at slow_hot, 11.66 dBm at slow_cold and 13.80 dBm at
   fast_cold in core_power (extracted, trim at 10000), against 11 dBm.

Bus widened over the switches
   A TopMetal1 bus widened to 15.1 µm, over both switches' fingers and to within 1.64 µm of the
   rails' TopMetal1, halved the bus's part of the output paths, but out extracted 207 fF against
   191 fF, most of the rise to vdd and vss. The bus stays 0.33 µm past the drain block. With the
   out pin midway between the middles of the two switches the NMOS path came to 0.086 Ω, so the
   pin moved over the middle of the NMOS drains, which gives 0.072 Ω, and 0.080 Ω for the PMOS.

Layout builds at the same time
   Three copies of the project ran ``make layout`` at once, and one failed inside the kit's PCell
   library with a missing /tmp/ptap1_code_pre.py, a file that every klayout run writes and
   deletes. Layout builds are run one at a time.
