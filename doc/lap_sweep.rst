Lap boundary sweep
==================

The sweep checks that the count and the last tap agree where a pulse dies
near tap 31 (finding R3). It is too long for CI and runs with
``make lap-sweep CORNER=typical``, which simulates the whole converter with
the extracted ring through ``sweeps/lap_sweep.toml`` and
``benches/lap_sweep.py``. A
coarse pass in 10 ps steps finds the input that crosses from code 31 to 32,
and a fine pass covers 12 ps around it in 0.25 ps steps.

Result at typical
-----------------

Run on the schematic at typical, trim code 30 (the bench's fixed code, not
the calibrated one), as committed with this record. That was the first
element, before the ring was drawn and before its revision, and the sweep
has not been rerun since. The fine sweep of ``doc/fine_sweep.rst`` covers
the same boundary on a drawn ring.
The inputs below are named by the flat bottom of a source with 40 ps
edges, so each was 40 ps wider at the ``start_n`` pin, between its
half-supply crossings.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - fine steps
     - 49, from 279.00 to 291.00 ps
   * - steps other than 0 or +1
     - 0
   * - invalid patterns
     - 0
   * - code 30 to 31
     - between 281.00 and 281.25 ps
   * - code 31 to 32
     - between 289.00 and 289.25 ps, where the count goes from 1 to 2
   * - width of code 31
     - 8.0 ps, about two steps at this width

The coarse pass gave codes 26, 28, 30, 30, 32, 33, 36, 38, 40, 42, 44, 46, 49,
51, 53, 55 and 58 for 250 to 410 ps. Near its death a pulse fades over about
three elements as a runt (at 280 ps tap 29 peaks at 0.67 V and tap 31 at
0.78 V), so the last latches decide on pulses close to their thresholds and
the code bins there are uneven. The slow and fast runs of this sweep and the
second boundary (63 to 64) are not done yet.
