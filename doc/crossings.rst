Crossings
=========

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
    | convert | code_400 | 80 | 30 | no DC operating point | 64 | 56 |
    | convert | code_800 | 209 | 125 | no DC operating point | 184 | 169 |
    | convert | step_mid_ps | 3.101 | 4.21 | no DC operating point | 3.333 | 3.54 |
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

The whole converter's deck found no DC operating point at fast_hot_low:
gmin and source stepping failed, and the convert bench now fails there
rather than print codes from a transient operating point. In a development
run a shunt of 100 Mohm on every node let gmin stepping finish, but that
shunt would drain a floating 2 fF node by 5 mV a nanosecond at the cold
corners, so it was not adopted. This case stays open.
