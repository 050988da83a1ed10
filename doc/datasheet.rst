eldrix datasheet
================

eldrix is a Chireix outphasing transmitter stage for IHP SG13G2 at 2.45 GHz. Two class-D branches
are driven by constant-envelope carriers whose phase difference is 180 - 2θ degrees, and a lumped
summing combiner adds their fundamentals into 50 Ω, so the output power follows sin²θ and the
amplitude is carried by θ alone. After reset a StrongARM phase detector and a five-step search set
a delay trim in branch B, so that the two branches cancel at θ = 0. The core (both trim cells,
both output stages and the detector) is drawn. The limiters, the combiner and the calibration
logic (eldrix_cal) sit outside it.

Every figure below names the run that made it and says whether it comes from the extracted core,
a schematic or the model. "CI run" is the clean-clone CI run pinned to two cores that the README's
results table records (``make test``, both configurations, the core extracted, the limiters,
combiner and logic from their schematics and RTL). "Model bench" is the ``make model-params`` run of the model bench, which simulates the
extracted core, the limiters and the combiner at code 16 and fits the model to them.

Ports
-----

==============  ===========  =========  ==============================================================
Port            Lives in     Direction  Description
==============  ===========  =========  ==============================================================
in_a, in_b      eldrix       input      rail-to-rail carriers from 50 Ω with 30 ps edges; A leads B
                                        by 180 - 2θ degrees
out_a, out_b    eldrix       output     branch outputs, into the combiner's two inputs
t0 to t4        eldrix       input      branch B's trim code, from eldrix_cal through buffers
stop            eldrix       input      stops the detector, from eldrix_cal's done through a buffer;
                                        while it is high the detector draws no supply current
early           eldrix       output     the detector's decision, high while B is early
rf              combiner     output     RF power into 50 Ω
clk             eldrix_cal   input      control clock, 153 MHz, asynchronous to the carriers
rst_n           eldrix_cal   input      reset, asserted low asynchronously, released through a
                                        two-flop synchroniser
done            eldrix_cal   output     high once calibration has finished
trim[4:0]       eldrix_cal   output     branch B's trim code; 00000 or 11111 means the search reached
                                        a range end
vdd, vss        eldrix       supply     1.2 V (1.08 to 1.32 V), -40 to 125 °C
==============  ===========  =========  ==============================================================

Carrier and calibration timing
------------------------------

While done is low the carrier source must hold θ = 90, that is both carriers in phase. After rst_n
is released the synchroniser takes two clock edges and the logic waits three more cycles before it
decides the first bit, so the carriers must be in phase and the supply valid from 25 ns after the
release. One bit is decided on each rising edge of clk from the detector's flag, which is taken on
the falling edge. done rises with the last bit, on the tenth rising edge of clk after the
release, so 9 to 10 control cycles after it depending on where the release falls in the clock
period (logic bench; the system bench releases 0.5 ns before an edge and reads 9.24 cycles), and the
code then holds until the next reset. After done the source may step θ freely, and done, through
a buffer at the stop input, holds the detector in precharge so that it draws no supply current. A
reset pulse restarts the detector and the search, which again waits for θ = 90.

Electrical characteristics
--------------------------

Minimum, typical and maximum are taken over the four corners (typical, slow_hot at 1.08 V and
125 °C, slow_cold at 1.08 V and -40 °C, fast_cold at 1.32 V and -40 °C) and, where a mismatch run
exists, over its eight fixed-seed samples at typical. The skew is the delay injected into carrier B.
The null and the back-off ratio are given over both skews (-8 and +8 ps) and all corners, and the
detector's balance is that of its own bench with ideal squares over eight samples at typical
(``signoff sim signoff/eldrix.toml phase_detector --corner typical --samples 8``), from +7.8 to
+13.8 ps.

===============================================  =====  =====  =====  ====  ===============================
Parameter                                        Min    Typ    Max    Unit  Run, netlist
===============================================  =====  =====  =====  ====  ===============================
Output power at θ = 90                           11.14  13.05  13.77  dBm   power bench, CI run, extracted
Efficiency at θ = 90, drivers included           30.5   34.6   34.6   %     power bench, CI run, extracted
Efficiency at θ = 30 (missed, 15 specified)      7.5    8.7    9.4    %     power bench, CI run, extracted
DC power at θ = 90                                      58.3          mW    power bench, CI run, extracted
Null at θ = 0, ±8 ps (missed, 30 specified)      20.8          44.7   dB    system bench, CI run, extracted
The same over 8 mismatch samples (missed)        16.78         48.84  dB    system bench, CI run, extracted
P(θ = 90) / P(θ = 30), ±8 ps (missed)            6.46          9.23   dB    system bench, CI run, extracted
Clock cycles from release to done                9.24   9.24   9.24         system bench, CI run, extracted
Supply power, carriers stopped                   0.04   0.69   1.93   mW    idle bench, CI run, extracted
Limiter loop phase margin                        76.9   79.1   90.0   deg   limiter bench, CI run, schematic
Limiter start-up                                 0.86   0.96   2.42   ns    limiter bench, CI run, schematic
Output power at θ = 90, code 16                  11.14  13.09  13.79  dBm   model bench, extracted
Output power at θ = 30, code 16                  4.53   6.29   7.38   dBm   model bench, extracted
Trim step, mean of 31                            0.64   0.87   1.23   ps    model bench, extracted
Smallest trim step                               0.29   0.33   0.42   LSB   model bench, extracted
Model against transistors at θ = 30              0.02   0.06   0.36   dB    model bench, CI run, model
Detector balance, 1σ of 8 (missed, 0.6 planned)         1.97          ps    phase_detector bench, schematic
Detector supply power while calibrating                 1.85          mW    phase_detector bench, schematic
Core area                                               47062         µm²   core configuration, CI run, drawn
Supply and output path, kit typical values       0.043         0.081  Ω     layout/core.py, drawn
===============================================  =====  =====  =====  ====  ===============================

The calibration logic passes its own checks: the logic bench (105 cases of skew and detector
offset around the model at its typical parameters) finds no failure and done within 10 clock
edges in every case, the Icarus reset test counts no unknown output bit, and the OpenROAD flow
routes eldrix_cal with no violation and 2.28 ns of setup slack and 0.125 ns of hold slack at the
slow and fast Liberty corners with a 5% derate (logic and flow benches, run of ``make logic`` and
``make flow``).

At typical and fast_cold the power, efficiency and DC power at θ = 90 hold whichever state the
detector's SR latch powers up in: the power bench runs each corner with the latch started both
ways, and the search ends at the same code from both. At slow_hot and slow_cold the detector makes
no decision, so the search ends at code 31 or code 0 depending on how the chip powers up. With the
supply held from the operating point both starts end at code 31, but after a 100 ns supply ramp
the search ends at code 0, and the output at θ = 90 falls to 10.95 dBm and the efficiency to 27.9%
at slow_hot, below their limits (11.18 dBm and 29.2% at slow_cold; power bench with supply_ramp,
no skew, extracted core). The rows marked missed are open. The detector balances late (at code 16,
+9.9 ps of skew at typical and +12.6 ps at fast_cold, detector_stage bench on the extracted core),
makes no decision at the slow corners, and its flag keeps memory of its last decisions, so the
search ends at code 31 in six of the eight corner runs, and the null
and the back-off ratio follow from that code rather than from the skew. The efficiency at θ = 30
is out of reach for this output stage. The reasons, with the attempts made, are in
doc/design_notes.rst and the open items in signoff/pending.

Power by block
--------------

``make power-blocks`` runs the stage on the schematic with each block on a supply of its own.
The limiters, trim cells, drives, switches and detector are wired as in eldrix and the core, with
their wire-load capacitors, and drive the combiner and 50 Ω from carriers with 30 ps edges. The trim is
held at the whole code nearest each corner's null code on the schematic (null bench with
``--schematic``: 11.73, 17.63, 21.27 and 11.45), so codes 12, 18, 21 and 11. One run per corner
takes ten settled carrier cycles at θ = 90 and then ten at θ = 30. Each cell gives θ = 90 / θ = 30.
The power into the combiner is the mean of v·i at out_a and out_b, and the power into 50 Ω is that
of the fundamental. The node phase is that of out_b's fundamental against out_a's, 0 and -120° for
an ideal stage.

==============================  ===================  ===================  ===================  ===================
mW unless given                 typical, code 12     slow_hot, code 18    slow_cold, code 21   fast_cold, code 11
==============================  ===================  ===================  ===================  ===================
Drive A                         9.77 / 9.94          7.07 / 7.35          7.19 / 7.43          12.76 / 12.77
Drive B                         9.66 / 9.91          7.00 / 7.29          7.12 / 7.38          12.59 / 12.75
Switches A                      18.10 / 6.14         12.55 / 3.46         12.36 / 2.87         21.18 / 9.87
Switches B                      18.02 / 6.56         14.11 / 5.14         13.98 / 4.38         20.78 / 7.82
Trim cells, both                2.56 / 2.56          2.03 / 2.03          2.03 / 2.03          3.18 / 3.18
Phase detector, stopped         0.02 / 0.02          0.02 / 0.01          0.02 / 0.01          0.03 / 0.03
Limiters, both                  1.04 / 1.04          0.68 / 0.68          0.69 / 0.69          1.35 / 1.35
Total DC power                  59.17 / 36.16        43.46 / 25.96        43.39 / 24.79        71.86 / 47.76
RF power into the combiner      25.92 / 7.37         17.54 / 4.84         19.18 / 4.92         29.71 / 9.13
RF power into 50 Ω              20.46 / 4.27         13.41 / 2.28         14.66 / 2.31         23.98 / 5.64
The same, dBm                   13.11 / 6.30         11.27 / 3.59         11.66 / 3.63         13.80 / 7.51
Efficiency, %                   34.6 / 11.8          30.9 / 8.8           33.8 / 9.3           33.4 / 11.8
Node phase of B against A, °    -3.5 / -132.6        -16.2 / -142.6       -16.9 / -142.8       -0.5 / -126.2
==============================  ===================  ===================  ===================  ===================

The detector is stopped in these runs, as it is once calibration is done, and draws only its
common-mode divider's current. The runs use gear integration, because the trapezoidal rule stopped
75 fs into the fast_cold run.

The drive's power against the power that the switch gates draw from ideal ramps comes from the
output_stage bench (``signoff sim signoff/eldrix.toml output_stage`` at the four corners,
schematic). Besides the two stages with their drives, the bench runs a second pair of switches
with every gate on an ideal 50 ps ramp from rail to rail, and reads the charge that each gate's
pull-up draws over ten cycles. Both pairs run at θ = 90 into their own combiner and 50 Ω.

==================================  ===============  ===============  ===============  ===============
Figure                              typical          slow_hot         slow_cold        fast_cold
==================================  ===============  ===============  ===============  ===============
Drive power A / B, mW               9.78 / 9.63      7.03 / 6.99      7.14 / 7.12      12.77 / 12.58
Ideal-ramp gate power A / B, mW     5.32 / 5.06      3.94 / 3.62      3.97 / 3.68      6.96 / 6.73
Drive over ideal-ramp gate power    1.87             1.85             1.86             1.85
Gate charge, A's NMOS / PMOS, pC    0.61 / 1.20      0.50 / 0.99      0.51 / 1.00      0.73 / 1.43
Switch gate edges, 10 to 90%, ps    53 to 70         77 to 100        70 to 93         39 to 50
Output, drive / ideal ramps, dBm    13.04 / 13.07    11.01 / 11.27    11.40 / 11.61    13.78 / 13.78
==================================  ===============  ===============  ===============  ===============

What these figures mean for the efficiency at θ = 30 is worked out in doc/design_notes.rst
(Efficiency at θ = 30 out of reach).

Curves
------

Output power and efficiency against θ, from the model at each corner with the trim at code 16
(lines), and the extracted core at θ = 30 and 90 at the same code (points), model bench:

.. image:: pout_eff_theta.png

The null at θ = 0 after the model's own search, against the injected skew (model, with a
detector of no offset). This is what the search would give with a detector that balances where
the model's does. The transistors' search ends at code 31 at most corners today (see above).

.. image:: null_skew.png

Branch B's delay against its trim code, from the model bench's open run of the extracted core:

.. image:: trim_transfer.png

The drawn core (``make layout-png``):

.. image:: core_layout.png

Model sweeps
------------

``make sweeps`` runs the model at each corner over θ from 0 to 90° at code 16, over skews of -20
to +20 ps in 0.5 ps steps, and over a grid of 21 skews (-20 to +20 ps) and 9 detector offsets (-2
to +2 ps). Each skew and grid point runs the model's own five-step search, whose detector reads the
node phases at θ = 90, and then takes the output at θ = 0 with the code it found. The table is the
summary that ``make sweeps`` printed from the parameters in tests/cases (``make model-params``). A
search miss is a grid point whose null is under 30 dB.

================================  =========  =========  ==========  ==========
Model figure                      typical    slow_hot   slow_cold   fast_cold
================================  =========  =========  ==========  ==========
Output at θ = 90, code 16         13.09 dBm  11.13 dBm  11.45 dBm   13.79 dBm
Output at θ = 30, code 16         6.23 dBm   4.26 dBm   4.57 dBm    7.36 dBm
Efficiency at θ = 90              32.9%      27.5%      29.3%       32.8%
Efficiency at θ = 30              10.9%      9.3%       10.0%       11.2%
Skews with a null of 30 dB        -16.0 to   -2.0 to    -12.5 to    -13.5 to
                                  +19.5 ps   +1.0 ps    +20.0 ps    +14.5 ps
Least null within ±8 ps           35.2 dB    29.1 dB    30.2 dB     39.2 dB
Search misses                     27 of 189  82 of 189  38 of 189   63 of 189
Least null over the grid          24.8 dB    22.7 dB    22.5 dB     22.0 dB
================================  =========  =========  ==========  ==========

The model's supply current reads 2 to 10% above the transistors' (model bench), so its efficiency
figures sit below the power bench's. The search aligns the node phases at θ = 90 and the null lies
at θ = 0, and the model puts the null 2 to 4 codes above where the search ends (the step from
alignment to null). At slow_hot that step alone leaves the null near 30 dB for every skew, which
is why the plan asks for a detector balanced at the null code plus half a step rather than at
zero. The model also places the null lower in the window than the transistors do (codes 15.5,
21.0, 23.1 and 14.6 at no skew, against 17.7, 27.8, 31.5 and 15.6 from the null bench on the
extracted core), so its null curve is a guide to the shape, not to the codes.
