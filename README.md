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

RESULTS_TABLE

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
too long for CI, and `python3 doc/plots.py` redraws the plots from the last
calibrate and agreement runs.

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
