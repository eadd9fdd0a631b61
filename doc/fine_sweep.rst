Fine transistor sweep
=====================

These runs were made on the element before its second revision (2.75 um PMOS
switch, 10 uA bench current and larger bias generators), and were not made
again since. Their inputs are named by the flat bottom of a source with 40
ps edges, so every input was 40 ps wider at the ``start_n`` pin, between its
half-supply crossings, than the widths given here.

The fine sweep checks the per-element linearity model against the whole
converter, code by code. It converts inputs in 1 ps steps across one lap at
a fixed trim code and compares the bin of every code with the bin that the
model predicts at the same trim code and corner. It is too long for CI, and
you run it with ``make fine-sweep CORNER=typical``. The target runs the
``fine_sweep`` bench of ``sweeps/lap_sweep.toml``
(``benches/fine_sweep.py``), so the converter is simulated with the
extracted ring and the schematics of the bias, the trim DAC, the sampler and
the counter. The printout goes to ``build/fine_sweep_CORNER.txt``, and the
bench writes ``fine_codes.csv`` and ``bins.csv`` into its run folder.

How the sweep works
-------------------

The bench holds the trim inputs at code 30 and converts each input once with
``runs.core_deck`` and a read at 18 ns. A coarse pass in 10 ps steps from
240 to 460 ps finds the last input below code 29 and the first input above
code 62, and the fine pass covers the span between them in 1 ps steps. When
the coarse pass does not reach both codes, it adds up to four batches of
twelve 10 ps steps on the side that is short. The transition of a code is
the first input of the fine pass that reaches it, and the bin of a code is
the distance to the next transition. Only codes with both transitions inside
the fine pass get a bin. The LSB is the mean of these converter bins.

The model comes from the same bench at the same corner. Two ring block runs
with the 1.2 ns reference at trim codes 24 and 56 (``runs.tap_deck``, no
mismatch) give two rings through ``linearity.ring_from_record``, and
``linearity.between`` takes the straight line between them to trim 30. The
model's codes are found on the same 1 ps grid of inputs, so both sides are
read with the same resolution, and its exact transitions are listed beside
them. The difference of a bin is the converter's bin minus the model's grid
bin, in LSB. A bin disagrees when that difference exceeds 0.25 LSB.

A bin read on a 1 ps grid is uncertain by up to one step. On the present
ring that is 0.35 LSB at typical and 0.29 LSB at slow, where the LSB is
about 2.9 ps and 3.5 ps. On the older ring it is 0.29 LSB at typical and
0.25 LSB at slow. A difference of one step
therefore already counts as a disagreement, and only differences of two
steps lie clearly beyond the sweep's resolution.

The bench runs three ngspice processes at a time. It fails, and prints no
figure, when any deck's operating point fell back to a transient one, when
ngspice reports an error, or when the coarse pass does not bracket codes 29
to 62 after its last batch.

Result at typical
-----------------

This run was made on commit c29c873 at typical, on the extracted ring
through the lap sweep configuration, at trim code 30. Its ring has input
switches 3 um and 2 um wide and a side pull-up 2 um wide. The excess
currents are raised by a seventh per DAC unit, and the trim DAC's base leg
has 2 units. The first coarse pass brackets the codes without a batch. The
whole run took 44 minutes. Every figure below is from the transistor sweep
(converter) or from the model built from the ring block runs of the same
run.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - from
   * - fine pass
     - 111 inputs, 250 to 360 ps
     - converter
   * - invalid codes, steps other than 0 or +1
     - 0, 0
     - converter
   * - codes with a bin
     - 27 to 63
     - converter
   * - LSB (mean bin)
     - 2.865 ps
     - converter
   * - mean bin of even codes
     - 3.722 ps
     - converter
   * - mean bin of odd codes
     - 2.053 ps
     - converter
   * - mean bin on the grid
     - 2.892 ps
     - model
   * - mean bin of even and odd codes on the grid
     - 4.111 ps and 1.737 ps
     - model
   * - mean bin of even and odd codes, exact
     - 4.015 ps and 1.835 ps
     - model
   * - mean transition, converter minus model
     - 4.21 ps
     - both
   * - worst bin difference
     - 0.698 LSB
     - both
   * - bins that disagree by more than 0.25 LSB
     - 14 of 37
     - both

The reference runs passed 441 elements at trim 24 and 237 at trim 56, and
the narrowest widths were 76.2 ps and 84.7 ps.

====  =========  =========  ==========  ==========  ========
code  converter  model      model       difference  over
      (ps)       grid (ps)  exact (ps)  (LSB)       0.25 LSB
====  =========  =========  ==========  ==========  ========
27    2          2          2.02        +0.00       no
28    4          4          4.32        +0.00       no
29    2          2          1.95        +0.00       no
30    4          4          4.30        +0.00       no
31    3          2          1.96        +0.35       yes
32    3          5          4.12        -0.70       yes
33    2          1          1.87        +0.35       yes
34    4          5          4.09        -0.35       yes
35    2          1          1.87        +0.35       yes
36    4          4          4.04        +0.00       no
37    1          2          1.84        -0.35       yes
38    4          4          4.02        +0.00       no
39    2          2          1.84        +0.00       no
40    4          4          4.01        +0.00       no
41    2          2          1.83        +0.00       no
42    4          4          4.00        +0.00       no
43    2          2          1.83        +0.00       no
44    4          4          4.00        +0.00       no
45    2          2          1.83        +0.00       no
46    3          4          3.97        -0.35       yes
47    3          1          1.83        +0.70       yes
48    3          4          4.00        -0.35       yes
49    2          2          1.81        +0.00       no
50    4          4          3.95        +0.00       no
51    2          2          1.80        +0.00       no
52    4          4          3.95        +0.00       no
53    1          2          1.80        -0.35       yes
54    4          4          3.94        +0.00       no
55    2          1          1.80        +0.35       yes
56    4          4          3.94        +0.00       no
57    2          2          1.75        +0.00       no
58    4          4          3.88        +0.00       no
59    2          2          1.76        +0.00       no
60    3          4          3.88        -0.35       yes
61    3          1          1.73        +0.70       yes
62    3          4          3.87        -0.35       yes
63    2          2          1.74        +0.00       no
====  =========  =========  ==========  ==========  ========

The bins of codes 31 to 35, 37, 46 to 48, 53, 55 and 60 to 62 disagree by
more than 0.25 LSB. Codes 32, 47 and 61 are off by two steps (0.70 LSB),
and the rest by one step (0.35 LSB). Apart from code 37, each disagreeing
bin has a neighbour that disagrees the other way, so these are single
transitions that sit one or two steps away from the model's. Measured from
the transition into code 27, no transition of the converter lies more than
2 ps from the model's, and the bins of each even code and the odd code
after it add up to the same width on both sides within 1 ps.

Both sides split even and odd codes, and the even codes are the wider ones.
The converter's split is 1.67 ps (0.58 LSB) and the model's exact split is
2.18 ps, so the model overstates the split by about 0.5 ps (0.18 LSB).

Against the older ring at typical (see Result at typical on the older
ring), the LSB at trim 30
fell from 3.472 ps to 2.865 ps and the fine pass moved from 280 to 410 ps
down to 250 to 360 ps. The converter's split changed little, from 1.94 ps
(0.56 LSB) to 1.67 ps (0.58 LSB). The model, which showed no split on the
older ring at typical, now shows one of the same sign as the converter's.
The bins that disagree fell from 29 of 36 to 14 of 37. The worst difference
is two steps in both runs, which is 0.576 LSB on the older ring and
0.698 LSB on the present one because its LSB is smaller. The mean
transition offset grew from 2.46 ps to 4.21 ps.

Result at slow
--------------

This run was made on commit 04b9c8d at slow, on the extracted ring through
the lap sweep configuration, at trim code 30. Its ring, bias, trim DAC,
sampler and counter are those of c29c873, and the bench is the one of the
run at typical with its reference runs moved into shared code. The coarse
pass needed one batch, from 470 to 580 ps, since code 62 lies near 470 ps
at slow. The whole run took 35 minutes. Every figure below is from the
transistor sweep (converter) or from the model built from the ring block
runs of the same run.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - from
   * - fine pass
     - 131 inputs, 350 to 480 ps
     - converter
   * - invalid codes, steps other than 0 or +1
     - 0, 0
     - converter
   * - codes with a bin
     - 28 to 63
     - converter
   * - LSB (mean bin)
     - 3.472 ps
     - converter
   * - mean bin of even codes
     - 4.167 ps
     - converter
   * - mean bin of odd codes
     - 2.778 ps
     - converter
   * - mean bin on the grid
     - 3.417 ps
     - model
   * - mean bin of even and odd codes on the grid
     - 3.667 ps and 3.167 ps
     - model
   * - mean bin of even and odd codes, exact
     - 3.555 ps and 3.309 ps
     - model
   * - mean transition, converter minus model
     - 3.41 ps
     - both
   * - worst bin difference
     - 0.576 LSB
     - both
   * - bins that disagree by more than 0.25 LSB
     - 16 of 36
     - both

The reference runs passed 324 elements at trim 24 and 195 at trim 56, and
the narrowest widths were 135.4 ps and 127.8 ps.

====  =========  =========  ==========  ==========  ========
code  converter  model      model       difference  over
      (ps)       grid (ps)  exact (ps)  (LSB)       0.25 LSB
====  =========  =========  ==========  ==========  ========
28    5          4          3.93        +0.29       yes
29    2          3          3.66        -0.29       yes
30    5          4          3.87        +0.29       yes
31    3          4          3.58        -0.29       yes
32    4          4          3.79        +0.00       no
33    3          3          3.49        +0.00       no
34    4          4          3.73        +0.00       no
35    3          3          3.48        +0.00       no
36    4          4          3.69        +0.00       no
37    3          3          3.42        +0.00       no
38    5          4          3.63        +0.29       yes
39    2          3          3.36        -0.29       yes
40    4          4          3.56        +0.00       no
41    3          3          3.27        +0.00       no
42    4          4          3.48        +0.00       no
43    3          3          3.24        +0.00       no
44    4          4          3.55        +0.00       no
45    3          3          3.28        +0.00       no
46    4          3          3.52        +0.29       yes
47    3          4          3.28        -0.29       yes
48    3          3          3.46        +0.00       no
49    3          3          3.22        +0.00       no
50    4          4          3.42        +0.00       no
51    3          3          3.18        +0.00       no
52    4          3          3.39        +0.29       yes
53    3          3          3.17        +0.00       no
54    4          4          3.39        +0.00       no
55    2          3          3.18        -0.29       yes
56    5          3          3.39        +0.58       yes
57    2          4          3.18        -0.58       yes
58    4          3          3.39        +0.29       yes
59    3          3          3.19        +0.00       no
60    4          4          3.41        +0.00       no
61    2          3          3.18        -0.29       yes
62    4          3          3.39        +0.29       yes
63    4          3          3.21        +0.29       yes
====  =========  =========  ==========  ==========  ========

The bins of codes 28 to 31, 38, 39, 46, 47, 52, 55 to 58 and 61 to 63
disagree by more than 0.25 LSB. Codes 56 and 57 are off by two steps
(0.58 LSB), and the rest by one step (0.29 LSB). Most disagreeing bins have
a neighbour that disagrees the other way, so they are single transitions
that sit one or two steps away from the model's. Measured from the
transition into code 28, no transition of the converter lies more than
2 ps from the model's.

Both sides make the even codes wider, but the model shows much less of the
split than the converter. The converter's split is 1.39 ps (0.40 LSB) and
the model's exact split is 0.25 ps, so at slow the model understates the
split by about 1.1 ps (0.33 LSB), while at typical it overstates it by
about 0.5 ps. The parity part of the model's DNL therefore reads about
0.16 LSB low at slow and about 0.1 LSB high at typical.

Against the older ring at slow (see Result at slow on the older ring), the
LSB at trim 30 fell from 3.943 ps to 3.472 ps and the fine pass moved from
370 to 510 ps down to 350 to 480 ps. Both runs needed the same coarse batch.
The converter's split changed little, from 1.48 ps (0.38 LSB) to 1.39 ps
(0.40 LSB). The model's split went from 2.51 ps, which overstated the
converter's, to 0.25 ps, which understates it. The bins that disagree rose
from 12 of 35 to 16 of 36, and the worst difference grew from one step
(0.254 LSB) to two steps (0.576 LSB). The mean transition offset fell from
4.50 ps to 3.41 ps.

Result at typical on the older ring
-----------------------------------

This run and the run at slow below were made with the ring of 89ab788,
whose input switches were 4 um and 3 um wide and whose side pull-up was
3 um, with the bench as committed in d209e3d (typical) and 6c03295 (slow).
The excess currents were then a seventh lower per DAC unit, and the trim
DAC's base leg had 4 units.

Run at typical on the extracted ring through the lap sweep configuration,
at trim code 30. The whole run took 69 minutes. The
coarse batches were added afterwards, and at typical the first coarse pass
brackets the codes without them. Every figure below is from the transistor
sweep (converter) or from the model built from the ring block runs of the
same run.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - from
   * - fine pass
     - 131 inputs, 280 to 410 ps
     - converter
   * - invalid codes, steps other than 0 or +1
     - 0, 0
     - converter
   * - codes with a bin
     - 28 to 63
     - converter
   * - LSB (mean bin)
     - 3.472 ps
     - converter
   * - mean bin of even codes
     - 4.444 ps
     - converter
   * - mean bin of odd codes
     - 2.500 ps
     - converter
   * - mean bin on the grid
     - 3.500 ps
     - model
   * - mean bin of even and odd codes, exact
     - 3.454 ps and 3.557 ps
     - model
   * - mean transition, converter minus model
     - 2.46 ps
     - both
   * - worst bin difference
     - 0.576 LSB
     - both
   * - bins that disagree by more than 0.25 LSB
     - 29 of 36
     - both

The reference runs passed 360 elements at trim 24 and 193 at trim 56, and
the narrowest widths were 85.2 ps and 88.4 ps.

====  =========  =========  ==========  ==========  ========
code  converter  model      model       difference  over
      (ps)       grid (ps)  exact (ps)  (LSB)       0.25 LSB
====  =========  =========  ==========  ==========  ========
28    5          3          3.71        +0.58       yes
29    2          4          3.83        -0.58       yes
30    5          4          3.66        +0.29       yes
31    3          3          3.79        +0.00       no
32    4          4          3.60        +0.00       no
33    2          4          3.73        -0.58       yes
34    5          3          3.58        +0.58       yes
35    2          4          3.68        -0.58       yes
36    5          4          3.54        +0.29       yes
37    2          3          3.66        -0.29       yes
38    5          4          3.54        +0.29       yes
39    2          4          3.67        -0.58       yes
40    5          3          3.52        +0.58       yes
41    3          4          3.62        -0.29       yes
42    4          3          3.50        +0.29       yes
43    3          4          3.62        -0.29       yes
44    4          3          3.49        +0.29       yes
45    3          4          3.56        -0.29       yes
46    4          3          3.45        +0.29       yes
47    3          4          3.52        -0.29       yes
48    4          3          3.40        +0.29       yes
49    2          4          3.49        -0.58       yes
50    4          3          3.36        +0.29       yes
51    3          3          3.45        +0.00       no
52    4          4          3.35        +0.00       no
53    2          3          3.46        -0.29       yes
54    5          4          3.33        +0.29       yes
55    2          3          3.42        -0.29       yes
56    5          3          3.33        +0.58       yes
57    2          4          3.41        -0.58       yes
58    4          3          3.28        +0.29       yes
59    3          3          3.39        +0.00       no
60    4          4          3.29        +0.00       no
61    3          3          3.37        +0.00       no
62    4          3          3.27        +0.29       yes
63    3          4          3.36        -0.29       yes
====  =========  =========  ==========  ==========  ========

The bins of codes 28, 29, 30, 33 to 50, 53 to 58, 62 and 63 disagree by
more than 0.25 LSB. Codes 28, 29, 33, 34, 35, 39, 40, 49, 56 and 57 are off
by two steps (0.58 LSB), and the rest by one step.

The mean bins agree within 1% and the transitions lie 2.5 ps apart on
average. The disagreement is a parity split. The converter's even codes are
1.94 ps (0.56 LSB) wider than its odd codes, while the model's exact bins
differ by 0.10 ps the other way. At slow the model does show the split (see
below), so the typical model loses it somewhere in the shrink curves of the
last lap. Where it is lost was not looked into.

Result at slow on the older ring
--------------------------------

Run at slow on the extracted ring through the lap sweep configuration, at
trim code 30. The coarse pass needed one batch, from 470
to 580 ps, since code 62 lies near 500 ps at slow. The whole run took 48
minutes, with fewer other simulations on the machine than during the
typical run.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - from
   * - fine pass
     - 141 inputs, 370 to 510 ps
     - converter
   * - invalid codes, steps other than 0 or +1
     - 0, 0
     - converter
   * - codes with a bin
     - 29 to 63
     - converter
   * - LSB (mean bin)
     - 3.943 ps
     - converter
   * - mean bin of even codes
     - 4.706 ps
     - converter
   * - mean bin of odd codes
     - 3.222 ps
     - converter
   * - mean bin on the grid
     - 3.943 ps
     - model
   * - mean bin of even and odd codes, exact
     - 5.231 ps and 2.723 ps
     - model
   * - mean transition, converter minus model
     - 4.50 ps
     - both
   * - worst bin difference
     - 0.254 LSB
     - both
   * - bins that disagree by more than 0.25 LSB
     - 12 of 35
     - both

The reference runs passed 283 elements at trim 24 and 164 at trim 56, and
the narrowest widths were 106.5 ps and 120.7 ps.

====  =========  =========  ==========  ==========  ========
code  converter  model      model       difference  over
      (ps)       grid (ps)  exact (ps)  (LSB)       0.25 LSB
====  =========  =========  ==========  ==========  ========
29    3          3          2.98        +0.00       no
30    6          6          5.64        +0.00       no
31    3          3          2.86        +0.00       no
32    5          5          5.49        +0.00       no
33    3          3          2.89        +0.00       no
34    5          5          5.37        +0.00       no
35    3          3          2.79        +0.00       no
36    5          5          5.36        +0.00       no
37    3          3          2.76        +0.00       no
38    5          5          5.30        +0.00       no
39    3          3          2.73        +0.00       no
40    4          5          5.25        -0.25       yes
41    4          3          2.73        +0.25       yes
42    4          5          5.21        -0.25       yes
43    3          3          2.69        +0.00       no
44    5          5          5.16        +0.00       no
45    3          3          2.69        +0.00       no
46    5          5          5.16        +0.00       no
47    4          3          2.66        +0.25       yes
48    4          5          5.12        -0.25       yes
49    3          3          2.65        +0.00       no
50    5          5          5.10        +0.00       no
51    3          2          2.66        +0.25       yes
52    4          5          5.12        -0.25       yes
53    4          3          2.65        +0.25       yes
54    4          5          5.10        -0.25       yes
55    3          3          2.65        +0.00       no
56    5          5          5.11        +0.00       no
57    3          3          2.67        +0.00       no
58    5          5          5.13        +0.00       no
59    3          2          2.66        +0.25       yes
60    4          5          5.12        -0.25       yes
61    3          3          2.65        +0.00       no
62    5          5          5.18        +0.00       no
63    4          3          2.67        +0.25       yes
====  =========  =========  ==========  ==========  ========

The bins of codes 40, 41, 42, 47, 48, 51, 52, 53, 54, 59, 60 and 63 disagree
by more than 0.25 LSB. Each is off by one 1 ps step, which is 0.254 LSB at
this LSB, so at slow no bin differs by more than the sweep's resolution.
Both sides split even and odd codes, the model by 2.5 ps and the converter
by 1.5 ps. Where the converter's bins are 4 ps in place of 5 ps and 3 ps,
the model's split is larger than the converter's.

What was not run
----------------

On the present ring and on the older ring the sweep was run at typical
and slow, in each case at trim code 30. The fast corner, other trim codes,
the later laps and mismatch samples were not run.
