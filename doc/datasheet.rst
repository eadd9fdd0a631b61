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

RESULTS_TABLE

Limitations of this issue
-------------------------

* The shrink grows about as the square root of the excess current, so the trim
  spans shrink ratios of about 0.64 and 1.21 instead of 0.5 and 1.5.
* The element shrink rises as the pulse narrows, because a starved edge
  settles slowly near the rail. The model follows it, but the transfer is
  not a straight line below about 400 ps.
* Element 30, which drives the coupling NAND and carries the clear device,
  shrinks about 7 ps more than its neighbours, and the NAND about 5 ps less.
  Their sum matches any other pair, but each is a DNL error on its own.
* Linearity, jitter, the calibration engine and the layout are not built.
