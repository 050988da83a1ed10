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
a schematic or the model. "Release run" is the release check that the README's results table
records (``signoff run --release`` on both configurations, the core extracted, the limiters,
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
code then holds until the next reset. After done the source may step θ freely. A reset pulse
restarts the search, which again waits for θ = 90.

Electrical characteristics
--------------------------

Minimum, typical and maximum are taken over the four corners (typical, slow_hot at 1.08 V and
125 °C, slow_cold at 1.08 V and -40 °C, fast_cold at 1.32 V and -40 °C) and, where a mismatch run
exists, over its eight fixed-seed samples at typical. The skew is the delay injected into carrier B.
The null and the back-off ratio are given over both skews (-8 and +8 ps) and all corners, and the
detector's balance is that of its own bench with ideal squares over eight samples at typical
(``signoff sim signoff/eldrix.toml phase_detector --corner typical --samples 8``), from -7.0 to
+4.1 ps.

===============================================  =====  =====  =====  ====  ===============================
Parameter                                        Min    Typ    Max    Unit  Run, netlist
===============================================  =====  =====  =====  ====  ===============================
Output power at θ = 90                           11.17  13.04  13.77  dBm   power bench, release run, extracted
Efficiency at θ = 90, drivers included           30.1   34.0   34.0   %     power bench, release run, extracted
Efficiency at θ = 30 (missed, 15 specified)      7.1    8.3    9.1    %     power bench, release run, extracted
DC power at θ = 90                                      59.2          mW    power bench, release run, extracted
Null at θ = 0, ±8 ps (missed, 30 specified)      17.9          41.2   dB    system bench, release run, extracted
The same over 8 mismatch samples (missed)        15.96         45.57  dB    system bench, release run, extracted
P(θ = 90) / P(θ = 30), ±8 ps (missed)            6.51          9.49   dB    system bench, release run, extracted
Clock cycles from release to done                9.24   9.24   9.24         system bench, release run, extracted
Supply power, carriers stopped                   0.04   0.68   1.93   mW    idle bench, release run, extracted
Limiter loop phase margin                        76.9   79.1   90.0   deg   limiter bench, release run, schematic
Limiter start-up                                 0.86   0.96   2.42   ns    limiter bench, release run, schematic
Output power at θ = 90, code 16                  11.19  13.09  13.79  dBm   model bench, extracted
Output power at θ = 30, code 16                  4.48   6.22   7.32   dBm   model bench, extracted
Trim step, mean of 31                            0.64   0.87   1.24   ps    model bench, extracted
Smallest trim step                               0.29   0.33   0.41   LSB   model bench, extracted
Model against transistors at θ = 30              0.02   0.06   0.34   dB    model bench, model
Detector balance, 1σ of 8 (missed, 0.6 planned)         3.65          ps    phase_detector bench, schematic
Core area                                               39977         µm²   core sign-off run, drawn
===============================================  =====  =====  =====  ====  ===============================

The calibration logic passes its own checks: the logic bench (105 cases of skew and detector
offset around the model at its typical parameters) finds no failure and done within 10 clock
edges in every case, the Icarus reset test counts no unknown output bit, and the OpenROAD flow
routes eldrix_cal with no violation and 2.28 ns of setup slack and 0.125 ns of hold slack at the
slow and fast Liberty corners with a 5% derate (logic and flow benches, run of ``make logic`` and
``make flow``).

The rows marked missed are open. The drawn detector's latch is lopsided, so in the transistors
the search ends at code 31 at nearly every corner and skew, and the null and the back-off ratio
follow from that code rather than from the skew. The efficiency at θ = 30 is out of reach for this
output stage. The reasons, with the attempts made, are in doc/design_notes.rst and the open items
in signoff/pending.

Curves
------

Output power and efficiency against θ, from the model at each corner with the trim at code 16
(lines), and the extracted core at θ = 30 and 90 at the same code (points), model bench:

.. image:: pout_eff_theta.png

The null at θ = 0 after the model's own search, against the injected skew (model, with a
detector of no offset). This is what the search would give with a detector that balances where
the model's does. The transistors' search does not follow the skew today (see above).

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
Output at θ = 90, code 16         13.10 dBm  11.19 dBm  11.52 dBm   13.79 dBm
Output at θ = 30, code 16         6.16 dBm   4.22 dBm   4.55 dBm    7.31 dBm
Efficiency at θ = 90              32.4%      27.3%      29.2%       32.3%
Efficiency at θ = 30              10.5%      9.0%       9.7%        10.8%
Skews with a null of 30 dB        -16.5 to   -2.5 to    -13.0 to    -13.5 to
                                  +19.0 ps   +3.0 ps    +20.0 ps    +14.0 ps
Least null within ±8 ps           34.9 dB    29.6 dB    30.8 dB     39.2 dB
Search misses                     27 of 189  76 of 189  37 of 189   63 of 189
Least null over the grid          25.5 dB    23.1 dB    22.8 dB     22.4 dB
================================  =========  =========  ==========  ==========

The model's supply current reads 2 to 9% above the transistors' (model bench), so its efficiency
figures sit below the power bench's. The search aligns the node phases at θ = 90 and the null lies
at θ = 0, and the model puts the null 1 to 4 codes above where the search ends (the step from
alignment to null). At slow_hot that step alone leaves the null near 30 dB for every skew, which
is why the plan asks for a detector balanced at the null code plus half a step rather than at
zero. The model also places the null lower in the window than the transistors do (codes 14.7,
20.6, 22.8 and 13.9 at no skew, against 16.8, 26.8, 30.6 and 14.9 from the null bench on the
extracted core), so its null curve is a guide to the shape, not to the codes.
