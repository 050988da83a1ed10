# eldrix

eldrix is a Chireix outphasing transmitter stage for IHP SG13G2 at 2.45 GHz. Two constant-envelope
class-D branches are driven by carriers whose phase difference is 180 - 2θ degrees, carrier A
leading, and a lumped summing combiner adds their fundamentals into 50 Ω, so the output power
follows sin²θ. After reset, a StrongARM phase detector and a five-step successive-approximation
search set a delay trim in branch B, so that the branches cancel at θ = 0. The circuit is
hand-written SPICE on the kit's sg13_lv devices, the calibration logic is SystemVerilog, and the
two are simulated together in ngspice through d_cosim and Icarus.

```
        50 Ω                                                          off-core combiner
in_a ─/\/\─► limiter ─► trim_delay (10000) ─► output_stage ─► out_a ─┬─ comp_a ─ L ─┬─ L ─ Cdc ─┐
                                                                      │             C            ├─► rf (50 Ω)
in_b ─/\/\─► limiter ─► trim_delay ◄─ trim ─► output_stage ─► out_b ─┼─ comp_b ─ L ─┬─ L ─ Cdc ─┘
                             ▲                                        │             C
                             │                         phase_detector ◄ out_a, out_b
                  trim[4:0]  └──── eldrix_cal ◄─────────── early ◄──┘   ◄── clk, rst_n
                                        └──► done
```

## Ports

| Port | Direction | Description |
|---|---|---|
| in_a, in_b | input | rail-to-rail carriers from a 50 Ω source with 30 ps edges; A leads B by 180 - 2θ degrees |
| clk | input | control clock, 153 MHz, asynchronous to the carriers |
| rst_n | input | reset, asserted low asynchronously, released through a two-flop synchroniser |
| rf | output | RF power into 50 Ω, through the combiner |
| done | output | high once calibration has finished |
| trim[4:0] | output | branch B's trim code; 00000 or 11111 at done means the skew exceeded the range |
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V), -40 to 125 °C |

The carrier source must hold θ = 90 (carriers in phase) while done is low. The logic waits three
control cycles after the reset synchroniser before it decides the first bit, so the carriers must be
in phase, and the supply valid, from 25 ns after rst_n is released. done rises about 9.6 control
cycles after release, and the code then holds until the next reset.

## Results

Every figure below comes from one `signoff run signoff/eldrix.toml` of this design, simulated
from the schematics (no layout is drawn yet), with the carriers, combiner, load and calibration
logic in the loop. The null, back-off and calibration time come from the system bench, the power
and efficiency from the power bench (which calibrates first), and the mismatch rows from eight
fixed-seed samples at typical. The skew is the delay injected into carrier B.

| Row | Limit | typical | slow_hot | slow_cold | fast_cold | Status |
|---|---|---|---|---|---|---|
| pout_peak, output power at θ = 90 | ≥ 11 dBm | 12.78 | 9.71 | 9.89 | 13.65 | missed |
| eff_peak, efficiency at θ = 90 | ≥ 28% | 35.5 | 25.6 | 26.4 | 35.6 | missed |
| eff_backoff, efficiency at θ = 30 | ≥ 15% | 14.3 | 16.6 | 18.6 | 11.8 | missed |
| pdc_peak, DC power at θ = 90 | ≤ 60 mW | 53.4 | | | | met |
| null at θ = 0, -8 ps / +8 ps | ≥ 30 dB | 24.3 / 24.3 | 9.6 / 12.9 | 8.8 / 12.0 | 32.3 / 38.1 | missed |
| null_mismatch, 8 samples, both skews | ≥ 30 dB | 19.0 to 54.5 | | | | missed |
| cal_cycles, reset release to done | ≤ 12 | 9.56 | 9.56 | 9.56 | 9.56 | met |
| function_typical, P(θ = 90) / P(θ = 30), -8 / +8 ps | 4.5 to 7.5 dB | 6.26 / 6.26 | | | | met |
| function, the same at every corner | 4.5 to 7.5 dB | 6.26 / 6.26 | 2.96 / 4.49 | 2.62 / 4.19 | 6.98 / 6.36 | missed |
| limiter_stability, loop phase margin | ≥ 45° | 73.0 | 77.5 | 88.3 | 69.8 | met |
| limiter_startup | ≤ 20 ns | 0.96 | 1.26 | 2.35 | 0.86 | met |
| recal_code, code change after a reset pulse at θ = 30 | ≤ 1 | 0 | | | | met |
| idle_power, carriers stopped | ≤ 3 mW | 0.51 (samples 0.40 to 0.65) | 0.21 | 0.04 | 1.40 | met |

The model, logic bench, reset test and flow rows are not built yet. Stretch rows (null 36 dB,
efficiency 20% at θ = 30) are missed. The final trim codes at typical are 15 (-8 ps) and 0 (+8 ps):
the search follows the skew about one code a picosecond, but the detector balances about 8 ps of B delay
short of the θ = 0 null, so the +8 ps case sits on the bottom of the range. At the slow corners the
search ends at code 0 for both skews. The open items, with their reasons, are in `signoff/pending`,
and the design failures behind them in doc/design_notes.rst.

The whole sign-off run, in `.ci/run` on a clean clone, took 25 minutes on 8 cores and 140
CPU-minutes, so about 75 minutes are expected on 2 cores (estimated from the CPU time, not run).
The system bench is most of it, at about 5 minutes for each of its 24 runs.

### Block benches

These benches gate nothing. Each runs alone at the typical corner on the schematic
(`signoff sim signoff/eldrix.toml BENCH --corner typical`), with real source impedances and each
block loaded by its next stage.

| Block | Figure | Typical | Plan |
|---|---|---|---|
| limiter | loop phase margin | 73.0° | ≥ 45° |
| limiter | start-up | 0.96 ns | ≤ 20 ns |
| limiter | power, duty cycle | 0.35 mW, 50.3% | ≤ 0.8 mW |
| trim_delay | LSB, range | 0.997 ps, 30.9 ps | 1.0 ps |
| trim_delay | window around code 10000 | -17.2 to +13.7 ps | -16 to +15 ps |
| trim_delay | worst DNL, monotonic | 0.18 LSB, yes | monotonic |
| trim_delay | power | 0.44 mW | ≤ 0.5 mW |
| output_stage | Ron NMOS, PMOS | 2.25 Ω, 3.48 Ω | about 2.9 Ω |
| output_stage | switching charge, power | 3.63 pC, 10.7 mW | ≤ 8.3 mW |
| output_stage | Ron × switching power | 30.6 mW·Ω | ≤ 24 mW·Ω |
| output_stage | input capacitance | 28.6 fF | about 25 fF |
| phase_detector | balance with ideal squares into 1 pF | -4.7 ps | |
| phase_detector | decision time, 1 ps input | 79 ps (115 ps at slow_cold) | ≤ 204 ps at slow_cold |
| phase_detector | power from vdd, from out_a and out_b | 0.79 mW, 0.47 mW | ≤ 0.5 mW |
| combiner | section transfer ratio, phase difference | 1.000, 0.000° | within 1% and 0.5° |
| combiner | compensation at out_a, out_b | +29.8 mS, -29.9 mS | ±30 mS |
| combiner | loss at θ = 90 | 1.33 dB | ≤ 1 dB |
| combiner | DC current from out_a to out_b | 0 | 0 |

The detector's balance in its own bench differs from its balance in the stage, because there its
inputs are the real output nodes (see doc/design_notes.rst).

## Running it

The project needs ngspice 45 with d_cosim and Icarus Verilog 13 (with libvvp), the IHP SG13G2 kit
under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`.

Run the stage at the typical corner and print its figures (power bench at θ = 90 and 30, system
bench with -8 ps and +8 ps of skew). It takes about 12 minutes, and goes on past a missed row, since
`signoff sim` judges each row of a bench at whatever point it runs (the θ = 30 run prints
pout_peak as missed, for example):

    make typical

Run the tests, as CI does (the Fourier tests, then `signoff run signoff/eldrix.toml` whole):

    make test

`make blocks` runs the block benches at one corner (`CORNER=slow_hot make blocks`). CI runs
`.ci/run`, which installs what it uses, runs `make test` and prints `signoff/pending`.

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit a block: limiter, trim_delay, output_stage, phase_detector, combiner, and the levels above (core, eldrix) |
| rtl/eldrix_cal.sv | calibration logic |
| benches/ | ngspice testbenches; stage.inc is the whole stage with its carriers, combiner and logic |
| tools/fourier.py | fundamental, output power and efficiency over the last ten carrier cycles of a window |
| tests/ | pytest tests of the Fourier measurement |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| doc/ | design review findings and design notes |
