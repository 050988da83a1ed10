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
     - Detector bias of about 2 ps plus half an LSB towards a later B, made with MOS-driven
       capacitance.
     - ``null`` rows; phase_detector bench prints its balance point in ps.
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
     - Filtered inputs AC-coupled to a common mode near 0.8 V, and the clock timed to sample near
       the filtered crossing.
     - phase_detector bench at slow_cold with a 1 ps input (decision time).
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
     - ``model_agreement`` (the model is not built yet and the row is pending).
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
