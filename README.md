# DIGIT

DIGIT is a picosecond time-interval converter macro for IHP SG13G2 at 1.2 V,
built from sg13_lv transistors. It converts the width of a low pulse on
`start_n` (0.3 to 1.2 ns) into a 9-bit code with a calibrated step of 4.0 ps.
The pulse runs round a ring of 32 identical current-starved two-input gates.
Element 31 takes `start_n` on its second input and so acts as the coupling
NAND, and element 30 takes the clear. Every element makes the pulse narrower
by the difference of its two edge delays, and the pulse dies where it has
become too narrow to pass. Sample
latches mark the tap where it died and a lap counter counts its laps. The
code is the lap count times 32 plus the last tap reached.

Both edges of every element are starved from bias lines mirrored from one
10 uA bench current. A trimmed excess current speeds the edge that ends the
pulse (the pull-up of even elements and the pull-down of odd ones), so the
shrink per element follows a current ratio. A 6-bit DAC sets that excess,
and the calibration engine `digit_engine` picks the code for which 400 ps
and 800 ps inputs lie 100 codes apart. `doc/datasheet.rst` tells you how to
use the macro and the engine.

```
               ibias 10 uA        trim[5:0]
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
                              [counter] -- cnt[3:0] half ovf -> digit_engine -> code[8:0], code_valid
                                                                 (digit_encoder, trim search, clr)
```

## Results

Figures from the local run of `.ci/run` on commit 4aa185d in a fresh clone with an empty HOME. Rows with mismatch samples give the worst of their samples.
A dash means the row was not measured at that corner; the list of open items says why.

| row | limit | unit | typical | slow | fast | simulated |
|---|---|---|---|---|---|---|
| function_typical | at least 2.67 and at most 8 | ps | 2.899 | - | - | transistors, extracted ring |
| function | at least 2.67 and at most 8 | ps | 2.899 | 3.39 | 2.941 | transistors, extracted ring |
| uncalibrated_typical (stretch) | printed only | ps | 2.899 | - | - | transistors, extracted ring |
| uncalibrated_slow (stretch) | printed only | ps | - | 3.39 | - | transistors, extracted ring |
| uncalibrated_fast (stretch) | printed only | ps | - | - | 2.941 | transistors, extracted ring |
| loop_delay | at least 1.5 | ns | 2.005 | 2.792 | 1.641 | transistors, extracted ring |
| trim_low | at most 0.5 |  | 0.04868 | 0.1067 | 0.04822 | transistors, extracted ring |
| trim_high | at least 1.5 |  | 1.627 | 1.556 | 1.631 | transistors, extracted ring |
| stability | at most 0 |  | 0 | 0 | 0 | transistors, extracted ring |
| startup | at most 0 |  | 0 | 0 | 0 | transistors, extracted ring |
| lsb | at least 3.68 and at most 4.32 | ps | 4 | 3.96 | 4 | transistors, extracted ring |
| offset | at most 300 | ps | 192 | 273.3 | 156 | transistors, extracted ring |
| conversion_time | at most 40 | ns | 18.21 | 23.7 | 15.83 | transistors, extracted ring |
| no_overflow | at most 0 |  | 0 | 0 | 0 | transistors, extracted ring |
| energy | at most 12 | pJ | 11.76 | - | - | transistors, extracted ring |
| dnl | at most 0.8 | LSB | 0.5593 | 1.254 | 0.6969 | model, block runs of the extracted ring |
| inl | at most 2.5 | LSB | 1.053 | 4.238 | 1.143 | model, block runs of the extracted ring |
| dnl_stretch (stretch) | at most 0.5 | LSB | 0.5593 | 1.254 | 0.6969 | model, block runs of the extracted ring |
| jitter (stretch) | at most 1 | LSB | 0.9903 | 0.9144 | 0.8586 | estimate, schematic |
| model_agreement | at most 2 | LSB | 0.135 | - | - | model against transistors |
| engine_bench | at most 0 |  | 0 | - | - | logic in Icarus |
| engine_reset | at most 0 |  | 0 | - | - | logic in Icarus |
| flow_route | at most 0 |  | 0 | - | - | routed logic |
| slack_slow | at least 0 | ns | 0.2252 | - | - | routed logic |
| slack_fast | at least 0 | ns | 0.109 | - | - | routed logic |
| sampler_reset | at most 0 |  | 0 | 0 | 0 | transistors, schematic |
| model_agreement_corners | at most 2 | LSB | - | 1 | 1.026 | model against transistors |
| inl_converter | at most 2.5 | LSB | 0.521 | - | - | model with transistor conversions |
| energy_engine_input | at most 12 | pJ | 11.76 | - | - | transistors, extracted ring |

The stretch rows gate nothing. The open rows (inl and dnl at slow) are
listed with their cause and the attempts at them in `signoff/pending` and
in the datasheet's limitations.

The local CI run of 4aa185d (fresh clone, empty HOME, otherwise idle
8-core machine) took 64 minutes (3862 s of wall time) and 341 core-minutes
(user time of the whole run), above the aims of 30 minutes and 180
core-minutes. The benches of `signoff/digit.toml` took 37 minutes, its five
planted faults 25 minutes and `signoff/ring.toml` under 2 minutes. The
calibrate bench is the longest at 24 to 26 minutes a corner, and the
linearity bench's entry runs, which its model needs, add four short runs to
each of its nine samples.

## Sign-off

The project is judged by `signoff`, a tool that this project needs and does
not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. A
run that ends in `SIGNOFF OPEN` has failures that are all on the list of open
items in `signoff/pending`, which every CI run prints. There are two
configurations. `signoff/ring.toml` checks the drawn ring alone (DRC, LVS,
extraction and its loop delay, with limits of the project's own).
`signoff/digit.toml` holds every row of the specification and simulates the
ring from its extracted layout. It includes `signoff/digit.limits.toml`, the
locked copy of the specification's rows, which is never edited here. CI
(`.ci/run`) runs the tests and both configurations.

## Using it

Convert a 400 ps and an 800 ps pulse at the typical corner and print the
codes and the step (takes about two minutes):

    make convert

Run the tests of the encoder and the model:

    make test

`make convert CORNER=slow` runs the other corners. `make signoff` draws the
ring and runs every check at every corner. `make layout` draws the ring into
`build/layout/ring.gds` with Magic, and `make flow` runs the engine through
the PDK's stock OpenROAD flow and times it. `make crossing BENCH=ring
CORNER=fast_cold` runs one bench at a crossing of the supply and temperature
ranges (`sweeps/crossings.toml`), and `python3 sweeps/crossings_table.py`
collects those runs. `make lap-sweep` runs the lap boundary sweep,
`make fine-sweep` compares the converter's code bins with the linearity
model (`doc/fine_sweep.rst`), and `make hold CORNER=fast` holds the outputs
for 5 us after a conversion (also at a crossing with `make crossing
BENCH=hold`). `make mismatch CORNER=slow` splits the element-to-element
spread of the shrink by device group on three mismatch samples, and
`make sampler-energy` compares the sampler's energy of a 1 ns conversion
with its switched capacitance. All five run outside CI. `python3 doc/plots.py
build/signoff/digit/spec` redraws the plots in `doc/` from the last `make
signoff`, and `python3
doc/results_table.py` writes the table above from a run's `values.csv`.

The Python packages are numpy, scipy, pytest and matplotlib
(`requirements.txt`). The simulator is ngspice with the PDK's models from
`$PDK_ROOT/ihp-sg13g2`. The logic runs in Icarus Verilog, Yosys checks that
it synthesises, and the OpenROAD flow scripts in `$FLOW_HOME` place and route
it. Magic, netgen and KLayout draw and check the ring.

## Ports of digit_core

| port | direction | function |
|---|---|---|
| `ibias` | input | bench current, 10 uA into the pin |
| `start_n` | input | pulse to convert, active low |
| `clr` | input | clears the ring, latches and counter while high |
| `trim0`..`trim5` | input | trim code, `trim0` is the LSB |
| `q0`..`q31` | output | sample latches, one a tap, low while a pulse circulates |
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
| `benches/` | ngspice decks, the command benches of the model, the engine bench and the flow bench |
| `model/` | the pulse-shrinking model, its measurements and the encoder runner |
| `rtl/` | `digit_encoder.sv` and `digit_engine.sv` |
| `layout/` | the Magic script of the ring and the layout picture script |
| `flow/` | the engine's flow configuration, constraints and timing scripts |
| `tests/` | pytest tests, the encoder testbench and the planted faults |
| `signoff/` | the sign-off configuration, the locked rows and the open items |
| `sweeps/` | configurations of the sweeps that run outside CI |
| `doc/` | datasheet, design review, design failures, budgets and plots |
