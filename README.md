# DIGIT

DIGIT is a picosecond time-interval converter macro for IHP SG13G2 at 1.2 V,
built from sg13_lv transistors. It converts the width of a low pulse on
`start_n` (0.3 to 1.2 ns) into a 9-bit code with a calibrated step of 4.0 ps.
The pulse runs round a ring of 31 current-starved inverters and one starved
NAND. Every element makes it narrower by the difference of its two edge
delays, and the pulse dies where it has become too narrow to pass. Sample
latches mark the tap where it died and a lap counter counts its laps. The
code is the lap count times 32 plus the last tap reached.

Both edges of every element are starved from bias lines mirrored from one
20 uA bench current. A trimmed excess current speeds the edge that ends the
pulse (the pull-up of even elements and the pull-down of odd ones), so the
shrink per element follows a current ratio. A 6-bit DAC sets that excess,
and calibration picks the code for which 400 ps and 800 ps inputs lie 100
codes apart.

```
               ibias 20 uA        trim[5:0]
                   |                  |
                   v                  v
                [bias] <---- ix ---- [trim_dac]
                   |  vbn vbp vbnx vbpx
                   v
 start_n ---> [coupling tile] -> tap31 -> e0 -> e1 -> ... -> e30 -+
 clr -------> (clear on tap30)    ^                               |
                                  +---------- tap30 --------------+
                              tap0 .. tap31
                                  |
                              [sampler] --- q[31:0] ------------+
                                  | q31, q15                    v
                              [counter] -- cnt[3:0] half ovf -> digit_encoder -> code[8:0], valid
```

## Results

Figures from the local run of `.ci/run` on commit b8ee5ea in a fresh clone (all three corners), simulated on the schematic (no layout exists yet).
A dash means the row was not measured at that corner; `signoff/pending` says why. The table was written by `doc/results_table.py` from that run's `values.csv`.

| row | limit | unit | typical | slow | fast |
|---|---|---|---|---|---|
| function_typical | at least 2.67 and at most 8 | ps | 4.21 | - | - |
| function | at least 2.67 and at most 8 | ps | 4.21 | 6.061 | 3.39 |
| uncalibrated_typical (stretch) | printed only | ps | 4.21 | - | - |
| uncalibrated_slow (stretch) | printed only | ps | - | 6.061 | - |
| uncalibrated_fast (stretch) | printed only | ps | - | - | 3.39 |
| loop_delay | at least 1.5 | ns | 2.208 | 3.343 | 1.675 |
| trim_low | at most 0.5 |  | 0.583 | 0.5774 | 0.5772 |
| trim_high | at least 1.5 |  | 1.222 | 1.239 | 1.219 |
| stability | at most 0 |  | 0 | 0 | 0 |
| startup | at most 0 |  | 0 | 0 | 0 |
| lsb | at least 3.68 and at most 4.32 | ps | 4 | 3.96 | 3.96 |
| offset | at most 300 | ps | 196 | 265.4 | 174.3 |
| conversion_time | at most 40 | ns | 18.4 | 26.55 | 15.16 |
| no_overflow | at most 0 |  | 0 | 0 | 0 |
| energy | at most 12 | pJ | 10.71 | - | - |
| dnl | at most 0.8 | LSB | - | - | - |
| inl | at most 2.5 | LSB | - | - | - |
| dnl_stretch (stretch) | at most 0.5 | LSB | - | - | - |
| jitter (stretch) | at most 1 | LSB | - | - | - |
| model_agreement | at most 2 | LSB | 1.801 | - | - |
| engine_bench | at most 0 |  | - | - | - |
| engine_reset | at most 0 |  | - | - | - |
| flow_route | at most 0 |  | - | - | - |
| slack_slow | at least 0 | ns | - | - | - |
| slack_fast | at least 0 | ns | - | - | - |
| sampler_reset | at most 0 |  | 0 | 3 | 0 |

## Sign-off

The project is judged by `signoff`, a tool that this project needs and does
not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. A
run that ends in `SIGNOFF OPEN` has failures that are all on the list of open
items in `signoff/pending`, which every CI run prints. The configuration is
`signoff/digit.toml`. It includes `signoff/digit.limits.toml`, the locked
copy of the specification's rows, which is never edited here.

## Using it

Convert a 400 ps and an 800 ps pulse at the typical corner and print the
codes and the step (takes about two minutes):

    make convert

Run the tests of the encoder and the model:

    make test

`make convert CORNER=slow` runs the other corners. `make signoff` runs every
check at every corner. `make lap-sweep` runs the lap boundary sweep, which is
too long for CI, and `python3 doc/plots.py build/signoff/digit/spec` redraws
the plots in `doc/` from the calibrate and agreement runs of the last
`make signoff`. `python3 doc/results_table.py` writes the table above from a
run's `values.csv`.

The Python packages are numpy, scipy and pytest (`requirements.txt`), and
matplotlib for the plots. The simulator is ngspice with the PDK's models from
`$PDK_ROOT/ihp-sg13g2`, the logic runs in Icarus Verilog and Yosys checks that
it synthesises.

## Ports of digit_core

| port | direction | function |
|---|---|---|
| `ibias` | input | bench current, 20 uA into the pin |
| `start_n` | input | pulse to convert, active low |
| `clr` | input | clears the ring, latches and counter while high |
| `trim0`..`trim5` | input | trim code, `trim0` is the LSB |
| `q0`..`q31` | output | sample latches, one a tap |
| `cnt0`..`cnt3` | output | lap count, `cnt0` is the LSB |
| `half` | output | half-lap bit, toggled by q15 |
| `ovf` | output | sticky counter overflow |
| `vdd`, `vss` | supply | 1.2 V and ground |

`clr` and a low `start_n` must not overlap at the start of a conversion. The
code is formed by `rtl/digit_encoder.sv` from `q`, `cnt`, `half` and `ovf`.

## Where things are

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, `digit_core.spice` is the top level |
| `benches/` | ngspice decks and the command benches of the model |
| `model/` | the pulse-shrinking model, its measurements and the encoder runner |
| `rtl/` | `digit_encoder.sv` |
| `tests/` | pytest tests, the encoder testbench and the planted faults |
| `signoff/` | the sign-off configuration, the locked rows and the open items |
| `sweeps/` | configurations of the sweeps that run outside CI |
| `doc/` | datasheet, design review, design failures and plots |
