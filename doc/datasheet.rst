DIGIT datasheet
===============

DIGIT measures the width of a low pulse on ``start_n`` between 0.3 and
1.2 ns and returns it as a 9-bit code. After calibration one code step is
4.0 ps. The macro runs from 1.2 V in IHP SG13G2 and is built from sg13_lv
transistors only. This first issue is characterised on the schematic with
estimated wire loads. No layout has been drawn yet.

How it converts
---------------

The pulse enters a loop of 32 inverting elements through a starved NAND
(element 31, output tap 31). The other 31 elements are current-starved
inverters. Each element delays the edge that starts the pulse a little more
than the edge that ends it, so the pulse is a few picoseconds narrower after
every element. It circulates until it is too narrow to pass an element, which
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
6-bit trim adds 0 to 63 units of about 0.1 uA to a base of 17 units. A larger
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
apart. In this issue the code is picked by the Python model from block runs of
the ring at trim codes 0, 16, 32, 48 and 63 at the same corner. The
calibration engine in SystemVerilog, which will run the same search on the
chip, is not built yet.

Results
-------

The figures below are the README's results table.

.. code-block:: text

   Figures from the local run of `.ci/run` on commit 701d49a (make signoff, all three corners), simulated on the schematic (no layout exists yet).
   A dash means the row was not measured at that corner; `signoff/pending` says why. In the same run the start-up bench printed 0 idle toggles and 0 wrong taps at typical and fast (its run logs), but its rows have no value because the slow run fails. The table was written by `doc/results_table.py` from that run's `values.csv`.

   | row | limit | unit | typical | slow | fast |
   |---|---|---|---|---|---|
   | function_typical | at least 2.67 and at most 8 | ps | 4.21 | - | - |
   | function | at least 2.67 and at most 8 | ps | 4.21 | 6.061 | 3.39 |
   | uncalibrated_typical (stretch) | printed only | ps | 4.21 | - | - |
   | uncalibrated_slow (stretch) | printed only | ps | - | 6.061 | - |
   | uncalibrated_fast (stretch) | printed only | ps | - | - | 3.39 |
   | loop_delay | at least 1.5 | ns | 2.204 | 3.339 | 1.672 |
   | trim_low | at most 0.5 |  | 0.5837 | 0.5773 | 0.5756 |
   | trim_high | at least 1.5 |  | 1.223 | 1.24 | 1.22 |
   | stability | at most 0 |  | - | - | - |
   | startup | at most 0 |  | - | - | - |
   | lsb | at least 3.68 and at most 4.32 | ps | 4 | 3.96 | 3.96 |
   | offset | at most 300 | ps | 196 | 269.3 | 174.3 |
   | conversion_time | at most 40 | ns | 18.32 | 26.58 | 15.16 |
   | no_overflow | at most 0 |  | 0 | 0 | 0 |
   | energy | at most 12 | pJ | 10.69 | - | - |
   | dnl | at most 0.8 | LSB | - | - | - |
   | inl | at most 2.5 | LSB | - | - | - |
   | dnl_stretch (stretch) | at most 0.5 | LSB | - | - | - |
   | jitter (stretch) | at most 1 | LSB | - | - | - |
   | model_agreement | at most 2 | LSB | 2.811 | - | - |
   | engine_bench | at most 0 |  | - | - | - |
   | engine_reset | at most 0 |  | - | - | - |
   | flow_route | at most 0 |  | - | - | - |
   | slack_slow | at least 0 | ns | - | - | - |
   | slack_fast | at least 0 | ns | - | - | - |
   | sampler_reset | at most 0 |  | 0 | 3 | 0 |

Plots
-----

Both plots come from the calibrate and agreement runs of the local run of
``.ci/run`` on commit 701d49a, at typical, on the schematic, and were drawn by
``doc/plots.py``.

.. image:: trajectory.png

The width of a 1.2 ns reference pulse against the elements it has passed, at
the trim codes of the fit. A higher code shrinks the pulse faster. The pulse
narrows faster as it becomes narrow, and it dies near 100 ps.

.. image:: agreement.png

Codes of the converter at the calibrated trim code against the model. The
largest difference is 2.8 codes at 600 ps, over the 2 LSB limit, because the
coupling tile is out of balance after the last change to the switches.

Limitations of this issue
-------------------------

The figures below are schematic figures from the same run as the results:
its ring bench, and the model fitted in its agreement bench.

* The shrink grows about as the square root of the excess current, so the trim
  spans shrink ratios of about 0.58 and 1.22 instead of 0.5 and 1.5.
* The element shrink rises as the pulse narrows, because a starved edge
  settles slowly near the rail. The model follows it, but the transfer is
  not a straight line below about 400 ps.
* Elements 30 and 31 shrink a pulse 6 ps more a lap than an average pair and
  elements 0 and 1 4.5 ps less, which is a DNL error and puts the model 2.8
  codes off at 600 ps.
* The start-up bench's operating point does not converge at the slow corner.
* Linearity, jitter, the calibration engine and the layout are not built.
