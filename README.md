# eldrix

eldrix is a Chireix outphasing transmitter stage for IHP SG13G2 at 2.45 GHz. Two constant-envelope
class-D branches are driven by carriers whose phase difference is 180 - 2θ degrees, carrier A
leading, and a lumped summing combiner adds their fundamentals into 50 Ω, so the output power
follows sin²θ. After reset, a StrongARM phase detector and a five-step successive-approximation
search set a delay trim in branch B, so that the branches cancel at θ = 0. The circuit is
hand-written SPICE on the kit's sg13_lv devices, the calibration logic is SystemVerilog, and the
two are simulated together in ngspice through d_cosim and Icarus. The core (both trim cells,
both output stages and the detector) is drawn by a klayout script and simulated from Magic's
extraction. A real-number SystemVerilog model (model/eldrix_model.sv), fitted at each corner to
block runs of the extracted core, carries the full outphasing sweep and the search. The datasheet
is doc/datasheet.rst.

```
        50 Ω                                                          off-core combiner
in_a ─/\/\─► limiter ─► trim_delay (10000) ─► output_stage ─► out_a ─┬─ comp_a ─ L ─┬─ L ─ Cdc ─┐
                                                                      │             C            ├─► rf (50 Ω)
in_b ─/\/\─► limiter ─► trim_delay ◄─ trim ─► output_stage ─► out_b ─┼─ comp_b ─ L ─┬─ L ─ Cdc ─┘
                             ▲                                        │             C
                             │                         phase_detector ◄ out_a, out_b
                  trim[4:0]  └──── eldrix_cal ◄─────────── early ◄──┘   ◄── clk, rst_n
                                        └──► done ──► stop of phase_detector
```

## Ports

The analog top is the subcircuit `eldrix` in cells/eldrix.spice (limiters and core). The
combiner is a separate subcircuit (cells/combiner.spice) that sits off the core, and the
calibration logic is the module `eldrix_cal` in rtl/eldrix_cal.sv. The benches join them as
benches/stage.inc shows.

| Port | Lives in | Direction | Description |
|---|---|---|---|
| in_a, in_b | eldrix | input | rail-to-rail carriers from a 50 Ω source with 30 ps edges; A leads B by 180 - 2θ degrees |
| out_a, out_b | eldrix | output | the branch outputs, into the combiner's two inputs |
| t0 to t4 | eldrix | input | branch B's trim code, from eldrix_cal's trim[4:0] through buffers |
| stop | eldrix | input | stops the detector, from eldrix_cal's done through a buffer; while it is high the detector draws no supply current |
| early | eldrix | output | the detector's decision, high while B is early, to eldrix_cal |
| rf | combiner | output | RF power into 50 Ω |
| clk | eldrix_cal | input | control clock, 153 MHz, asynchronous to the carriers |
| rst_n | eldrix_cal | input | reset, asserted low asynchronously, released through a two-flop synchroniser |
| done | eldrix_cal | output | high once calibration has finished |
| trim[4:0] | eldrix_cal | output | branch B's trim code; 00000 or 11111 at done means the search reached a range end |
| vdd, vss | eldrix | supply | 1.2 V (1.08 to 1.32 V), -40 to 125 °C |

The carrier source must hold θ = 90 (carriers in phase) while done is low. The logic waits three
control cycles after the reset synchroniser before it decides the first bit, so the carriers must be
in phase, and the supply valid, from 25 ns after rst_n is released. done rises on the tenth rising
clock edge after release, so 9 to 10 control cycles after it, depending on where the release falls in
the clock period, and the code then holds until the next reset. The benches release reset 0.5 ns
before a clock edge and read 9.24 cycles, which includes the co-simulation's output delay.

## Results

Every figure in the first table comes from the clean-clone CI run recorded under Simulation time
(`.ci/run`, pinned to two cores), with the core simulated from its extraction (Magic, parallel
fingers merged) and the limiters, combiner and calibration logic from their schematics and RTL.
The null, back-off and calibration time come from the system bench, the power and efficiency from
the power bench (which calibrates first, then measures θ = 90 and θ = 30 in one run), and the
mismatch rows from eight fixed-seed samples at typical. Every window of these benches is placed
from the done flag that tools/fourier.py reads in the run, and a run in which done never rose, or
came too late for its windows, gives no figures. The skew is the delay injected into carrier B.
signoff labels these rows "on the schematic" because the limiters and combiner are not drawn. The
model rows compare the model with the extracted core (model bench), and the logic and flow rows
run eldrix_cal in Icarus and in the OpenROAD flow.

| Row | Limit | typical | slow_hot | slow_cold | fast_cold | Status |
|---|---|---|---|---|---|---|
| pout_peak, output power at θ = 90 | ≥ 11 dBm | 13.05 | 11.14 | 11.47 | 13.77 | met |
| eff_peak, efficiency at θ = 90 | ≥ 28% | 34.6 | 30.5 | 33.0 | 33.7 | met |
| eff_backoff, efficiency at θ = 30 | ≥ 15% | 8.7 | 7.5 | 8.2 | 9.4 | missed |
| pdc_peak, DC power at θ = 90 | ≤ 60 mW | 58.3 | | | | met |
| the same three started with early low (own rows), dBm / % / mW | as above | 13.05 / 34.6 / 58.3 | 11.14 / 30.5 | 11.47 / 33.0 | 13.77 / 33.7 | met |
| the same peak power / efficiency after a 100 ns supply ramp (own rows, slow corners) | ≥ 11 dBm / ≥ 28% | | 10.95 / 27.9 | 11.18 / 29.2 | | missed |
| detector_follows (own row), flag on the side of ±30 ps from both latch starts, worst | 100% | 100 | 0 | 0 | 100 | missed |
| null at θ = 0, -8 ps / +8 ps | ≥ 30 dB | 37.6 / 28.2 | 29.9 / 23.6 | 26.0 / 27.2 | 44.7 / 20.8 | missed |
| null_mismatch, 8 samples, both skews | ≥ 30 dB | 16.78 to 48.84 | | | | missed |
| cal_cycles, reset release to done | ≤ 12 | 9.24 | 9.24 | 9.24 | 9.24 | met |
| function_typical, P(θ = 90) / P(θ = 30), -8 / +8 ps | 4.5 to 7.5 dB | 7.20 / 7.69 | | | | missed |
| function, the same at every corner | 4.5 to 7.5 dB | 7.20 / 7.69 | 7.29 / 9.23 | 7.42 / 9.23 | 6.46 / 8.00 | missed |
| limiter_stability, loop phase margin | ≥ 45° | 79.1 | 82.3 | 90.0 | 76.9 | met |
| limiter_startup | ≤ 20 ns | 0.96 | 1.26 | 2.42 | 0.86 | met |
| recal_code, code change after a reset pulse at θ = 30 | ≤ 1 | 0 (code 31 both times) | | | | met |
| idle_power, carriers stopped | ≤ 3 mW | 0.69 (samples 0.48 to 1.01) | 0.28 | 0.04 | 1.93 | met |
| model_agreement, model against transistors at θ = 30 | ≤ 0.5 dB | 0.06 | 0.27 | 0.36 | 0.02 | met |
| trim_monotonic (own row), smallest trim step, extracted | ≥ 0 LSB | 0.33 | 0.42 | 0.35 | 0.29 | met |
| trim_delay_monotonic (own row), smallest trim step, schematic | ≥ 0 LSB | 0.82 | | | | met |
| logic_bench, failed checks around the model | 0 | 0 | | | | met |
| logic_reset, unknown output bits in the reset test | 0 | 0 | | | | met |
| flow_violations | 0 | 0 | | | | met |
| flow_setup_slack, slow and fast Liberty, 5% derate | ≥ 0 ns | 2.28 | | | | met |
| flow_hold_slack, slow and fast Liberty, 5% derate | ≥ 0 ns | 0.125 | | | | met |
| final trim code, -8 / +8 ps | | 31 / 15 | 31 / 31 | 31 / 31 | 31 / 23 | |
| final trim code of the power bench, early high / low at the start, and after a 100 ns supply ramp | | 31 / 31 | 31 / 31, 0 | 31 / 31, 0 | 31 / 31 | |

The power bench starts the detector's SR latch with early high, as the operating point leaves it,
for the locked rows, and with early low for the rows of our own, because a chip can power up
either way. At typical and fast_cold the detector's flag follows the phase from either start, so
the search ends at the same code from both and the peak rows hold from both. At slow_hot and
slow_cold the detector makes no decision, so the search ends at code 31 or code 0 depending on how
the chip powers up. From the operating point both starts end at 31, but after a 100 ns supply
ramp (reset released 13 ns after the supply is full) the search ends at code 0, and pout_peak and
eff_peak fail at slow_hot there: 10.95 dBm and 27.9% (power bench with supply_ramp, no skew).
At slow_cold the same run reads 11.18 dBm and 29.2%.

The recal bench calibrates with no skew, lets the source run at θ = 30 for a settled ten-cycle
window (4.81 dBm into 50 Ω at typical, the same as the power bench), then pulses reset for one
clock. The source, which sees done three clocks late, returns to θ = 90, and the second search
ends at the same code. With today's detector the search at typical ends at code 31 for every skew
from -8 to +4 ps (make skews), so both searches end at 31 and the row does not yet show that the
settle wait works.

The three planted faults of the stage (B's compensation leg without its DC block, a decision of
the wrong polarity in eldrix_cal, and one trim bank unit switched by the wrong bit) are each caught
by their rows in the same run (idle_power_corners, logic_bench and trim_delay_monotonic), and the
core's fault (A's t4 tie without its via stack) by LVS. Under the trim fault the trim cell's own
bench reads a smallest step of -1.39 LSB at typical. The fault also moves the model's smallest
step (to -1.67 LSB at typical in an earlier run), but CI catches it on the trim cell's bench,
which takes one short run in place of the model bench at every corner.

The run ends in `SIGNOFF PASS` for the core and `SIGNOFF OPEN` for the stage, whose only failures
are the eight rows still open (pout_peak_ramp, eff_peak_ramp, detector_follows, eff_backoff,
null, null_mismatch, function_typical and function),
so no release of the stage is cut.

The drawn core alone (`signoff run signoff/core.toml`, same run) passes DRC and LVS and gives
core_pout_peak, the extracted core with its limiters, combiner and load at θ = 90 and the trim at
10000, of 13.09, 11.24, 11.63 and 13.79 dBm (limit 11 dBm). Its area is 47062 µm². The vdd and
vss pins are TopMetal2 straps over each branch's switches, and layout/core.py prints each path's
resistance from its drawn shapes at the kit's typical sheet and via values, counted at the worst
finger: 0.081 Ω from the vss pin to the NMOS sources, 0.050 Ω from the vdd pin to the PMOS
sources, and 0.052 and 0.043 Ω from the NMOS and PMOS drains to the out pin, in each branch
(limit 0.1 Ω, checked on every build). Magic's extraction, from which every simulation of the
drawn core runs, is capacitance only, so no run sees these resistances. With the higher values
of the kit's technology LEF the same paths come to 0.058 to 0.150 Ω, and the kit gives no
temperature coefficient (signoff/pending, budget:wiring).

The stretch rows (null 36 dB, efficiency 20% at θ = 30) are missed. The drawn detector is a mirror
image. At typical and fast_cold its flag follows the phase whichever state its SR latch powers up
in (power, detector_stage and detector_follow benches, both starts), but it balances late: at
code 16 the detector_stage bench on the extracted core flips at +9.9 ps of skew at typical and
+12.6 ps at fast_cold, 8 to 13 ps past the null code. At the slow corners it makes no decision,
and it does not flip at ±30 ps either. Its flag also has memory: with the skew swept slowly from
+30 to -30 ps and back at code 16 it flips at -0.4 ps and +21 ps at typical (one-off run, extracted
core, no logic; doc/design_notes.rst). So the search ends at code 31 in six of
the eight corner runs, and only typical and fast_cold with +8 ps end inside the window (codes 15 and
23). The extracted trim cell also moves B by only 0.8 ps a code, so -8 ps of skew falls outside the
window at the slow corners. The open items, with their reasons, are in `signoff/pending`, and the
design failures behind them in doc/design_notes.rst.

The efficiency at θ = 30 is out of reach for this output stage. `make power-blocks` measures the
DC power of each block on the schematic with the trim at the null code (datasheet, Power by
block): at typical the drives take 19.9 of 36.2 mW at θ = 30, 1.87 times what ideal 50 ps ramps
on the switch gates draw, and the stage gives 11.8%. Even with ideal gates and the detector
stopped the slow corners stay at 12.1% (slow_hot) and 13.1% (slow_cold), because the stage's own
AM-PM puts node B about 23° past -120° there and the combiner loses 53% of its input at back-off
(doc/design_notes.rst, Efficiency at θ = 30 out of reach).

### Calibration against skew

`make skews` runs the system bench at typical with 0, -4 and +4 ps of skew (extracted core). The
search ends at code 31 for all three, with nulls of 23.5, 28.0 and 20.5 dB (0, -4 and +4 ps). With
+8 ps (CI run) it ends at code 15, so the search follows the skew only once the skew brings the
balance inside the window.

### Crossed corners

`make crossed` runs each block's short bench once, outside CI, at corners that cross the locked
ones (sweeps/crossed.toml): ff at 125 °C and 1.08 V, ss devices with bcs passives at 125 °C and
1.08 V, ff devices with wcs passives at -40 °C and 1.32 V, and slow_cold. These runs are from the
schematic.

| Block | fast_hot_low | slow_fast_passives | fast_slow_passives | slow_cold |
|---|---|---|---|---|
| limiter, phase margin and start-up | 79.4°, 0.86 ns | 84.1°, 1.14 ns | 74.7°, 0.92 ns | 90.0°, 2.42 ns |
| trim_delay, LSB and window | 0.81 ps, -13.4 to +11.8 ps | 1.01 ps, -16.8 to +14.5 ps | 0.98 ps, -16.2 to +14.1 ps | 1.45 ps, -24.4 to +20.6 ps |
| output_stage, Ron n/p and output into the peak load | 2.80 / 3.07 Ω, 11.4 dBm | 3.09 / 4.68 Ω, 10.6 dBm | 1.63 / 2.09 Ω, 14.6 dBm | 2.38 / 4.02 Ω, 11.4 dBm |
| combiner, loss at θ = 90 | 0.92 dB | 0.92 dB | 1.15 dB | 1.15 dB |
| null bench, null and alignment codes | 13.4, 10.1 | 20.3, 12.5 | 10.9, 9.7 | 21.3, 12.9 |
| phase_detector, balance with ideal squares | +4.7 ps | early low from -10 to +30 ps | early high from -10 to +30 ps | no clean decision |

What failed: the phase detector's own bench finds no balance within -10 to +30 ps at
slow_fast_passives and fast_slow_passives, and at slow_cold early ends at 0.61 V in the last step
of its search, so the bench gives no decision time. These are listed in signoff/pending. The trim window at fast_hot_low (-13.4 to +11.8 ps) still holds the
null code with ±8 ps of skew there (codes 3.5 to 23.2). The output stage's 10.6 dBm at
slow_fast_passives is its block bench's single branch into the peak load, not a row. Every other
block works at every crossing.

### Block benches

They gate no row, except the limiter bench, which gates limiter_stability and limiter_startup.
Each runs alone at typical (`signoff sim signoff/eldrix.toml BENCH --corner typical`), with real
source impedances and each block loaded by its next stage. The null and detector_stage benches
run the whole stage with the core extracted, and the others run their block's schematic.

| Block | Figure | Typical | Plan |
|---|---|---|---|
| limiter | loop phase margin, start-up | 79.1°, 0.96 ns | ≥ 45°, ≤ 20 ns |
| limiter | power, duty cycle | 0.49 mW, 50.1% | ≤ 0.8 mW |
| trim_delay | LSB, range | 1.00 ps, 31.0 ps | ≥ 1.07 ps |
| trim_delay | window around code 10000 | -16.5 to +14.4 ps | ±16 ps |
| trim_delay | worst DNL, monotonic | 0.20 LSB, yes | monotonic |
| trim_delay | power | 1.11 mW | ≤ 0.5 mW |
| output_stage | Ron NMOS, PMOS | 2.03 Ω, 3.16 Ω | about 2.9 Ω |
| output_stage | drive power, switch power, a branch | 9.8 mW, 18.4 mW | drive ≤ 5 mW |
| output_stage | power that ideal 50 ps ramps on the switch gates draw, a branch; drive over it | 5.32 mW (A), 5.06 mW (B); 1.87 | 1.5 to 1.8 |
| output_stage | output into the peak branch load | 13.04 dBm | |
| output_stage | input capacitance | 31.2 fF | about 25 fF |
| phase_detector | balance with ideal squares into 1 pF | +12.0 ps | |
| phase_detector | decision time, 1 ps from the balance | 68.6 ps | ≤ 204 ps |
| phase_detector | power from vdd, from out_a and out_b, while calibrating | 1.85 mW, 0.54 mW | ≤ 0.5 mW |
| phase_detector | supply power once stopped, the common-mode divider | 0.02 mW (power_blocks bench) | nothing drawn |
| combiner | section transfer ratio, phase difference | 1.000, 0.000° | within 1% and 0.5° |
| combiner | net susceptance at out_a, out_b (θ = 90) | +25.1 mS, -25.2 mS | ±30 mS |
| combiner | loss at θ = 90, at θ = 30 | 1.02 dB, 1.84 dB | ≤ 1 dB at θ = 90 |
| null (extracted core) | null code at θ = 0, alignment code at θ = 90 | 17.7, 13.6 (step 4.1 codes) | window centre 15.5 |
| detector_stage (extracted core) | balance at code 16, from either start of the SR latch | +9.9 ps | null code + ½ LSB |

At the other corners the phase detector's own bench balances at -5.8 ps (slow_hot) and +11.5 ps
(fast_cold), and at slow_cold it finds no clean decision, so its inputs' real shapes matter more
than this bench can show. In the stage (detector_stage bench, extracted core, both starts) the
balance is +12.6 ps at fast_cold, and at slow_hot and slow_cold early stays high from -16 to
+16 ps.

### Simulation time

The latest clean-clone CI run (`taskset -c 0,1 bash .ci/run` in a fresh clone with an empty HOME
and a copy of shared beside it, so that the lock was compared) gave the figures in the tables
above and took 40.8 minutes of wall time and 80 CPU-minutes (user and system, from
/usr/bin/time), with the ramp rows (two runs of 190 ns of the whole stage) and the 16
detector_follow runs in it. A run with nothing beside the clone, while one-off simulations used
the machine's other cores, gave the same figures in 39.5 minutes and 78 CPU-minutes. The same kind of run of an earlier
commit took 81.7 minutes and 158 CPU-minutes on this machine, with fewer runs; what made the
difference was not looked into. CI allows 120 minutes, and the project holds itself to 100 on two
cores. No 8-core run was made.

Before this work, a clean-clone `.ci/run` on 8 cores took 60 minutes and 315 CPU-minutes, and
the README estimated 105 to 115 minutes on two. On this machine a system run of the extracted core
at typical took 7.7 CPU-minutes and a power run 6.2 (`/usr/bin/time`, the two at once, with
other simulations on the machine's other cores), and a first two-core run of this work, before the last step below,
took 99.9 minutes and 194 CPU-minutes. What brought it down, each step kept only where
the figures at typical and slow_hot stayed within 0.05 dB and the final code the same (doc/design_notes.rst,
Benches):

| Step | Saving |
|---|---|
| one power run a corner, measuring θ = 90 and θ = 30 after one calibration | 4 runs of the whole stage |
| the planted trim fault on a row of the trim cell's own bench at typical | the model bench at four corners (about 24 CPU-minutes) for one 2.5-minute run |
| windows placed from done and sized from measured settling | 0.9 ns of the system run's 85 ns |
| the whole-stage benches at reltol 1e-3 with 4 ps steps | about half of each system, power and recal run: 3.8 CPU-minutes a system run |
| the idle bench with 100 ps steps | 50 s a run to 5 s, 16 runs |
| the model, core_power and limiter benches at reltol 1e-3, and KLU in the whole stage | about 40% of the model and limiter runs, 5% of the whole stage's; KLU moved mismatch sample 6 of the earlier detector, which kept the state it started in, from code 31 to code 0 (doc/design_notes.rst) |

## Running it

The project needs ngspice 45 with d_cosim, Icarus Verilog 13 (with libvvp), KLayout and Magic, the
IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`
(its ihp-sg13g2 platform), Python 3 with NumPy and pytest (and Matplotlib for `make plots`), and
`signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`.

Run the tests, as CI does: the Python tests, the layout, its extraction, and both configurations
side by side (`signoff/eldrix.toml` for the stage, `signoff/core.toml` for the drawn core):

    make test

Other targets:

| Target | What it runs |
|---|---|
| `make layout` | layout/core.py, which writes build/gds/core.gds |
| `make extracted` | Magic's extraction of the core, with its parallel fingers merged (tools/merge_fingers.py) |
| `make layout-png` | doc/core_layout.png from the GDS |
| `make typical` | the power bench at θ = 90 and 30 and the system bench at -8 and +8 ps, at one corner (`CORNER=slow_hot`) |
| `make blocks` | the block benches at one corner |
| `make skews` | the system bench at typical with 0, -4 and +4 ps of skew, printing the final codes |
| `make crossed` | each block's short bench at the crossed corners of sweeps/crossed.toml |
| `make model-params` | the model bench at the four corners, and its fitted parameters copied to tests/cases |
| `make sweeps` | the model over θ, skew and detector offset at every corner, from the parameters in tests/cases, with a summary |
| `make plots` | the datasheet's curves (doc/*.png) from the sweeps and the model bench's runs |
| `make power-blocks` | the power_blocks bench on the schematic at the four corners, with the trim at the whole code nearest each corner's schematic null code: the DC power of each block, the RF power into the combiner and into 50 Ω, the efficiency and the node phase of B against A, at θ = 90 and 30, then a table of the four corners |
| `make flow` | flow/run.sh, which takes eldrix_cal through the OpenROAD flow and times the routed block with OpenSTA at the slow and fast Liberty corners with a 5% derate. The flow bench (`signoff sim signoff/eldrix.toml flow --corner typical`) gave 0 violations, 2.28 ns of setup slack and 0.125 ns of hold slack, in 1.9 minutes of wall time and 2.2 CPU-minutes with 2 threads |
| `make logic` | tools/logic_bench.sh, which builds and runs the logic bench of eldrix_cal around the model at its typical parameters (105 cases, skews of -20 to +20 ps times detector offsets of -2 to +2 ps) and the Icarus reset test. The logic bench (`signoff sim signoff/eldrix.toml logic --corner typical`) gave 0 failures and 0 unknown output bits in 4 seconds. In every case done came 10 rising edges after release, and the search ended 0 to 0.99 codes below the model's balance (clamped to 0 to 31) |

`signoff sim` judges each row of a bench at whatever point it runs, so `make typical` prints
pout_peak as missed for the θ = 30 run, and goes on past it. CI runs `.ci/run`, which installs what
it uses, runs `make test` and prints `signoff/pending`.

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit a block: limiter, trim_delay, output_stage, phase_detector, combiner, and the levels above (core, eldrix) |
| layout/ | core.py, which draws the core from the kit's PCells, wiring.py, which gives the resistance of its supply and output paths from the kit's sheet and via values, and png.py, which draws its picture |
| rtl/eldrix_cal.sv | calibration logic |
| model/ | the real-number model (eldrix_model.sv) and a top that runs it at a point or over a sweep |
| flow/ | the OpenROAD flow of eldrix_cal (run.sh), its constraints and its timing and check scripts |
| benches/ | ngspice testbenches; stage.inc is the whole stage with its carriers, combiner and logic, and fixed_code.inc the stage at a fixed trim code with no logic |
| tools/fourier.py | fundamental, output power, efficiency and the null fit over windows of carrier cycles placed from done |
| tools/power_blocks.py | DC power of each block, RF power and efficiency of the power_blocks bench |
| tools/merge_fingers.py | writes each group of identical parallel fingers of the extracted core as one device |
| tools/model_bench.py | the model bench: block runs of benches/model/ at one corner, the model's fit and its comparison with the transistors |
| tools/sweeps.py, tools/plots.py | the summary of the model's sweeps and the datasheet's curves |
| tools/logic_bench.sh | builds and runs the logic bench and the reset test (tests/logic) |
| tests/ | pytest tests of the tools, the model and the logic bench, the testbenches of eldrix_cal (tests/logic), the model's parameters at each corner and small test inputs (tests/cases), and the planted faults' patches (tests/faults) |
| signoff/ | the two sign-off configurations, the locked limits and the list of open items |
| sweeps/ | the crossed corners for `make crossed` |
| doc/ | the datasheet with its curves, design review findings, design notes and the layout picture |
