Budgets
=======

This record holds every line of the plan's budget (DIGIT architecture,
sections Budgets and Second revision: edges set by the starved current)
beside what the present element reaches, with the run that gave each
figure. "CI run" stands for the local run of ``.ci/run`` on commit 4aa185d
(drawn ring extracted with its capacitance, every other block from its
schematic). Element bench figures come from ``make element CORNER=...``
(a chain of schematic elements with the top level's bias and trim DAC,
trim 32), development runs on eced8c6, whose bias generators had 64
segments of the same ratios; they are schematic figures.

Second revision
---------------

.. list-table::
   :header-rows: 1
   :widths: 26 22 34 18

   * - quantity
     - budget
     - reached
     - run
   * - starved edge: td change for a 20% wider switch, starving bias held
     - under 2% at every corner
     - -1.86 / -2.38 / -0.46% (typical / slow / fast); missed at slow
     - element bench
   * - td at trim 32, slow over typical
     - at most 1.1
     - 80.0 / 58.0 ps = 1.38 (element bench); 62.7 / 87.3 / 51.3 ps (1.39) on the drawn ring
     - element bench; CI run ring bench (td_ps)
   * - lap at trim 63
     - at least 1.55 ns at ff, 1.08 V and 1.32 V, -40 C and 105 C,
       extracted ring
     - 1.641 ns at fast (ff, 1.32 V, 105 C); the three other ff
       crossings were not run on this element
     - CI run ring bench (loop_delay_ns)
   * - shrink of a 320 to 370 ps pulse over a wide pulse's
     - within 5% at every corner
     - 1.034 / 1.107 / 1.024; missed at slow
     - element bench
   * - sigma of the shrink from mismatch
     - about 1.0 ps at slow, shares budgeted
     - 1.48 to 2.07 ps at slow over the three samples, 1.06 to 1.49 ps at typical,
       0.94 to 1.29 ps at fast; shares below
     - CI run linearity bench (shrink_sigma_ps); mismatch bench
   * - energy of a 1 ns input at typical, with its split
     - within 12 pJ
     - 11.759 pJ with the engine's input on every output: ring 5.748,
       sampler with counter 5.165, bias with the trim DAC and the bench
       current 0.846 pJ
     - CI run calibrate bench
   * - trim_high at slow
     - at least 1.55
     - 1.556
     - CI run ring bench
   * - trim_high at ss, 1.08 V, 105 C
     - at least 1.5
     - not run on this element
     - make crossing BENCH=ring CORNER=slow_hot
   * - step at trim 32 at ff, 1.32 V, -40 C
     - at least 2.67 ps
     - not run on this element
     - make crossing BENCH=convert CORNER=fast_cold
   * - narrowest pulse every latch type catches, with mismatch, against the
       death width
     - below the death width at every corner
     - at slow 73.9 ps (rising latch) and 84.2 ps (falling latch) against a
       narrowest recorded width of 162 ps before death (schematic sampler,
       drawn ring, development runs on 6c9f170); 52.3 and 57.8 ps at typical, 34.3 and 46.5 ps at fast (sampler bench, CI run), not compared with the death width there
     - sampler bench; calibrate bench (ring records)

Shares of sigma of the shrink
-----------------------------

The mismatch bench (``make mismatch CORNER=slow``) runs the ring block of
one mismatch sample six times at trim 32, with the kit's mismatch turned
off in one group of element devices each time, and reads each element's
mean shrink over 400 to 1000 ps widths. The share of a group is the
quadrature difference between the spread with every device and the spread
without that group. The rest is what the three groups leave; it includes
their interaction through the charge that a starving node shares with the
tap when its switch closes. Schematic ring, development run on 6c9f170,
three samples at slow; typical and fast were not run.

.. list-table::
   :header-rows: 1

   * - group turned off
     - sigma without it (even / odd)
     - share
   * - none (every device)
     - 2.17 / 1.67 ps, 1.94 ps in quadrature
     - 1.94 ps
   * - input switches
     - 0.28 / 0.55 ps
     - 1.89 ps (NMOS 1.65, PMOS 1.45)
   * - starving and excess devices, with their dummies
     - 1.52 / 1.86 ps
     - 0.93 ps
   * - side pull-up and foot
     - 1.98 / 1.71 ps
     - 0.58 ps
   * - rest
     -
     - 0 (the three shares add to more than the whole)

Only sample 3 gave figures. In sample 1 the operating point of the run
without the NMOS switches' mismatch, and in sample 2 that of the run
without the side devices' mismatch, fell back to a transient one, and the
bench stops on that. The switches still
set most of the spread at slow: without their mismatch it falls from 1.94
to 0.43 ps. Their threshold spread reaches the edge while the switch limits
it (D1), so the share would fall only with an edge that the starved current
sets.

Sampler energy
--------------

The sampler's part of a 1 ns conversion is the switched capacitance of its
latches, which set and clear once a lap, and of the counter. ``make
sampler-energy`` reads every sampler and counter node's capacitance from the
kit's models and sums capacitance times vdd times its upward travel through
one conversion. At typical and trim 49, with the engine's input on every
output (``DIGIT_TRIM=49 make sampler-energy``, development run on 4aa185d,
drawn ring extracted, sampler and counter from their schematic), the sum
was 4.98 pJ against the simulated 5.17 pJ: 3.95 pJ in the latches, 0.57 pJ
in the counter and 0.46 pJ in the counter clock buffers and the settle
timer, with every latch setting and clearing six or seven times. The latch
states alone, 5.31 fF with their 3 fF reset wire and the inputs of the
output gate, take about 1.7 pJ, and the output gates with the timer and
enable about 0.19 pJ. The sampler's 1.2 pJ line cannot be met without changing what cycles each lap;
the energy row is met as a whole.

First revision and plan lines
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 26 22 34 18

   * - quantity
     - budget
     - reached
     - run
   * - element delay td at trim 32
     - 47 to 65 ps at every corner, about 55 ps typical
     - 58.0 / 80.0 / 48.2 ps (element bench); 62.7 / 87.3 / 51.3 ps on the drawn ring
       (typical / slow / fast); missed at slow
     - element bench; CI run ring bench
   * - tap capacitance
     - about 20 fF, equal within 3% per parity
     - not measured for this element; every tap carries the same element
       and latch, and the drawn tiles are identical
     - none
   * - switch devices
     - NMOS about 0.6 um², PMOS about 0.35 um² or more, L of 0.3 um or more
     - NMOS 2 / 0.13 um (0.26 um²), PMOS 2.75 / 0.13 um (0.36 um²); longer
       switches doubled td
     - cell netlists
   * - starving devices
     - about 12 um² with long L, sigma(I)/I at most 0.6%
     - PMOS 16 / 0.2 um (3.2 um²), NMOS 6 / 0.2 um (1.2 um²)
     - cell netlists
   * - generator and mirror devices
     - 50 um² or more each
     - starving generators 32 segments: vbp 10.2 um², its copy 10.2 um²,
       vbn 5.8 um², DAC reference feed 8.2 um²; excess generators four
       segments: 1.6, 1.8 and 1.0 um²
     - cell netlists
   * - element shrink, trim reach
     - code 0 at most 0.45 and code 63 at least 1.55 times code 32
     - 0.107 and 1.556 at slow, 0.049 and 1.627 at typical, 0.048 and 1.631 at fast
     - CI run ring bench
   * - each element's nominal shrink within 0.4 ps of its parity's mean
     - every element, 30, 31, 0 and 1 included
     - not measured on this element without mismatch; every element is the
       same two-input gate with its side input tied
     - none
   * - parity asymmetry
     - at most 0.5 ps at every corner and at sf and fs
     - 2.8 to 4.5 ps at typical, 6.7 to 8.8 ps at slow, 5.8 to 7.2 ps at fast (linearity bench, read at the DC trip points, which overstate
       the split; see signoff/pending, parity_reading)
     - CI run linearity bench
   * - shrink against pulse width
     - within 5% from 0.3 to 1.2 ns
     - tail above; the injection shrink falls by 5.6 / 16.3 / 3.8 ps
       (typical / slow / fast) from 0.3 to 1.2 ns at trim 32
     - element bench; CI run calibrate bench
   * - offset
     - at most 200 ps
     - 192 / 273.3 / 156 ps (typical / slow / fast); over the budget at slow, inside the 300 ps limit
     - CI run calibrate bench
   * - static current
     - at most 40 uA with the 20 uA bench current
     - the bench current is now 10 uA; the bias part of a conversion is
       0.846 pJ at typical
     - CI run calibrate bench
   * - bias lines
     - at least 1 pF each, 2 pF on vbpx and vbnx
     - MOS decoupling of 100 um² on vbp and vbn and 200 um² on vbpx and
       vbnx, about 1.1 and 2.2 pF at 11 fF/um²
     - cell netlist; bias bench in development runs (C12)
   * - latch and counter hold
     - at least 1 us at fast
     - 5 us with no output moved and at most 14 uV of drift (trim 32,
       development run on 4aa185d, drawn ring extracted, other blocks
       from their schematic)
     - make hold CORNER=fast
   * - jitter estimate, 1 ns
     - at most 0.7 LSB rms
     - 0.990 / 0.914 / 0.859 (typical / slow / fast) LSB (estimate from .noise)
     - CI run jitter bench
   * - CI
     - at most 30 minutes on 8 cores and 150 (plan) or 180 core-minutes
     - 48 minutes wall and 291 core-minutes (user time of the whole
       run)
     - CI run
