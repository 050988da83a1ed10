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
| clk | input | control clock, 153.125 MHz, asynchronous to the carriers |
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

RESULTS_TABLE

## Running it

The project needs ngspice 45 with d_cosim and Icarus Verilog 13 (with libvvp), the IHP SG13G2 kit
under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`.

Run the stage at the typical corner and print its figures (power bench at θ = 90 and 30, system
bench with -8 ps and +8 ps of skew):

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
