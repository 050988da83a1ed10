Design review
=============

The plan was reviewed before design by readers who had only the specification and the plan. Each
finding below was shown with a failing case worked by hand at the fundamental, and the plan was
changed to fix it. A second reading of the plan later added findings 11 and 12. The last column names
the bench or row that covers the finding in the project today.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Compensation built as extra series reactance in the second inductor of each T section makes
       the two lossy sections transfer out_a and out_b differently, after the node the detector
       sees. Calibration then leaves B about 10 ps off the null (-22 dB at typical, -16 dB at
       slow_hot).
     - fatal
     - Identical T sections, with the compensation as shunt legs on out_a (series L-C) and out_b
       (shunt L through a DC block).
     - ``null`` rows of the system bench at every corner; combiner bench (section gain ratio and
       phase difference).
   * - 2
     - The fixed centring delay sat in branch A. With out_a lagging and out_b leading at
       theta = 90, B then asks for 22 to 31 ps with -8 ps of skew, past the +15 ps window. The code
       saturates and the null stays near -23 dB while done rises on time.
     - fatal
     - Centring cap in B's trim cell, driven by a MOS inverter so that it tracks the switch
       resistance. A leads B by convention.
     - System bench at -8 ps and +8 ps, which prints the final trim code (00000 and 11111 flag a
       saturated search).
   * - 3
     - Back-off efficiency passed only with misaligned branches. Aligned for a 30 dB null, the
       efficiency at theta = 30 is 14.3% at typical, while a power bench at mid-code reads 21.6%.
     - fatal
     - The power bench calibrates with the logic before it measures. Switching budget
       24 mW·Ω per branch, Z0 = 38 Ω.
     - ``eff_backoff`` from the power bench, which runs the calibration first; output_stage bench
       prints the switching charge.
   * - 4
     - Peak power 0.8 dB short at slow_hot: the power formula used the Chireix load instead of
       50 Ω, the first inductor's loss carries the whole branch current, and Ron at 125 C is 1.6 to
       1.8 times typical.
     - serious
     - Z0 = 38 Ω from a network solve with these losses.
     - ``pout_peak`` at slow_hot.
   * - 5
     - The offset between aligning at theta = 90 and nulling at theta = 0 grows as (Ron/R)², to
       5 ps at slow_hot, and a bang-bang search stops up to one LSB short.
     - serious
     - The detector's balance is set at the null code plus half an LSB, with an affine bias that
       follows the switch resistance. Not achieved yet: the scheme of 28 to 35 was built and set
       aside, and the first detector's balance misses the null code (signoff/pending).
     - ``null`` rows; detector_stage bench (balance at a fixed code) beside the null bench (null code).
   * - 6
     - A MOS-driven trim cell loses 37% of its window at fast_cold, so -10 to +9.5 ps cannot hold
       ±8 ps plus mismatch.
     - serious
     - RC delay cell dominated by an rppd resistor.
     - trim_delay bench: range, LSB and monotonicity at each corner.
   * - 7
     - At slow_cold the filtered detector inputs have decayed to about 0.6 V when the latch
       integrates, with Vtn near 0.6 V, so the decision may miss half a carrier period.
     - serious
     - Planned as the squarer and ramp detector (28 to 35), whose latch is armed before the ramps
       reach the input pair's turn-on. That scheme was set aside, and the first detector still
       fails to regenerate at the slow corners (signoff/pending).
     - phase_detector bench at slow_cold (slope and instant of the decision).
   * - 8
     - The detector offset of 1 ps (1σ) is 3 ps at 3σ, not the 1.8 ps in the null budget, which
       then totals 4.9 ps against 4.1 ps.
     - minor
     - Detector offset 0.6 ps (1σ).
     - ``null_mismatch``; phase_detector bench over mismatch samples.
   * - 9
     - A model using the ideal combiner equations reads the power at theta = 30 0.46 dB high at
       typical and 1.2 dB high at fast_cold.
     - serious
     - The model takes the combiner's two-port from an AC run of the combiner at the same corner.
     - ``model_agreement`` (model bench, met at every corner: 0.02 to 0.34 dB).
   * - 10
     - With B leading, the theta = 30 load becomes 8 + j24 Ω and the efficiency drops to 12.4%.
     - serious
     - A leads B, stated in the plan, the benches and the datasheet.
     - ``eff_backoff``, with the carriers in the power bench set up so that A leads.
   * - 11
     - The user pulses rst_n for one clock while the stage runs at theta = 30. The source returns
       to theta = 90 three clocks after done falls, but the logic could decide bit 4 one and a half
       clocks after release, with the carriers still outphased. Power-up has the same gap against a
       limiter that takes up to 20 ns to settle.
     - serious
     - The logic waits three control cycles after the reset synchroniser before it decides bit 4,
       so the first capture comes about 4.5 cycles (29 ns) after release and done rises after
       about 9.6 cycles.
     - ``cal_cycles`` (at most 12) in the system bench; ``recal_code``, a one-clock reset pulse
       at theta = 30 with B 8 ps early, whose code must match the first calibration.
   * - 12
     - The only DC block followed the summing node, so out_a reached out_b through four inductors.
       With carriers stopped and the branches resting at opposite rails, about 75 mA would flow.
     - serious
     - A cap_cmim DC block in series with each T section ahead of the summing node, its reactance
       absorbed in the second inductor.
     - combiner bench (``dc_a_to_b_ua``); ``idle_power`` and ``idle_power_corners``, the supply
       power with the carriers stopped, over eight mismatch samples and at every corner.

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms and measured at fixed trim codes without the
logic (whole stage, schematic, figures over the last ten carrier cycles).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The detector's balance is set by latch offset and kickback, not by phase. At typical the
       slope at the decision is 1.2 to 1.5 mV/ps against 14 to 33 mV of offset and kickback, and
       the detector balances at code 8.5 with the null at 17.0, so the null after calibration is
       24 dB.
     - fatal
     - Planned as a new detector (28 to 35), held to a slope of at least 5 mV/ps at the decision,
       a decision within 45 degrees of the compared edges, kickback kept off its memory and a
       common mode settled within a control cycle. It was built and set aside, so this is open.
     - ``null`` rows; detector_stage bench at every corner.
   * - 14
     - At the slow corners the latch fires 51 to 110 degrees after the filtered crossings, where the
       slope is 0.2 to 0.7 mV/ps. early never rises, the search ends at code 0, the null is 9 to
       13 dB and the function row reads 2.6 to 3.0 dB.
     - fatal
     - Planned as a race of two ramps through the pair's turn-on. Its squarers did not switch at
       the slow corners either, so this is open.
     - ``null`` and ``function`` at slow_hot and slow_cold.
   * - 15
     - Kickback charges the AC-coupled latch inputs and stays, giving 8 to 11 codes of hysteresis,
       and the common mode settles with a 24 ns time constant.
     - serious
     - Latch inputs driven through a resistor (about 800 Ω in the first detector), which brought
       the search back to following the skew at typical.
     - System bench at -8 and +8 ps and ``make skews`` (final codes against the skew).
   * - 16
     - The output stage is soft at the slow corners: node fundamentals of 0.43 and 0.41 V at
       slow_hot against 0.69 V for an ideal square, and 9.75 dBm at theta = 90 with the branches
       aligned.
     - fatal
     - Wider switches and a drive chain with fast gate edges at slow_hot.
     - ``pout_peak`` at slow_hot; output_stage bench (node fundamental beside its ceiling).
   * - 17
     - Each branch's timing depends on its load. The step from alignment at theta = 90 to the
       null at theta = 0 is 6.2 ps at typical and 24 ps at slow_hot, and the null code (46.5)
       lies outside the window at slow_hot.
     - fatal
     - A stiff stage with a short, corner-stable non-overlap, and the window centred on the null
       code at every corner.
     - null bench (null and alignment codes at every corner); system bench codes.
   * - 18
     - Crowbar current in the split last drivers takes 11.5 mW at typical and theta = 30, 1.9
       times the CV²f of the switch gates, so the efficiency at theta = 30 is 14.3% at typical
       and 11.8% at fast_cold.
     - serious
     - Drive power at most 5 mW a branch at typical and 6.5 mW at fast_cold. The drive that
       holds pout_peak at slow_hot takes 9.8 mW at typical, so this is open (signoff/pending).
     - ``eff_backoff``; output_stage bench (drive power).
   * - 19
     - The compensation ignores the 675 fF on each output node and the loss in the sections: the
       nodes see +40.6 and -19.1 mS instead of ±30 mS.
     - serious
     - Legs tuned for a net ±B_C with the core attached.
     - combiner bench (net susceptance at each node); ``eff_backoff``, ``function``.
   * - 20
     - The benches clock the logic at exactly the carrier over 16, so the detector is read at one
       carrier phase only.
     - serious
     - 153 MHz in every bench.
     - power, system and recal benches.
   * - 21
     - With +8 ps at typical the search ends at code 0, so the claim that it follows the skew rests
       on one unclipped point.
     - minor
     - The system bench at -4, 0 and +4 ps as a recorded make target.
     - ``make skews`` (README).
   * - 22
     - The documents had drifted from the files (block benches said to gate nothing, a detector
       bias that the netlist lacked, ports that no netlist has, figures without a run).
     - minor
     - Documents brought in line with the files.
     - Reading.

Review of the revised plan
--------------------------

One reader checked the revised plan's targets against each other, the measured first cut and the
physics, by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The output stage targets could not all hold. Today's switches allow at most 0.73 to 0.77 of
       2·VDD/π at slow_hot even with ideal edges, 1.2 times the switches needs 4.8 mW of gate
       drive, and switches 0.7 times as wide leave 10.3 to 10.9 dBm at slow_hot.
     - serious
     - Switches about 1.1 times the first cut's, drive at most 5 mW a branch at typical and
       6.5 mW at fast_cold, and the 20% stretch at theta = 30 left to a segmented stage.
     - ``pout_peak`` at slow_hot; ``eff_backoff`` at fast_cold; output_stage bench.
   * - 24
     - Balance within 1 LSB, the search's own stop of up to 1 LSB and 0.9 LSB of hysteresis add
       2.45 ps at typical, and with 1.8 ps of offset the null is 29.1 dB.
     - serious
     - The search's end judged (within half an LSB plus 1 ps of the null code), the balance set at
       the null code plus half an LSB, hysteresis at most a quarter LSB and offset at most 0.6 ps.
     - ``null_mismatch``; detector_stage bench. The detector's offset over 8 samples is 1.97 ps
       (1σ, phase_detector bench, schematic) and stays open as ``detector_offset``.
   * - 25
     - 30 minutes on 8 cores at the first cut's 70% use holds about 170 CPU-minutes; three more
       system runs and extraction would pass it.
     - serious
     - Extra skews as a make target, one extracted system run timed first, trimmed settle margins
       and the two configurations run side by side.
     - CI time recorded in the README.
   * - 26
     - A combiner loss of at most 1 dB at theta = 90 is out of reach at Q = 15 and Z0 = 38 Ω.
     - minor
     - Budget 1.35 dB.
     - combiner bench (loss).
   * - 27
     - Five bits of 1.0 ps reach -16 to +15 ps, not ±16 ps, and the first cell measured -17.2 to
       +13.7 ps.
     - minor
     - LSB of at least 1.07 ps at typical with an even step, from a bank split over two stages.
       The drawn cell gives 1.00 ps on the schematic, so this is open (signoff/pending).
     - trim_delay bench (LSB, window and DNL at every corner).

Review of the changed detector scheme
-------------------------------------

Before it was built, the squarer and ramp detector was read by one reviewer who had only the
specification and the changed plan, and who worked each case by hand at the worst corner. The
scheme as proposed filtered each output node with one pole, squared it with a self-biased
inverter, started an RC ramp from each squared edge and compared the two ramps in a StrongARM
clocked from A's squared edge.

The scheme was then built with the fixes below and measured (doc/design_notes.rst, Phase
detector). At typical its search followed the skew, but at the slow corners neither squarer
switched on the filtered output nodes, its offset over eight mismatch samples was 3.98 ps (1σ)
against 0.6 ps, and it drew 4.2 mW while calibrating. The core therefore keeps the first
detector, and the last column names the benches of the built scheme, which are not in the
project today.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Checked on the built scheme by
   * - 28
     - The bias that should track the switch resistance was an NMOS in series with one filter
       resistor. It passes only vdd - Vt, so at slow_cold the biased filter swings 0.04 to 0.49 V
       against 0.07 to 1.01 V, and the bias reads -23 ps instead of +2.6 ps.
     - fatal
     - The MOS sits in the ground return of one filter capacitor, where its drain moves only a
       few tens of millivolts.
     - Stage-level detector bench (balance against the null code at every corner).
   * - 29
     - The latch was clocked 60 ps after A's edge at typical and about 90 ps at the slow corners,
       when the ramps are near 0.84 V and rise at 3.8 to 4.1 mV/ps, 82 degrees after their start.
       The pair does not conduct before about 63 ps at slow_cold anyway.
     - serious
     - Both ramps start through a matched delay, so the latch is armed before they reach the
       pair's turn-on and the decision is a race through it, at (vdd - Von)/tau. The decision
       instant is counted from the ramp start.
     - phase_detector bench and stage-level detector bench (slope and instant at every corner).
   * - 30
     - The offset budget recomputes to about 1.06 ps (1σ) against 0.6 ps: the filtered slope is
       6.4 mV/ps, the first squarer cancels only about half its trip offset under large-signal
       drive, and small ramp capacitors and filter parts add 0.55 and 0.3 ps.
     - serious
     - Devices sized for matching (first squarer at least 2 µm² a device, ramp cap at least
       45 µm²), paid for in power while calibrating.
     - ``detector_offset`` (8 samples, sigma).
   * - 31
     - The step from alignment to null grows about as the square of the switch resistance
       (1.61 ps at 2.9 Ω, 4.56 ps at 5.2 Ω) while a MOS bias grows linearly, leaving up to 2.4 ps
       at slow_hot.
     - serious
     - An affine bias: a part that follows the switch resistance less a fixed passive part.
     - Stage-level detector bench; ``null`` at slow_hot.
   * - 32
     - The detector would draw about 1.5 to 2 mW against the 0.8 mW budget, and the efficiency
       rows are measured after calibration.
     - minor
     - The detector is switched off while done is high.
     - phase_detector bench (power while calibrating and once done); ``eff_backoff``.
   * - 33
     - A half-LSB cap on one ramp shifts the balance by its share of the time to the decision,
       which follows MOS delay and the pair's threshold, not the trim's RC: 0.84 to 0.96 LSB at
       slow_cold.
     - serious
     - The half LSB is a time shift built like a trim unit, ahead of the ramp.
     - Stage-level detector bench (balance against the null code at every corner).
   * - 34
     - The squarers are self-biased feedback inverters, and the specification asks for the
       stability and start-up of each such block.
     - minor
     - Rows of our own for the squarers' loop phase margin and start-up.
     - ``squarer_stability``, ``squarer_startup``.
   * - 35
     - Small inverters fed by a 0.3 V sine gave less than unity gain at 2.45 GHz in the first
       cut, and at slow_cold Vtn + \|Vtp\| exceeds vdd, so the squarer works only as a
       large-signal switch there.
     - minor
     - The squarer is measured at slow_cold (edge delay and trip offset over mismatch) before its
       offset terms are taken.
     - phase_detector bench at slow_cold.

Found sound by the same reading: the sign of the ramp difference for every skew the calibration
meets, the ramp reset residue (equal in both paths), metastability (204 ps to resolve against
115 ps needed at slow_cold for 1 ps), the logic's rule with the balance at the null plus half an
LSB (it rounds to the nearest code), the squarers' settling within a control cycle, the filter's
load on the output nodes (about 0.07 mW at 3 kΩ), and the harmonic residue after one pole (under
1 degree between the branches for a stiff stage). The reviewer estimated the detector's noise at
about 0.15 ps rms a decision from a hand calculation, not from a .noise run.

Review of the landed design
---------------------------

The whole specification was built when this review was held. The design was read as netlists,
layout and extracted netlist, a clean clone was run through CI, a second reader hunted faults that
the project's own documents did not state, and review runs measured the power of each block on the
schematic. Findings 36, 40 to 42, 48, 49 and 51 concern the phase detector. Its latch and its
drawing changed with finding 52, and what stays open is listed in signoff/pending under the rows
it breaks.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - The drawn latch is not a mirror image: 5.1 fF from the clock to ob against 1.9 fF to oa,
       6.4 fF from ob to pb against 2.0 fF from oa to pa, 4.2 fF from gb to oa against 0.05 fF
       from ga to ob. The search ends at code 31 at nearly every corner, skew and sample.
     - fatal
     - Latch and tracks drawn as mirror images, with the latch beside the centre line (design
       notes, Detector kept its power-up state). The script that compares each net's extracted
       capacitances with its mirror's is not built.
     - ``null``, ``null_mismatch``, ``function`` (open, signoff/pending).
   * - 37
     - The vdd and vss pins sat at the core's centre line, so each switch current ran about 60
       squares of 2.4 µm rail, about 0.9 Ω in series with each switch that the capacitance-only
       extraction does not see, worth 0.5 to 0.7 dB at slow_hot.
     - serious
     - vdd and vss pins on TopMetal2 straps over each branch's switches, and a short output bus
       over a drain block. The layout script prints each path's resistance and stops above 0.1 Ω.
     - layout/core.py's printed resistances (0.050 to 0.081 Ω at the kit's typical values);
       ``pout_peak`` and ``core_pout_peak`` at slow_hot.
   * - 38
     - The recal bench pulsed reset while the source was still at theta = 90, so finding 11 was
       never exercised, and with both codes at 31 the row could not fail.
     - serious
     - The pulse comes once the source has run at theta = 30 for a settled ten-cycle window, whose
       output the bench prints, and the skew is 0 ps, whose null code lies mid-range.
     - ``recal_code``. With today's detector both searches still end at code 31.
   * - 39
     - The power bench's window ended at a fixed 69 ns and fourier.py never read done, so one more
       clock of wait would have measured the theta = 30 window at theta = 90.
     - serious
     - The source steps from done, and fourier.py places every window from the done it reads in
       the waveform. It refuses a run where done never rose, a window past the run's end and a
       window that starts less than 2 ns after done or after the source's step.
     - Power, system and recal benches; tests of fourier.py with a late and a missing done.
   * - 40
     - The detector's common mode settles with about 21 ns, three control cycles, and kickback
       lifts it about 0.1 V during the search. From rest it is near 0.4 V at the first decision.
     - serious
     - Common mode settled within a control cycle from rest, or precharged during reset. Left to
       the detector's redesign.
     - ``null`` rows (open).
   * - 41
     - Near the balance at the slow corners neither latch output regenerates (0.37 and 0.42 V),
       so early and late are both forced high, a clean "B early" after the buffer.
     - serious
     - A latch resized for the slow corners, and a restoring stage with cross-coupled pull-downs
       before a NOR SR latch. The detector benches do not yet judge oa and ob.
     - The ``_early_low`` rows; ``null`` rows (open).
   * - 42
     - Detector offset 3.65 ps (1σ, 8 samples, schematic) against 0.6 ps.
     - serious
     - A preamplifier with a large input pair, or a far larger pair. Not built. The resized latch
       of finding 52 gives 1.97 ps.
     - ``detector_offset`` and ``null_mismatch`` (open).
   * - 43
     - The design notes said the stage stays near 15% at theta = 30 even without the drive's power,
       which measurement does not support.
     - serious
     - A breakdown of the DC power by block at theta = 90 and 30 as a recorded run, and the
       analysis rewritten from it.
     - ``make power-blocks`` and the output_stage bench's ideal-gate power (datasheet, Power by
       block); the reason of ``eff_backoff`` in signoff/pending.
   * - 44
     - CI took 60 minutes and 315 CPU-minutes on 8 cores, about 105 to 115 minutes estimated on two.
     - serious
     - One power run a corner, the planted trim fault on the trim cell's own bench at typical, and
       windows sized from measured settling.
     - The pinned two-core run recorded in the README.
   * - 45
     - done rises on the tenth rising clock edge after release, 9 to 10 cycles after it, while the
       documents said 9.2 to 9.6.
     - minor
     - Documents.
     - README and datasheet.
   * - 46
     - A drive at 1.3 times the gate power cannot hold pout_peak at slow_hot, where the gate
       edges are already 80 to 100 ps and a drive 0.67 times as wide gave 10.96 dBm.
     - fatal
     - The drive stays sized from the slow_hot edges (1.85 times the ideal-ramp gate power), and
       eff_backoff stays open for this topology.
     - ``pout_peak`` at slow_hot; output_stage bench (drive against ideal-ramp gate power).
   * - 47
     - A trim cell of at most 0.65 mW with a larger step cannot be built, because its fixed loads
       already pin about 230 fF.
     - serious
     - Budget 1.1 to 1.3 mW a cell. The bank is resized against the extracted loads with the
       detector's redesign.
     - trim_delay bench (power, LSB).
   * - 48
     - One bias element cannot follow the step from alignment to null, which grows about as Ron
       squared (1.0, 3.4, 11.8 and 12.3 ps over the corners), and an element on one side alone
       fails the mirror check.
     - serious
     - A fixed part plus a part that follows the switches under load, with a twin on A's side.
       Left to the detector's redesign.
     - ``null`` rows (open).
   * - 49
     - Two-threshold logic bridges would give the clock unknown edges, and still miss early and
       late both high.
     - serious
     - The bridges stay single-threshold (benches/stage.inc), and regeneration is to be judged on
       the latch outputs in the detector benches with the detector's redesign.
     - ``logic_bench`` and the system bench's bridges; detector benches (open).
   * - 50
     - At most 170 CPU-minutes cannot hold the required runs: the 24 system runs alone take about
       110.
     - serious
     - The pinned two-core run is judged instead of a CPU total, with one power run a corner.
     - The pinned two-core run recorded in the README.
   * - 51
     - The plan's null target of 33 dB contradicted its own 3.95 ps budget, which gives 30.3 dB.
     - minor
     - Target 30 dB within the budget.
     - ``null`` rows (open).
   * - 52
     - The detector's SR latch kept its power-up state. Started with early low, the search ended at
       code 0, failing pout_peak, eff_peak and pdc_peak.
     - serious
     - Latch resized and redrawn mirrored, restoring stage, stopped after done.
     - The ``_early_low`` rows.
   * - 53
     - At the slow corners the detector makes no decision, so after a 100 ns supply ramp the
       search ends at code 0 and pout_peak and eff_peak fail at slow_hot.
     - serious
     - Four detector attempts left out; open.
     - The ``_ramp`` rows and ``detector_follows`` (open).
