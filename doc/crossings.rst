Crossings
=========

These runs were made on the element before its second revision (2.75 um PMOS
switch, 10 uA bench current and larger bias generators), and were not made
again since. Their inputs are named by the flat bottom of a source with 40
ps edges, so every input was 40 ps wider at the ``start_n`` pin, between its
half-supply crossings, than the widths given here.

Each block's shortest bench was run once outside CI at the crossings of the
specification's ranges that the three sign-off corners do not cover. The
runs used ``sweeps/crossings.toml`` (``make crossing BENCH=ring
CORNER=fast_cold``) on commit 2096863 and its successors with the revised
latches, the ring simulated from its extracted layout and the other blocks
from their schematics. ``python3 sweeps/crossings_table.py`` collected the
table below from those runs.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply
     - temperature
     - wires
   * - fast_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - slow_hot
     - ss
     - 1.08 V
     - 105 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.08 V
     - 105 C
     - bcs
   * - sf, fs
     - sf, fs
     - 1.2 V
     - 27 C
     - typical

The design contains no resistors or capacitors of the PDK. Its only passive
elements are the extracted wire capacitances of the ring, which follow the
corner's ``cap`` setting, so there is no separate case of passives against
transistors.

.. code-block:: text

    | bench | figure | fast_cold | slow_hot | fast_hot_low | sf | fs |
    |---|---|---|---|---|---|---|
    | ring | loop_delay_ns | 1.973 | 3.05 | 2.328 | 2.258 | 2.42 |
    | ring | trim_low_ratio | 0.01766 | 0.1428 | 0.0962 | 0.09214 | 0.05048 |
    | ring | trim_high_ratio | 1.77 | 1.561 | 1.682 | 1.681 | 1.699 |
    | ring | td_ps | 61.68 | 95.34 | 72.78 | 70.59 | 75.65 |
    | convert | code_400 | 80 | 30 | 58 | 64 | 56 |
    | convert | code_800 | 209 | 125 | 174 | 184 | 169 |
    | convert | step_mid_ps | 3.101 | 4.21 | 3.448 | 3.333 | 3.54 |
    | startup | idle_toggles | 0 | 0 | 0 | 0 | 0 |
    | startup | wrong_taps | 0 | 0 | 0 | 0 | 0 |
    | sampler | r1_errors | 0 | 0 | 0 | 0 | 0 |
    | sampler | min_width_rise_ps | 34.27 | 73.95 | 52.25 | 52.27 | 46.55 |
    | sampler | min_width_fall_ps | 46.55 | 84.25 | 57.75 | 57.76 | 63.21 |
    | bias | static_ua | 39.66 | 36.47 | 38.56 | 37.84 | 37.87 |
    | bias | settle_ns | 1205 | 1339 | 1316 | 1285 | 1280 |

The lap at trim 63 is shortest at fast_cold, 1.97 ns against the floor of
1.5 ns. Every sampler case passes, and the latches catch pulses of 84 ps or
less at every crossing, below the narrowest pulse that the ring passes. The
uncalibrated step at trim 32 stays within the trim's reach. The bias lines
settle within 1.34 us after a full-scale trim step, which the engine's wait
of 1.6 us covers.

The start-up runs at the crossings used the global 1 Gohm shunt. With the
deck's former 1 Tohm shunt the start-up deck fell back to a transient
operating point at sf and fs, and it now shunts with 3 Gohm, which was not
run at the crossings.

The convert figures at fast_hot_low come from the run described below, and the other columns from the earlier runs.

Convert operating point at fast_hot_low
---------------------------------------

At ff, 1.08 V, 105 C the whole converter's deck found no DC operating point.
Dynamic gmin stepping, true gmin stepping and source stepping all failed,
and ngspice fell back to a transient operating point. That fallback reached
the same solution as the DC analysis within 0.1 mV, so the state was not
wrong, but the solver's path from zero to it was. The bias network is the
cause. From zero on every node the stacked generators leave the ring's
starving devices off, and the singular-matrix warnings during gmin stepping
name the ring's inner nodes (``xe23_np``) and the noise nodes of ring and
latch devices as a result.

The convert deck (``benches/convert.sp``) and the hint helper
``cleared_hints`` in ``model/runs.py``, which every deck of
``runs.core_deck`` uses, now set node hints on the bench current's node and
the six bias lines. The values lie between the levels of the slow and the
fast corners.

.. list-table::
   :header-rows: 1

   * - node
     - hint
     - range over the corners run
   * - ``ibias``
     - 0.33 V
     - 0.28 to 0.38 V
   * - ``vbn``
     - 0.64 V
     - 0.55 to 0.72 V
   * - ``vbnx``
     - 0.51 V
     - 0.42 to 0.60 V
   * - ``vref``
     - 0.26 V
     - 0.18 to 0.34 V
   * - ``vbp``
     - vdd - 0.72 V
     - vdd - 0.65 to vdd - 0.79 V
   * - ``vbpx``, ``ix``
     - vdd - 0.56 V
     - vdd - 0.48 to vdd - 0.65 V

The convert bench was then run at the three sign-off corners with
``signoff sim signoff/digit.toml convert --corner NAME`` and at the two fast
crossings with ``make crossing BENCH=convert CORNER=NAME``, on commits
2b559da and 9d5a0a9, which hold the same convert deck, with the ring from its extracted layout and the other blocks from
their schematics. Every run found a DC operating point, and none fell back.

.. list-table::
   :header-rows: 1

   * - corner
     - operating point
     - code_400
     - code_800
     - step_mid_ps
   * - typical
     - true gmin stepping
     - 60
     - 176
     - 3.448
   * - slow
     - direct Newton
     - 35
     - 136
     - 3.960
   * - fast
     - direct Newton
     - 62
     - 167
     - 3.810
   * - fast_hot_low
     - direct Newton
     - 58
     - 174
     - 3.448
   * - fast_cold
     - direct Newton
     - 80
     - 209
     - 3.101

The codes at slow and fast_cold are those of the earlier runs without the
bias hints. At fast the deck had found its operating point only with the
tap and counter hints and fell back with the latch hints. It now finds it
directly.

Before the bias hints, these changes were tried in a copy of the deck at
fast_hot_low, each stopped after its operating point.

.. list-table::
   :header-rows: 1

   * - change
     - result
   * - none
     - gmin and source stepping fail, transient fallback
   * - ``itl1=500``, or ``noopiter``
     - the same
   * - cleared latches (``y`` low, ``qn`` high)
     - the same
   * - the 97 inner ring nodes at their solution
     - true gmin stepping completes, 40 s
   * - bias lines and generator stacks at their solution
     - direct Newton, 5 s
   * - ``ibias`` alone at 0.33 V, or ``vbp`` and ``vbn`` alone
     - direct Newton, 5 s
   * - the bias hints above, or hints at the slow corner's levels
     - direct Newton, 4 s
   * - the bias hints with a shunt of 1 Tohm or 1 Pohm
     - direct Newton, 4 s
   * - an ``op`` analysis instead of the transient's operating point
     - source stepping completes without any hints

The last row shows that ngspice's operating point for a transient fails
where its ``op`` analysis succeeds on the same circuit, so a deck that
passes ``op`` may still fall back in ``tran``.

The global 1 Gohm shunt moves the bias lines. At fast_hot_low ``vbp`` lies
13.7 mV and ``vbn`` 3.9 mV off the levels found with a 1 Tohm shunt.

Hold after a conversion
-----------------------

After a conversion, every output (``q0`` to ``q31``, ``cnt0`` to ``cnt3``,
``half`` and ``ovf``) must keep its level for 5 us while ``clr`` stays low.
The hold bench (``benches/hold.py``) runs the whole converter on one 1 ns
input at trim code 32 and then holds ``clr`` low for 5 us. It takes the
levels at 46 ns, 40 ns after the input, and reports the outputs whose
level at the end differs (``moved_outputs``) and the largest distance of
any output from its rail over the hold (``worst_drift_v``). A run whose
operating point falls back to a transient one fails.

You run it at a crossing with ``make crossing BENCH=hold CORNER=NAME`` and
at a sign-off corner with ``make hold CORNER=NAME``, which uses
``sweeps/hold.toml`` with the locked corners.

The deck shunts every node with 1 Tohm instead of the global 1 Gohm, which
drains a floating 2 fF node by about 0.5 V/us and would decide the result.
With 1 Tohm the operating point at fast converged only from bias lines
within a millivolt of their levels, so the bench first finds them in an
``op`` run with a 10 Gohm shunt and starts the hold run from them.

ngspice takes one largest step for a whole transient, and the bench uses
1 ns. While the ring runs, the truncation error holds the steps to
picoseconds, and over the hold 1 ns is far shorter than the drift of a
leaking node, so the 5 us cost about 5000 steps and the run about 8
minutes. In development runs at typical, a 50 ps largest step and a 1 ns
largest step gave the same code, 228, settled at the same 24.10 ns.

Both runs were made on commit 9d5a0a9 with the ring from its extracted
layout and the other blocks from their schematics. Both found a DC
operating point by direct Newton iteration.

.. list-table::
   :header-rows: 1

   * - corner
     - command
     - code
     - moved_outputs
     - worst_drift_v
   * - fast_hot_low
     - ``make crossing BENCH=hold CORNER=fast_hot_low``
     - 227
     - 0
     - 16 uV (``q31``)
   * - fast
     - ``make hold CORNER=fast``
     - 204
     - 0
     - 15 uV (``q15``)

The bench reads only the outputs. The precharged nodes inside the latches
and counter stages were not recorded, and the hold was not run at typical,
slow or the other crossings.

Ring with the narrower switches
-------------------------------

After the input switches went to 3 um and 2 um and the side pull-up to
2 um, the ring bench was rerun at every crossing and the convert bench at
fast_cold and slow_hot, on the content of b4ff51e, before the trim DAC's
unit current was raised (development runs, drawn ring).

.. code-block:: text

    | bench | figure | fast_cold | slow_hot | fast_hot_low | sf | fs |
    |---|---|---|---|---|---|---|
    | ring | loop_delay_ns | 1.634 | 2.776 | 2.023 | 1.964 | 2.085 |
    | ring | trim_low_ratio | -0.0104 | 0.1906 | 0.0952 | 0.0953 | 0.0508 |
    | ring | trim_high_ratio | 1.771 | 1.487 | 1.634 | 1.642 | 1.664 |
    | ring | td_ps | 51.08 | 86.77 | 63.25 | 61.39 | 65.19 |
    | convert | code_400 | 117 | 36 | - | - | - |
    | convert | code_800 | 291 | 154 | - | - | - |
    | convert | step_mid_ps | 2.299 | 3.390 | - | - | - |

The lap at trim 63 is still shortest at fast_cold, 1.63 ns against the
floor of 1.5 ns. Two figures miss a row of the locked corners at a crossing.
At slow_hot trim_high is 1.487 (1.495 with the raised DAC current), and at
fast_cold the uncalibrated step at trim 32 is 2.30 ps, under the function
row's 2.67 ps. Both are on the list of open items. The sampler, start-up and
bias benches were not rerun at the crossings with this ring.

Present design
--------------

The convert, sampler, start-up and bias benches were run at every crossing
and the ring bench at slow_hot, all on commit c29c873 with the narrower
switches and the raised unit current of the trim DAC (development runs,
drawn ring). The ring bench was then run at sf and fs on commit 7d74267,
whose cells and layout are those of c29c873. It was not rerun at fast_cold
and fast_hot_low.
``python3 sweeps/crossings_table.py`` collected the table from the runs.
Every run found a DC operating point, and none fell back to a transient
one. The start-up deck, with its 3 Gohm shunt, reached its operating point
by source stepping at every crossing but fast_cold.

.. code-block:: text

    | bench | figure | fast_cold | slow_hot | fast_hot_low | sf | fs |
    |---|---|---|---|---|---|---|
    | ring | loop_delay_ns | - | 2.775 | - | 1.964 | 2.085 |
    | ring | trim_low_ratio | - | 0.1217 | - | 0.0377 | 0.0052 |
    | ring | trim_high_ratio | - | 1.495 | - | 1.652 | 1.669 |
    | ring | td_ps | - | 86.76 | - | 61.39 | 65.18 |
    | ring | shrink_even_ps | - | - | - | 4.261 | 7.333 |
    | ring | shrink_odd_ps | - | - | - | 1.333 | -1.393 |
    | convert | code_400 | 111 | 34 | 76 | 83 | 70 |
    | convert | code_800 | 276 | 144 | 220 | 228 | 207 |
    | convert | step_mid_ps | 2.424 | 3.636 | 2.778 | 2.759 | 2.92 |
    | startup | idle_toggles | 0 | 0 | 0 | 0 | 0 |
    | startup | wrong_taps | 0 | 0 | 0 | 0 | 0 |
    | sampler | r1_errors | 0 | 0 | 0 | 0 | 0 |
    | sampler | min_width_rise_ps | 34.27 | 73.95 | 52.25 | 52.27 | 46.55 |
    | sampler | min_width_fall_ps | 46.55 | 84.25 | 57.75 | 57.76 | 63.21 |
    | bias | static_ua | 40.1 | 37 | 38.97 | 38.31 | 38.43 |
    | bias | settle_ns | 1391 | 1412 | 1411 | 1404 | 1402 |

Two figures miss a row of the locked corners. At fast_cold the uncalibrated
step at trim 32 is 2.42 ps, under the function row's 2.67 ps. It was 2.30 ps
before the DAC's unit current was raised. At slow_hot trim_high is 1.495,
under the row's 1.5. Both stay on the list of open items.

The step meets the function row at the other four crossings, with 2.76 to
3.64 ps. At slow_hot the lap at trim 63 is 2.78 ns and trim_low is 0.12, so
the loop_delay and trim_low rows are met there. The start-up bench reads no
idle toggles and no wrong taps, and the sampler bench no failed checks, at
any crossing, so the stability, startup and sampler_reset rows are met. The
bias lines settle within 1.42 us after a full-scale trim step, inside the
engine's wait.

The ring bench reads the even and odd shrinks at the DC trip points of the
receiving elements. Even minus odd is 2.9 ps at sf and 8.7 ps at fs, against
5.4, 10.7 and 8.1 ps at typical, slow and fast in the CI run of c1dfc5b.
These readings carry the difference between the DC trip point and the level
at which a receiving element switches on a moving edge, so they overstate
the true split. The fine sweep at typical gives a split of 1.67 ps between
even and odd code bins (fine sweep record), and sf and fs were not swept.
