DIGIT datasheet
===============

DIGIT measures the width of a low pulse on ``start_n`` between 0.3 and
1.2 ns and returns it as a 9-bit code. After calibration one code step is
4.0 ps. The macro runs from 1.2 V in IHP SG13G2 and is built from sg13_lv
transistors only. The ring and its coupling tile are drawn and simulated
from the extracted layout with its capacitance. The bias, trim DAC,
sampler and counter are simulated on the schematic.

How it converts
---------------

The pulse enters a loop of 32 inverting elements at element 31 (output tap
31). Every element is the same current-starved two-input gate. Elements 0 to
29 have their second input tied high, element 30 takes the inverted clear
and element 31 takes ``start_n``, so every tap sees the same load. Each
element delays the edge that starts the pulse a little more than the edge
that ends it, so the pulse is a few picoseconds narrower after every
element. It circulates until it is too narrow to pass an element, which
takes up to about ten laps for a 1.2 ns input.

One set-latch sits on every tap. Odd taps carry high pulses and use
rising-edge latches, even taps carry low pulses and use falling-edge
latches. Latch k is cleared by ``clr`` and by latches k+2 and k+3, so after
the pulse has died one run of one to three latches remains, ending at the last
tap the pulse reached (p). The counter counts the rises of latch 31, once at
injection and once a lap, and a half-lap bit toggles on latch 15. The code is

    code = 32 (count - 1) + ((p + 1) mod 32)

When p lies within eight taps of tap 31, the half-lap bit decides whether a
runt at tap 31 was counted, and the encoder corrects the count by one lap.

The shrink per element follows the ratio of a trimmed excess current to the
edge current of the elements. Both come from the 20 uA bench current. The
6-bit trim adds 0 to 63 units of about 0.1 uA to a base of 4 units, and
each element carries about 7 times the DAC current. A larger
code gives a larger shrink and so a smaller code for a given input.

Using the macro
---------------

1. Supply 20 uA into ``ibias`` and wait for the bias lines to settle (about
   0.5 us after power-up or a trim change).
2. Assert ``clr`` for at least 10 ns. It clears the ring, the latches and the
   counter, and it recovers a ring that an over-range input has locked.
3. Release ``clr``, then apply the pulse on ``start_n``. ``clr`` and a low
   ``start_n`` must not overlap.
4. Read the code once the conversion has settled. A 1.2 ns input settles in
   the time given under Results. The outputs are held by static keepers.

``valid`` from the encoder is low for any pattern that is not one run of one
to three latches, and when the counter has overflowed.

Calibration
-----------

The trim code is chosen so that a 400 ps and an 800 ps input lie 100 codes
apart. In this first cut the code is picked by the Python model from block runs of
the ring at trim codes 0, 16, 32, 48 and 63 at the same corner. The
calibration engine in SystemVerilog, which will run the same search on the
chip, is not built yet.

Results
-------

The figures below are the README's results table.

.. code-block:: text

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

Plots
-----

Both plots come from the calibrate and agreement runs of the local run of
``.ci/run`` on commit b8ee5ea, at typical, on the schematic, and were drawn by
``doc/plots.py``.

.. image:: trajectory.png

The width of a 1.2 ns reference pulse against the elements it has passed, at
the trim codes of the fit. A higher code shrinks the pulse faster. The pulse
narrows faster as it becomes narrow, and it dies near 100 ps.

.. image:: agreement.png

Codes of the converter at the calibrated trim code against the model. The
largest difference is 1.8 codes, at 600 ps.

Limitations
-----------

The figures below are schematic figures from the same run as the results:
its ring bench, and the model fitted in its agreement bench.

* The shrink grows about as the square root of the excess current, so the trim
  spans shrink ratios of about 0.58 and 1.22 instead of 0.5 and 1.5.
* The element shrink rises as the pulse narrows, because a starved edge
  settles slowly near the rail. The model follows it, but the transfer is
  not a straight line below about 400 ps.
* Elements 30 and 31 shrink a pulse about 3 ps more a lap than an average
  pair and elements 0 and 1 about 4 ps less, which is a DNL error. The extra
  shrink of elements 30 and 31 grows as the pulse narrows, to 15 ps on the
  lap in which it narrows from 390 to 190 ps.
* Linearity, jitter, the calibration engine and the layout are not built.
