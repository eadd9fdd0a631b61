DIGIT datasheet
===============

DIGIT measures the width of a low pulse on ``start_n`` between 0.3 and
1.2 ns and returns it as a 9-bit code. After calibration one code step is
4.0 ps. A width is always taken at the ``start_n`` pin, between the
half-supply crossings of the pulse's two edges, and every width in this
datasheet is meant so. The macro runs from 1.2 V in IHP SG13G2 and is built from sg13_lv
transistors only. It is delivered with ``digit_engine``, a SystemVerilog
block that calibrates the macro at start-up and then takes measurements on
request.

How it converts
---------------

The pulse enters a loop of 32 inverting elements at element 31 (output tap
31). Every element is the same current-starved two-input gate. Elements 0 to
29 have their second input tied high, element 30 takes the inverted clear
and element 31 takes ``start_n`` through two inverters, so every tap sees
the same load. Each
element delays the edge that starts the pulse a little more than the edge
that ends it, so the pulse is about 4 ps narrower after every element. It
circulates until it is too narrow to pass an element, which takes up to
nine laps for a 1.2 ns input.

One set-latch sits on every tap. Odd taps carry high pulses and use
rising-edge latches, even taps carry low pulses and use falling-edge
latches. Latch k is cleared by ``clr`` and by latches k+2 and k+3, so after
the pulse has died one run of one to three latches remains, ending at the
last tap the pulse reached (p). The counter counts the rises of latch 31,
once at injection and once a lap, and a half-lap bit toggles on latch 15.
The code is

    code = 32 (count - 1) + ((p + 1) mod 32)

When p lies within eight taps of tap 31, the half-lap bit decides whether a
runt at tap 31 was counted, and the encoder corrects the count by one lap.

The latches set and clear once a lap, so their outputs are gated. A settle
timer restarts at every rise of latch 31 and of latch 15. The ``q[31:0]``
pins stay low while a pulse runs and show the latches only once the timer
has run for about 2.5 ns (3 ns at slow) after the last lap's rise, so the
next stage's inputs are charged once a conversion rather than once a lap.
The conversion time under Results ends at the last output edge and so
includes this wait. Between conversions the timer has run out, and the
outputs follow the latches, a clear included. The lap count, ``half`` and
``ovf`` are not gated.

The shrink per element follows the ratio of a trimmed excess current to the
edge current of the elements. Both come from the 10 uA bench current. The
6-bit trim adds 0 to 63 units of about 0.1 uA to a base of 2 units, and
each element carries about 7 times the DAC current. A larger code gives a
larger shrink and so a smaller code for a given input.

Ports
-----

Macro
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - port
     - direction
     - function
   * - ``ibias``
     - in
     - bench current, 10 uA into the macro
   * - ``start_n``
     - in
     - input pulse, active low, 0.3 to 1.2 ns
   * - ``clr``
     - in
     - clears the ring, the latches and the counter while high
   * - ``trim[5:0]``
     - in
     - trim code of the excess current
   * - ``q[31:0]``
     - out
     - sample latches, one per tap, gated (How it converts)
   * - ``cnt[3:0]``, ``half``, ``ovf``
     - out
     - lap count, half-lap bit and sticky overflow
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V

Engine
~~~~~~

``digit_engine`` runs from a 100 MHz ``clk``. Its reset ``rst_n`` is
active low and asynchronous, and it holds ``clr`` high while asserted.

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 66

   * - port
     - direction
     - width
     - function
   * - ``q``, ``cnt``, ``half``, ``ovf``
     - in
     - 38
     - macro outputs, through a two-flop synchroniser
   * - ``clr``, ``trim``
     - out
     - 1, 6
     - macro clear and trim code (32 in reset)
   * - ``pulse_req``
     - out
     - 1
     - a reference pulse is wanted, high for the 2-cycle arrival window
   * - ``pulse_sel``
     - out
     - 1
     - 0 asks for the 400 ps reference, 1 for the 800 ps reference
   * - ``meas_req``
     - in
     - 1
     - measurement request, taken when idle after ``cal_done``
   * - ``meas_ready``
     - out
     - 1
     - the measured pulse may arrive now, high for the 2-cycle window
   * - ``meas_done``
     - out
     - 1
     - one-cycle strobe: ``code``, ``code_valid`` and ``late`` belong to the
       request
   * - ``code``, ``code_valid``
     - out
     - 9, 1
     - measured code, 0 unless valid
   * - ``late``
     - out
     - 1
     - the latches moved after the code was taken, or a stray pulse came
       while idle
   * - ``cal_done``, ``cal_fail``
     - out
     - 1, 1
     - calibration has ended, and whether it missed its target

Using the macro
---------------

1. Power the macro and supply 10 uA into ``ibias``. Hold ``rst_n`` low for
   at least 1 us.
2. Release ``rst_n``. The engine calibrates on its own. It asks for
   reference pulses through ``pulse_req`` and ``pulse_sel``, and each
   reference pulse must reach ``start_n`` within 20 ns (2 cycles) of the
   rising ``pulse_req``. Calibration ends with ``cal_done`` after 12 to
   15 us. ``cal_fail`` means that no trim code brings the 400 ps and
   800 ps references within reach of 100 codes, or that a reference pulse
   came late.
3. To take a measurement, raise ``meas_req`` while the engine is idle. It
   clears the macro and raises ``meas_ready`` one cycle after ``clr`` falls.
   Your pulse must reach ``start_n`` while ``meas_ready`` is high. After
   16 cycles ``meas_done`` pulses with the code. A new request can follow
   every 20 cycles (200 ns).
4. Read ``code`` only with ``code_valid``. A pulse that arrives late, an
   overflow, an invalid latch pattern or a missing pulse leaves
   ``code_valid`` low, and ``late`` tells you that the latches moved after
   the code was taken.

Between a trim step and the next conversion, the engine waits 160 cycles
(1.6 us) for the bias lines to settle. That covers every step that the
search makes, but a full-scale step down, from code 63 to 0, takes longer.
``clr`` and a low ``start_n`` must never overlap.

Calibration
-----------

The engine runs a successive-approximation search over ``trim`` from the
MSB. Each trial converts the 400 ps and the 800 ps reference and keeps the
bit when the codes lie more than 100 apart, since a higher trim code shrinks
the pulse faster. An overflow or an invalid code counts as more than 100.
The final code is whichever of the last kept trial and the next code up lies
nearer 100. In simulation the calibrate bench builds the model of the ring
from block runs at trim codes 16, 32 and 63 at its corner, and the engine
searches that model in Icarus. Each code has a 1.2 ns reference that runs
until it dies, code 32 has six entry runs (300 to 900 ps) that stop once the
pulse has left tap 31, and every block run carries the lap counter as the
converter does. The converter then converts 0.3, 0.4, 0.6, 0.8, 1.0 and 1.2
ns inputs at the code that the engine chose, beside the block runs of that
code when it is none of the three. Every block run starts its bias lines at
their levels at the corner, measured first from the bias block and trim DAC
alone.

Results
-------

Figures from the local run of ``.ci/run`` on commit 4aa185d in a fresh clone with an empty HOME. Rows with mismatch samples give the worst of their samples.
A dash means the row was not measured at that corner; the list of open items says why.

.. code-block:: text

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

The energy figure holds for one load on each of the 38 outputs: the A
input of the kit's sg13g2_buf_1 (2.26 fF in its typical Liberty), the
buffer that the engine's stock flow puts on each of its input ports, with
no routing wire between the macro and the engine. The rows energy and
energy_engine_input both read it.

Plots
-----

The plots below come from the same run (commit 4aa185d) and were drawn by
``doc/plots.py`` from its sign-off folder. The engine picture comes from
that run's flow, and the ring picture from ``make doc/ring_layout.png``.

.. image:: linearity.png

DNL and INL of the three judged rings at each corner, each from the model
with the per-element shrinks and the entry runs of one mismatch sample of
the drawn ring. At slow the transfer bends below about 400 ps, where the
element shrink rises for narrow pulses (Limitations).

.. image:: trim.png

Element shrink between the 400 ps and 800 ps inputs against trim code, from
the block runs of the calibrate bench.

.. image:: width.png

Lap-mean element shrink of the 1.2 ns reference against its width, at
typical. The shrink is flat within 2% above 400 ps and rises in the last
lap, where the pulse nears the narrowest width that passes.

.. image:: agreement.png

Model code minus the converter's code at the calibrated trim. The row
model_agreement judges 0.4 to 1.2 ns. At 0.3 ns the model reads 2.7 codes
above the converter at slow.

.. image:: ring_layout.png

The drawn ring: two folded rows of 16 tiles with dummies at both ends, so
that every connection, the fold and the return to element 0 included,
joins neighbouring tiles.

.. image:: engine_layout.png

``digit_engine`` after the PDK's stock flow (about 1,600 cells on a die of
260 by 260 um).

Jitter
------

Single-shot jitter for a 1 ns input is an estimate from ``.noise``, since
ngspice has no periodic noise analysis. The element part treats each edge as
the noise charge collected during its delay, over the about 250 elements
that a 1 ns input passes. The bias part integrates the noise of the four
bias lines from 1 MHz over the conversion, weighted by each line's measured
effect on the shrink. Both are schematic figures from the jitter bench in the
run of 4aa185d named under Results.

.. list-table::
   :header-rows: 1

   * - corner
     - shrink (ps)
     - edge jitter (fs rms)
     - element part (LSB rms)
     - bias line part (LSB rms)
     - total (LSB rms)
   * - typical
     - 3.17
     - 122
     - 0.97
     - 0.19
     - 0.99
   * - slow
     - 3.70
     - 144
     - 0.90
     - 0.14
     - 0.91
   * - fast
     - 3.45
     - 120
     - 0.84
     - 0.18
     - 0.86

The stretch limit is 1 LSB rms, which the estimate meets at every corner.
At typical about 316 elements take part in a 1 ns conversion. The element
part assumes every element that the jitter bench counts for a 1 ns input,
which overstates it somewhat, since the injection and the dying pulse take
part of the width.

Limitations
-----------

The rows below are not met, or parts of the design are not finished. Each
figure names the run it comes from.

* Peak INL at slow is 2.33 to 4.24 LSB and peak DNL 0.90 to 1.25 LSB,
  against 2.5 and 0.8 LSB (CI run above, model with block-run shrinks and
  entry runs of each sample). At slow the element shrink rises for pulses
  narrower than about 450 ps, and a 0.3 ns input leaves tap 31 only 255 to
  274 ps wide, so the bins near 0.3 ns are up to 7 ps wide and short inputs
  read high. On transistors a 0.3 ns input at slow reads code 10, 2.60 LSB
  above the line of the model's transfer, whose own peak INL is 5.11 LSB
  (calibrate bench, CI run above). The attempts are recorded in the design
  failures.
* The element's edges are still partly set by its input switches at slow:
  td at trim 32 is 58.0 / 80.0 / 48.2 ps (typical / slow / fast, element
  bench, schematic, development runs), 1.38 times typical at slow against
  the plan's 1.1, and a 320 to 370 ps pulse loses 1.107 times the shrink of
  a wide one at slow. The element-to-element spread of the shrink at slow
  is 1.48 to 2.07 ps (CI run above), most of it from the input switches'
  thresholds (Budgets).
* The ring, convert and hold benches were not run again at the crossings
  of supply and temperature on this element, and the fine transistor sweep
  was not run again at slow. The crossings record and the fine sweep record
  describe the element before it.
* The calibrated trim is 49, 40 and 48 at typical, slow and fast (calibrate
  bench, CI run above). The linearity bench calibrates its mismatch
  samples at codes of their own, since mismatch of the bias and the trim
  DAC moves the shrink.
* The rising ``start_n`` at the end of an input kicks the bias lines, so
  the elements that the leading edge had passed before it shrink the pulse
  about 0.5 ps less (ring block runs at typical with the extracted ring,
  development runs). The model carries this, the circuit does not remove it.
* Even and odd elements are not trimmed apart. The worst sample at fast
  reads a peak DNL of 0.70 LSB against the 0.8 LSB row (CI run above), and
  a new draw of mismatch can come closer. A parity split from an
  edge-current ratio at sf or fs also stays in the DNL.
* A cleared latch with its tap held active was simulated only in a
  development deck of one latch of each type.
* A CI run takes 64 minutes and 341 core-minutes on 8 cores (CI run
  above), above the 30 minutes and 180 core-minutes aimed at.
