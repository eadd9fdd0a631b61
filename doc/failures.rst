Design failures
===============

Each entry gives what failed, its cause and the fix. The figures come from
development runs on the schematic at the typical corner unless an entry says
otherwise: the project's ring, convert, bias, sampler, calibrate and
agreement benches run with `signoff sim`, and study decks of an element chain
or of a ring with stand-in bias references, which are not kept in the
project.

Excess current that barely trimmed
----------------------------------

The first element had a 2.4 um excess PMOS beside its starving device. The
shrink grew roughly with the logarithm of the excess current, and the trim
span at code 0 and 63 gave shrink ratios of 0.78 and 1.15. During an edge the
inner node only drops about 0.3 V below the rail, and the small excess device
left weak inversion there, so most of its current was lost. The excess devices
are now 16 um (PMOS) and 4 um (NMOS) wide at L = 1 um, which keeps them in weak
inversion. The ratios improved to 0.62 and 1.22 in the ring bench, but the
shrink still rises about as the square root of the excess current, so the
trim rows are not met (see the pending list).

Trim span, three attempts
-------------------------

The rows trim_low (at most 0.5) and trim_high (at least 1.5) compare the shrink
at trim codes 0 and 63 with code 32. Three element designs were tried at
typical, with an 800 ps pulse and the bias lines set for the plan's 17, 49 and
80 units:

1. Excess PMOS 2.4 um and NMOS 0.6 um at L = 1 um beside the starving device.
   Chain study 0.65 and 1.19; ring bench with the first sampler 0.78 and 1.12.
2. A separate excess branch with its own switch, next to the tap or next to
   the rail. Chain study 0.74 and 1.14 (tap side), 0.56 and 1.37 (rail side),
   but the rail-side branch changed the element delay from 76 to 102 ps
   across the trim range and shrank 4 ps with no excess at all.
3. Excess devices 8, 16, 32 and 64 um wide at L = 1 um (and 0.6 um at L = 4 um
   in strong inversion). Chain study 0.58 to 0.62 and 1.19 to 1.21 for the
   wide ones, 0.92 and 1.01 in strong inversion. The 16 um device is used,
   and the ring bench gives 0.64 and 1.21.

In every case the shrink rose about as the square root of the excess current,
so a span of 17 to 80 units cannot reach the ratios. A wider current span
(a smaller base leg) would meet trim_low but not trim_high. Both rows stay
open.

Width alternation that was a threshold artefact
-----------------------------------------------

Pulse widths read at 0.6 V alternated by 30 ps between even and odd taps, which
looked like a parity error. The elements' switching point is near 0.63 to
0.65 V, and a 60 ps edge moves a width by 3 ps for every 10 mV of threshold.
Widths are now read at the trip point of the element that receives the tap,
taken from replica elements in the ring bench. The even and odd figures are
still sensitive to how far that DC trip point lies from the dynamic one.

Excess branch with its own switch
---------------------------------

A separate excess branch with its own switch was tried to make the excess
current additive. With the switch next to the tap, its inner node dumped its
charge onto the tap at every trailing edge and the element shrank 5.4 ps with
no excess at all. With the switch on the rail side, the inner node fought the
leading edge and the element delay rose from 76 to 102 ps across the trim
range. The excess device went back beside the starving device, and every
element carries a dummy of the other parity's excess device, so that both
parities have the same inner-node charge.

Slow settling near the rail
---------------------------

A starved edge reaches 90% of the swing quickly and then creeps to the rail
with a time constant of about 165 ps, because the starving device and the
switch are both in triode there. A trailing edge that arrives before the tap
has settled starts from a different level, so the shrink depends on the pulse
width (4.9 ps at 260 ps, 2.6 ps at 465 ps and 1.8 ps at 870 ps in a chain
study). This was not fixed in the first cut. The model takes the shrink from
the whole trajectory of a 1.2 ns pulse, so it follows this dependence.

Sampler loading one edge only
-----------------------------

With the sample latches connected straight to the taps, every element shrank
the pulse by 7 ps at trim code 32 instead of 4 ps. A latch's evaluate stack
couples back only on the edge that sets it, so it slows the leading edge of
every tap. A balanced two-inverter buffer now sits in front of each latch, and
the shrink fell to 3.3 ps.

Falling-edge latch set after the pulse
--------------------------------------

The first falling-edge latch evaluated through PMOS devices. Its rising output
coupled into the precharged node, so it set only after the trailing edge. It
now uses the NMOS evaluate core of the rising-edge latch behind an inverter.

Counter stuck at one
--------------------

The first counter stage had its data device at the top of the stack, where it
coupled its node down as the clock rose, and its holds lost the race against
the slow edge of q31. The data device moved to the foot of the stack and the
holds were weakened to L = 2 um. Stages whose clocks rest high after a clear
got weak static holds, and the overflow flag became a cell of its own.

Latches metastable on marginal pulses
-------------------------------------

Long-channel keeper devices slowed the keeper loop and placed the output load
inside it, so a marginal pulse left a latch undecided. The keeper is now driven
from a small local inverter with L = 0.3 um.

DAC reference kicked by trim steps
----------------------------------

Legs that switched their current on and off moved charge onto vref, a 6% error
that recovered with a 570 ns time constant. Every leg now steers its current
either into ix or into the supply, and the reference carries eight units.

Excess lines that settled in 1.2 us
-----------------------------------

Long-L excess generators at 1.7 uA gave a 1% settling time of 1198 ns after a
trim step. The generators now use the ring devices' own L = 1 um, which also
makes the ratio to the ring hold across codes, and settle in 511 ns (616 ns
with the excess current of the final sizing). The copy
mirror that feeds the vbnx generator sits at a higher drain voltage than the
vbpx diode and carries more current, so the vbnx generator was narrowed to
match at code 32. The NMOS to PMOS excess ratio still moves by a few percent
from code 0 to code 63.

Counter values read wrongly
---------------------------

A `foreach` loop over the counter bits in the convert deck's control section
read values that did not match the waveforms, and the first conversions
looked as if the counter had stopped. The read-outs are now explicit lines.

Comparisons read as redirection
-------------------------------

In ngspice's control language, `>` and `<` inside `let` redirect output, so the
start-up bench counted no locked taps at all. It uses `gt` and `lt`.

Blocks defined twice
--------------------

The top level included its blocks, and the sign-off tool added its own copies,
so ngspice ignored the second definitions with warnings. An extracted block
could then have been shadowed by the schematic. The top level now includes
nothing, and the blocks come from their own files.

Model that assumed an even shrink within a lap
----------------------------------------------

The first model read the reference pulse once a lap at tap 31 and assumed that
every element of a lap shrinks it alike. Against the converter it was 2.5 and
then 4.9 codes off, always low, because a fresh pulse enters at tap 31 while
the reference reaches a given width anywhere in the ring. The model now reads
every odd tap and steps a pulse pair by pair, with an offset for each place in
the ring. The first lap is kept apart, because the bias lines step by 2 to
3 mV once a pulse circulates (a redistribution of gate charge that four times
the decoupling only reduced to 1.3 and 2.5 mV).

Coupling tile that shrank a lap's share
---------------------------------------

Element 30, the coupling NAND and element 0 together shrank the pulse 25 ps
more a lap than any other three elements. Tap 30 carries the clear PMOS's
junction and the NAND's wider input, and the NAND's 1.4 um series pull-down
made its trailing edge fast. The series devices are now 1.0 um, which brings
the three within 0.4 ps a lap of the rest (0.7 um overshot to 31 ps less).
A dummy of the clear PMOS on every even tap was tried and dropped: its
junction doubled every element's shrink.

Step below the function row at the fast corner
----------------------------------------------

After the coupling tile was fixed and the sampler trimmed, the step at code
32 fell to 2.45 ps at the fast corner, under the row's 2.67 ps, while the slow
corner gave 4.65 ps. The excess current at code 32 was doubled to 12 uA in the
excess generators, which moved the steps to 3.25 ps (fast) and 6.45 ps (slow)
and keeps 4.0 ps within the trim's reach at both.

Operating point failing at sf
-----------------------------

The ring bench stopped at sf with 'timestep too small' in its transient
operating point: the bistable loop gives the solver a metastable point. The
bench now sets node hints at the idle levels of the taps.

Lap under 1.5 ns at the fast corner
-----------------------------------

With switches at the minimum L of 0.13 um the element delay at the fast
corner was 44 ps and a lap at trim code 63 took 1.39 ns, so a 1.2 ns input
(1.27 ns after injection) met its own tail and locked the ring. Cutting the
starving current by 13% moved it by only 1.5%, because at the fast corner the
switches and their input ramp set the delay. The switches are now at
L = 0.15 um, which gives 52 ps and a 1.67 ns lap at the fast corner. The
starving current went back to 150 uA, and the excess current at code 32 was
set to about 10 uA, so that 4.0 ps stays within the trim's reach at both ends.

Reference pulse past the counter's range
----------------------------------------

At the fast corner and trim code 0 the 1.2 ns reference makes 21 laps, which
the 4-bit counter cannot hold, and the encoder refused the count. The trim fit
only needs differences of codes, so a reference past 15 laps now counts its
elements from its lap count and last latch. Its first pair also widens the
pulse by up to 2.6 ps a lap there, which the model now accepts.

Start-up operating point at the slow corner
-------------------------------------------

The start-up bench's operating point does not converge at the slow corner:
gmin stepping, source stepping and the transient fallback all fail, and the
solver names the bench current's node. More iterations, finer stepping, node
hints, one core alone, another trim code, a 2 ps step and a shunt on the
current source were tried without success. The convert bench, with the same
core, converges there. This is open.

Benches that ran past the time-outs
-----------------------------------

On the CI machine the convert and ring benches at slow had not
finished after 30 minutes, nor the calibrate bench at typical after 40. Every
deck asked for a 2 ps print step, which ngspice also takes as its largest time
step, so even an idle ring was stepped every 2 ps. With the default trtol of 7
the result still followed that limit: against 1 ps steps, 10 ps steps put the
lap delay 8.6 ps and the pulse width 1.3 ps a lap out. The decks now run with
trtol = 1, a 10 ps print step and a 50 ps largest step. Against 1 ps steps
the lap delay is then within 4 ps and the width within 0.2 ps a lap, and
neither moves between largest steps of 10 and 100 ps. In a study run of the
convert deck at typical (one 800 ps input over 20 ns) this took 63 s
instead of 178 s. At slow, ngspice's default Sparse solver then spent two
thirds of the run factoring the matrix, so every run now uses KLU, which gave
the same edge times to 1 fs at typical. With both changes `signoff sim` of
the convert bench at slow took 86 s, where it had not finished in 21 minutes
before, and the ring bench at slow 140 s.

Start-up operating point failing at slow
----------------------------------------

The start-up bench had no operating point at slow, where both of its cores
power up with clr low. Two parts had no solution there. With clr low, the
counter stages are bistable through their keepers, and the solver wandered
among their states; node hints now hold every counter at zero. In the core
that powers up locked, every clear latch whose tap rests at its active level
has its precharged node floating low, as TSPC does, and at -40 C the matrix is
then singular. A 1 Tohm shunt on every node in that bench gives it a
solution. Weak static holds of that node (two 0.15/2 um NMOS in series, as in
the counter stages) also solved it, but they broke the operating point of the
ring runs at slow, so they were taken out again; whether the floating node
needs a hold against leakage at the fast corner is still open.

Model offsets taken from the lap before the runt
------------------------------------------------

After the switches went to L = 0.15 um the model was 2.81 LSB from the
transistors at typical, and 3.16 LSB with the shorter run settings above,
mostly high. The place offsets were averaged over every full lap of the
reference, including the lap in which it narrows from about 390 to 190 ps.
There the mean shrink changes quickly within the lap, and elements 30 and 31
shrink the pulse 15 ps more instead of 3 ps, so that lap alone moved their
offset from 3.4 to 5.9 ps. The offsets now come only from laps that stay
above twice the model's cut-off width, and a unit test with a tile that
shrinks narrow pulses more checks it. The agreement bench gave 1.80 LSB at
typical. Development runs of the agreement bench at slow and fast, where the
row does not apply, gave 3.06 LSB (3.29 with the old offsets) and 5.06 LSB
(no change): a fresh 400 ps pulse dies 3 codes early at slow and 4 codes
late at fast against the reference, so the model still misses an effect that
the corners move.

Switch spread that set the element-to-element spread
----------------------------------------------------

In the first cut the element-to-element spread of the shrink from mismatch
was 2.1 ps at typical and 4.2 ps at slow, almost all from the 0.15 um input
switches. Study rings of 32 revised elements with stand-in bias references
(typical, three fixed seeds, the kit's mismatch switched off device group by
device group) split the spread of the revised element: 0.83 ps from the
NMOS switch, 0.95 ps from the PMOS switch and 0.23 ps from the starving and
excess devices, 1.34 ps in all. The PMOS switch counts most although its
threshold spread is the smaller, because it limits the edge current and the
kit's 2 nm length spread is 1.5% of its 0.13 um length.

Switches at L = 0.2 and 0.3 um were tried for their smaller threshold
spread. They limited the edge current, so the element delay rose from 72 ps
to 110 ps (0.2 um) and the pulse died within a lap (0.3 um), and the spread
grew with the delay (1.61 ps at 0.2 um). The switches stay at the minimum L
and are wider instead (4 um PMOS, 3 um NMOS). The spread is still above the
plan's 0.8 ps at typical, and the study gave 2.0 ps at slow, where the
switches limit the edge at 1.08 V and -40 C and the element delay is 96 ps.

The switches were later narrowed to 3 um and 2 um for the tap load, and the
spread hardly moved. The mismatch bench (``make mismatch``, schematic ring,
three samples at trim 32) gives 0.98 to 1.22 ps at typical, 1.58 to 1.87 ps
at slow and 0.87 to 1.13 ps at fast. With the switches' mismatch turned off
it falls to 0.40 to 0.44 ps and 0.37 to 0.40 ps, so the switches set 0.88 to
1.14 ps at typical and 1.53 to 1.83 ps at slow, the NMOS switch 1.13 to 1.68
ps and the PMOS switch 0.90 to 1.10 ps of it at slow. Each part is the root
of the difference of two variances, each taken over only 32 elements, so a
part can read low, and at fast one sample gives the NMOS switch no share at
all. A 1.25 times larger bench current, which raises every starving and
excess current alike, left the spread at slow at 1.54 to 1.88 ps, because at
1.08 V and -40 C the switches' own overdrive sets the edge. The peak DNL at
slow of three samples therefore falls either side of the specification's 0.8
LSB (0.50 to 0.61 LSB on the schematic ring and 0.39 to 1.84 LSB on the
extracted ring, whose samples draw other thresholds), and the row stays
open.

Shrink that rose for narrow pulses
----------------------------------

The first element's tap and its starving nodes were still 5 to 60 mV off
the rail when the next edge of a narrow pulse began, so a 300 ps pulse lost
twice the shrink of a 1 ns one. Starving devices with a lower overdrive
(16 um PMOS and 6 um NMOS at L = 0.2 um, 300 uA) keep the edge starved closer
to the rail. In the study ring at typical the shrink is now flat within 2%
from 480 to 800 ps and 6.5% higher at 415 ps, against 12% at 389 ps with
6 um and 3 um devices at L = 0.3 um.

Injection through a narrow side pull-up
---------------------------------------

Every element is now the same two-input gate, and element 31 takes start_n
on its side input. With a 1 um side pull-up the injected pulse left tap 31
95 ps narrower than it came in, which put the offset at 326 ps in the convert
bench. At 2 um it loses 24 ps (study ring), and the convert bench gives
codes 35 and 129 at trim 32, an offset of 251 ps.

Generators with single long devices
-----------------------------------

The vbp and vbn generators carry 1 uA for 300 uA in the ring's 0.2 um
starving devices. As single long devices (L = 1 to 8 um) they put the NMOS to
PMOS starving-current ratio 15 to 50% off across the corners, because the
ring's short devices and the long generator follow different thresholds. Each
generator is now 16 devices in series at the ring's L of 0.2 um, which keeps
the ratio within 5% at slow, fast, sf and fs (DC study at the ring devices'
drain voltage).

Trim ratios taken over the injection lap
----------------------------------------

The ring bench took the mean shrink from the lap that starts at the
injection, where element 31 and element 0 shrink a fresh pulse by a fixed
amount that does not follow the trim. With the revised element this held
trim_high at 1.42 to 1.46 at typical. The bench now takes laps 1 and 2 of a
1.2 ns input, and the base leg of the trim DAC is 10 units instead of 17,
because the revised shrink is close to linear in the excess current. The
ratios are 0.29 and 1.53 at typical.

Ring bench operating point at the start of its trip-point sweep
---------------------------------------------------------------

With the revised element the ring bench's DC sweep of the replica elements
found no operating point at its first point, 0.3 V, at typical. It now
sweeps down from 0.75 V.

Converter without an operating point at slow
--------------------------------------------

With the stacked bias generators the convert deck at slow found no operating
point: gmin and source stepping failed and the transient fallback stopped at
the bench current's node. Node hints on the bias lines and on the counters
did not help, nor did shunts of 100 and 10 Gohm. A 1 Gohm shunt on every node
(``rshunt`` in the sign-off options) lets source stepping finish, and the
convert deck at slow then gave codes 35 and 135 at trim 32 with the drawn
ring (a step of 4.00 ps and an offset of 260 ps). The shunt drains a floating
node of 2 fF by 25 mV in 50 ns, so hold over microseconds must be judged
with that in mind.

Calibration ring run at trim 0 that never ended
-----------------------------------------------

With the base leg at 4 units, trim 0 carries a ninth of the excess current of
trim 32 and shrinks a pulse by about 0.5 ps an element. In the CI run on
744c04e the calibrate bench's 56 ns ring run at trim 0 ended with the
reference still circulating, so no row of that bench got a value. The trim
fit now uses codes 16, 32, 48 and 63, whose reference dies within 45 ns at
slow, and the ring run lasts 60 ns. The trim ratios stay with the ring bench,
which measures laps rather than a pulse's whole life.

Tap load that bent the transfer at slow
---------------------------------------

With 4 um and 3 um input switches the INL at slow was 3.9 to 5.5 LSB in the
CI run of 571344d, and the transfer bent below 400 ps. Every tap carries its
own switches' drains and the next element's switch gates, and at 1.08 V and
-40 C a tap crept from 70 mV to 20 mV off the rail in 80 ps after each edge,
so the trailing edge of a pulse under 400 ps started early. Development runs
of a ring block on the schematic ring at slow (trim 24, one 800 ps pulse, no
mismatch) gave the shrink at 320 to 370 ps over the shrink of a wide pulse:

.. list-table::
   :header-rows: 1

   * - element
     - shrink ratio
     - energy a pass at typical
   * - switches 4 um and 3 um, side pull-up 3 um
     - 1.34
     - 56.8 fJ
   * - switches 6 um and 4.5 um
     - 1.95
     - not run
   * - bias currents 1.25 times higher
     - 1.21
     - not run
   * - foot device 12 um
     - 1.27
     - not run
   * - switches 3 um and 2 um
     - 1.14
     - 47.4 fJ

The 2.5 um and 1.5 um switches gave a peak DNL of 4.1 and 5.7 LSB at slow in
the linearity bench on the schematic ring, so they were dropped. The switches
are now 3 um and 2 um. In the linearity bench on the schematic ring at slow
(samples 1 and 2) the peak INL is 2.19 and 2.38 LSB against 6.70 LSB for
sample 1 with the wider switches, and at fast 1.04 and 1.51 LSB. The mismatch
spread of the shrink rose from 1.68 to 1.79 ps in sample 1 at slow.

The narrower switches shrink a pulse less at a given trim. The calibrated
trim at typical rose from 39 to 55, and the uncalibrated step at trim 32 fell
to 2.65 ps at typical, under the 2.67 ps of the function row (CI run of
b4ff51e). Excess currents 1.25 times higher brought the trim back to 41 but
put trim_high at slow at 1.47. The excess generators now give a seventh
more current for each DAC unit and the base leg has 2 units instead of 4, so
that the ratio of codes 63 and 32 grows. The step at trim 32 is then 2.84 ps
at typical, trim_high 1.53 at slow and the calibrated trim 50 (development
runs with the drawn ring). In the CI run of 62843db this raised the peak INL
at slow from 2.70 to 3.72 LSB to 3.07 to 4.16 LSB and the peak DNL there to
1.84 LSB, so the function row and the linearity at slow now pull the trim
DAC in opposite directions.

A 12 um foot device, which had brought the shrink ratio at 320 to 370 ps
from 1.35 to 1.27 in the ring block with the wider switches, was tried on
top of the narrower switches. In the linearity bench at slow with the drawn
ring it gave a peak INL of 5.05 and 4.61 LSB and a peak DNL of 0.98 and
1.20 LSB for samples 1 and 2 (development run), against 2.76 and 2.70 LSB
and 0.52 and 0.73 LSB without it, so it was dropped.

Converter energy after the element revision
-------------------------------------------

The revised element's wider switches raised the energy of a 1 ns conversion
at typical from 10.71 pJ to 14.9 pJ (calibrate bench on the drawn ring, trim
36, development run). Separate supplies in the same deck gave 7.8 pJ for the
ring, 5.3 pJ for the sampler, 0.5 pJ for the counter and 1.3 pJ for the bias
and trim DAC. The ring's share is close to one tap's capacitance switched
once per element passed, so it follows the switches that the mismatch
budget needs. The sampler takes four times its budget of 1.2 pJ, because
every latch sets and clears once a lap and its tap buffer draws crowbar
current from the slow starved edges. The latch revision took the conversion
to 13.52 pJ (CI run of 571344d). The narrower input switches and side
pull-up of the tap-load entry above took it to 11.99 pJ (CI run of b4ff51e)
and, with the trim DAC's larger unit current, 11.86 pJ (CI run of 62843db).

The calibrate bench now gives the ring, the sampler with the counter, and
the bias with the trim DAC supplies of their own in the converter deck, and
prints each part's energy over the windows of the energy row. Each block is
placed on its part's supply as digit_core instantiates it, and the bench
current is drawn from the bias supply. At typical (calibrate bench on
87cbd32, drawn ring, schematic bias, trim DAC, sampler and counter, trim 50,
code 207) the parts are:

.. list-table::
   :header-rows: 1

   * - part
     - figure
     - energy
   * - ring
     - ring_energy_pj
     - 6.037 pJ
   * - sampler and counter
     - sampler_energy_pj
     - 4.756 pJ
   * - bias and trim DAC, with the bench current
     - bias_energy_pj
     - 1.067 pJ
   * - converter
     - energy_pj
     - 11.860 pJ

The bias part is static at 37.8 uA, of which the 20 uA bench current alone
takes 0.56 pJ. The ring charges the sampler's tap inverters, so their gate
charge falls in the ring's part. The one-supply deck of 03fc27d, run on the
same conversion, gave the same code, a settle time 0.15 ps later and
11.859 pJ.

``make sampler-energy`` checks the sampler's part from its switched
capacitance. It reads every node's own capacitance from the kit's models
with a copy of the devices on that node, every neighbour held at its level
after a clear and the node driven by a 1 GHz source, at 0 V, 0.6 V and
1.2 V, and averages the three readings over the swing. It then records all
371 nodes through the same conversion and sums each node's capacitance
times vdd times its upward travel in the windows. At typical (development
run of the sweep on 936ef08) every latch set
and cleared six or seven times (latches 0 to 14 and 31 seven times), and the
sum came to 4.74 pJ against the simulated 4.76 pJ. Counting only the rises
through mid-supply gives 4.34 pJ, and the resting current adds 0.02 pJ. The
sum leaves out crowbar current, and it takes every rise as drawn from the
supply and every neighbour at rest, so the close match does not bound either
term. The latches take 4.02 pJ and the counter 0.72 pJ. The latch nodes,
with the medians over the sixteen latches of each type, were:

.. list-table::
   :header-rows: 1

   * - node
     - rising latch
     - falling latch
     - rises
     - energy, all 32
   * - q, with its 3 fF wire
     - 4.86 fF
     - 4.86 fF
     - 6 to 7
     - 1813 fJ
   * - y
     - 1.63 fF
     - 1.98 fF
     - 6 to 7
     - 584 fJ
   * - qn
     - 1.68 fF
     - 1.77 fF
     - 6 to 7
     - 581 fJ
   * - clk
     - 1.08 fF
     - 1.45 fF
     - 6 to 7
     - 422 fJ
   * - tapb
     - 1.14 fF
     - none
     - 7
     - 185 fJ
   * - n4
     - 0.69 fF
     - 1.00 fF
     - 8 to 9
     - 208 fJ
   * - n1 to n3 and n5
     - 0.29 to 0.42 fF
     - 0.29 to 0.42 fF
     - partial swings
     - 224 fJ

q15 and q31 also carry the counter clocks and their 5 fF wires, and read
18.81 fF. The counter's largest nodes are the stage outputs qn (10.1 fF) and
qb (10.6 fF) and the precharged node y (8.0 fF), each of which swings two to
four times in this conversion.

Lap counter at slow
-------------------

At slow the converter read 121 and 107 for 1.0 and 1.2 ns inputs instead of
about 186 and 238, with a count of 4 (development run of the agreement bench
with the drawn ring). The output of latch 31 rose so slowly
into the counter's clock input that latches 1 and 2 cleared it at 0.85 V,
and the counter's first stage was left half toggled. The calibrate bench
did not see it, because its step comes from the 400 ps and 800 ps inputs.
The latch output PMOS is now 0.45 um instead of 0.3 um, and the model
agreement is judged at slow and fast, which checks every code up to 1.2 ns.

Model codes of short inputs
---------------------------

With the revised latches the model placed a 400 ps input 2.6 codes above
the converter at typical (development run of the calibrate bench with the
drawn ring), and the agreement row failed. The rising start_n
at the end of an input kicks the bias lines through element 31, so the
elements whose leading edge had passed before it shrink the pulse about
1 ps a pair less. The model took that first-lap term from the 1.2 ns
reference, which carries it for 7 pairs, and applied it to every input. It
now applies it to the first W / (2 td) pairs of an input W, with td taken
from the same block run. Refitted to the same runs, the largest difference
fell to 1.6 LSB, and it was 0.5 LSB at typical in the CI run of 571344d.

Trim settling shorter than the bias lines
-----------------------------------------

The engine first waited 64 cycles (640 ns) after each trim step. The bias
bench on the schematic, with the revised stacked generators, gives 1.29 us for a full-scale
step of the excess current to settle within 1% at typical, slow and fast,
and 1.21 and 1.34 us at the fast-cold and slow-hot crossings. The engine now
waits 160 cycles (1.6 us), so a calibration takes 12 to 15 us.

Start-up deck without a DC operating point
------------------------------------------

Once a run whose operating point fell back to a transient one was made to
fail, the start-up deck failed at typical with the global 1 Gohm shunt, and
with its former 1 Tohm shunt it stopped at fast with a time step too small.
Shunts of 10 and 100 Gohm failed at fast. The deck now shunts every node
with 3 Gohm, which gave a DC operating point at typical, slow and fast.

Converter decks without a DC operating point at fast
----------------------------------------------------

In the CI run of 6a07580 every converter deck of the calibrate bench at
fast fell back to a transient operating point with the revised latches, and
the bench failed. Shunts of 1, 3 and 10 Gohm did not help. Hints that every
latch is cleared (precharged node low, its complement high), as the clear
at power-up leaves them, gave a DC solution at typical, slow and fast, and
the bench passed in the CI run of 571344d. The convert deck needs no such
hints, and with them its operating point fell back at fast, so it keeps
only the tap and counter hints. At ff, 1.08 V, 105 C the convert deck found
no DC operating point with either set of hints. Hints on the bench current's
node and the bias lines solved it there, and the convert deck at fast then
found its operating point without stepping (see the crossings record).

Model codes one above the converter
-----------------------------------

In the CI run of a04c788 the model read 0.9 to 1.6 codes above the
converter at all five widths at typical (59.2 against 58 at 400 ps, 258.5
against 257 at 1.2 ns). Development runs of the calibrate bench with the
drawn ring, with decks beside it that record every tap of the block run and
of the converter at trim 50, showed that the block run and the converter
agree within 0.4 ps at 400 ps and both give 58, so the model was off and not
the block deck. Three causes were found.

The model took the injection shrink of the 1.2 ns reference for every
input. Block runs that stop once the pulse has left tap 31 give a widening
of 14.6 ps at 300 ps, 15.8 ps at 400 ps and 18.1 ps at 1.2 ns at typical, so
a 400 ps pulse left tap 31 2.3 ps narrower than the model assumed, which
is about 0.6 codes. While start_n is low, element 31's foot node charges
from the rising output through the input switch, to 0.31 V after 300 ps
and 0.36 V after 1.2 ns, and the trailing edge at tap 31 comes 77.5 to
80.9 ps after start_n rises. At slow a 300 ps input also ends before tap 31 has settled,
and the injection shrink falls from 12.9 ps at 300 ps to 9.2 ps at 400 ps
and 6.4 ps at 1.2 ns. The model now interpolates the injection shrink
between the reference and entry runs at 300, 350, 450, 650 and 900 ps, at
every trim code that it models.

The model gave the reference half a code more than its count, as though the
reference had died half way through its last element, and compared that
with the converter's count of whole elements. This put every input half a
code high on average. The model now gives the reference its own code.

The block run had no lap counter. The counter's load on latches 31 and 15
made the converter's 1.2 ns pulse 1.1 ps narrower in its eighth lap, so
its last runt at tap 1 (53 ps) was not caught where the block run's (66 ps)
was, and the converter read 257 where the block run read 258. With the
counter and its clock wires the block run follows the converter within
0.05 ps up to lap 7 and reads 257. The block runs of the calibrate bench now
carry the counter and start from the converter's operating-point hints,
with which their DC solution needs gmin stepping only instead of source
stepping.

Development runs of the calibrate bench on 03fc27d and with these changes
gave the codes below (model before, model now and converter) at the trim
codes that the engine chose, 50, 40 and 48 at typical, slow and fast, which
the changes did not move. The largest difference fell from 1.56, 1.13 and
1.30 LSB to 0.82, 0.83 and 0.41 LSB.

.. list-table::
   :header-rows: 1

   * - input
     - typical
     - slow
     - fast
   * - 400 ps
     - 59.21, 57.31, 58
     - 37.13, 35.85, 36
     - 68.30, 67.34, 67
   * - 600 ps
     - 108.95, 107.18, 108
     - 86.43, 85.57, 86
     - 118.31, 117.59, 118
   * - 800 ps
     - 158.88, 157.18, 158
     - 137.08, 136.35, 137
     - 168.36, 167.77, 168
   * - 1.0 ns
     - 208.56, 206.99, 207
     - 187.85, 187.18, 188
     - 218.41, 217.88, 218
   * - 1.2 ns
     - 258.50, 257.00, 257
     - 238.50, 238.00, 238
     - 268.50, 268.00, 268

The model cannot tell where within its last element the reference died, so
a difference of up to one code remains even where its steps are exact. At
typical the reference's last runt was 50 ps and not caught, so it died
close to passing one element more, and the model reads 0.7 to 0.8 codes low
at 400 to 800 ps. At slow the difference grows from 0.15 to 0.82 codes low
between 400 ps and 1.0 ns, so the model's step there is about 0.4% larger
than the converter's.

Switches on the rail side
-------------------------

At slow the input switches, not the starved current, set the element's
edges, so the element was first studied with the switches moved to the
rails and the starving and excess devices next to the tap, where each
switch has the full gate drive. In an element chain with the kit's bias
references (typical, trim 32, development study deck) the node between a
switch and its starving device floats to within a threshold of the starving
gate while the switch is off. The NMOS-side node rested at 0.77 V, and every
leading edge first had to discharge it before the starving device could
conduct. The PMOS-side node also followed the tap down and fed charge
against the opposite edge. The leading edge of an even element took 165 ps
instead of 58 ps, the chain shrank a pulse by 22 ps an element, and a 340 ps
pulse died in the chain. The placement was given up, and the switches stay
between the starving devices and the tap. This is the fourth attempt at the
rows dnl and inl at slow.

In the tap-side placement the slow edge cannot be made much faster either.
In the same chain study, 1.5 times wider switches with 1.5 times the edge
current gave td 58.6 / 78.6 ps (typical / slow) against 55.7 / 76.7 ps, and
1.5 times the current alone gave 50.8 / 71.4 ps, at 44% and 0% more energy
a pass. The gate and drain capacitance of a switch grows with its width as
fast as the current it can pass at 1.08 V and -40 C, so td at slow sits
near 75 to 80 ps on the schematic whatever the switch width.

Pull-down slower than pull-up
-----------------------------

With 3 um PMOS and 2 um NMOS input switches the pull-down edge of the
element bench was 2.4 ps slower than the pull-up at typical, 3.4 ps at
slow and 5.0 ps at fast (element bench, schematic elements, development
runs). A 2.75 um PMOS brings the two within 0.7 to 2.7 ps at every corner
and takes 4% off the energy of a pass, because the tap carries less switch
gate and drain. It lowers the shrink at trim 32 by 3.5%, which the larger excess generators
below more than restore.

Latches 31 and 15 under the counter load
----------------------------------------

The convert bench at slow on the schematic ring read codes 9 and 73 for
400 ps and 800 ps instead of about 40 and 170 (development run, present and
revised element alike). Latches 31 and 15 also drove the counter's clock
inputs and their wires, 18.8 fF against 4.9 fF on every other latch output.
At slow latch 31 rose only to 0.45 V before latch 1 reset it, so the counter
missed laps. The drawn ring's wire load had slowed the ring just enough to
hide the race. Two inverters in the sampler now drive each counter clock,
so every latch output carries the same load, and the same bench read 41 and
169.

Injection through a narrower side pull-up
-----------------------------------------

A 0.5 um side pull-up would have taken 6% off the energy of a pass. In the
ring block at trim 32 (schematic, development run) it made an injected pulse
lose 297 ps at slow and 166 ps at typical, which the offset row cannot
carry. The side pull-up stays at 2 um.

Narrow pulses that shrank faster at slow
----------------------------------------

At slow a pulse under about 370 ps shrinks faster as it nears its death,
1.10 times the shrink of a wide pulse at 320 to 370 ps in the schematic ring
block, because a tap has not settled when the trailing edge begins. Every
input passes through these widths on its way to death, but only the part of
the range that a conversion spends there bends the transfer. In the model,
built from the slow ring block runs of the present ring without mismatch,
widening every input by 60 ps before it enters the ring took the peak INL
from 3.57 to 1.45 LSB and the peak DNL from 0.81 to 0.45 LSB.

A stretcher of two inverters on start_n in the coupling tile now delays the
end of the low input pulse. A plain skewed pair widened inputs by 59 ps at
slow but also by 37 ps at typical, where each extra code costs about 53 fJ,
and the energy of a 1 ns conversion rose to 12.33 pJ (sign-off run of
4617e46 with the drawn ring). The first inverter's pull-up is now starved
from vbp like the ring, which delays the start of the pulse by a time that
hardly moves with the corner, while the weak pull-up of the second inverter
delays its end by a time that grows at slow. In the ring block at trim 32
(schematic, development runs) the widening is 61 ps at slow, -9 ps at
typical and -42 ps at fast. This is the fifth attempt at the rows dnl and
inl at slow.

Generators that split the parities
----------------------------------

In the linearity bench at slow the model's bins alternated between 5.8 ps
on even codes and 2.1 ps on odd ones in sample 1, and the split changed sign
from sample to sample (sign-off run of 4617e46). Turning off the mismatch of
the bias block alone brought sample 1 to 4.24 and 3.77 ps and its peak DNL
from 0.93 to 0.53 LSB (development run). The generators were 16 segments
of 0.45 to 0.8 um at L = 0.2 um, 1.4 to 2.6 um^2 in all, at a current
density that puts them near weak inversion, and the excess generators were
single devices of 0.06 to 0.1 um^2. Their spread moves every NMOS edge
against every PMOS edge, and every even element's excess against every odd
one's. The starving generators were first made 64 segments of four times
the width, the excess generators four segments of four times their width,
so that the ratios stay and the gate areas grow sixteenfold. On the
schematic the shrink at trim 32 rose by 7 to 10% and trim_high at slow from
1.48 to 1.53 with the new excess generators (ring bench, development runs).
With 64 segments the DC operating point of the ring, start-up and
calibrate decks found no solution at slow (singular matrix, then a
transient operating point, in a development sign-off run of the whole converter), so the starving
generators are now 32 segments of twice the width, four times the first
gate area; the excess generators keep their four segments.

Operating points after the revision
-----------------------------------

With the revised bias and the stretcher the DC operating point of the ring
block and of the start-up deck fell back to a transient one at slow, and the
ring bench's at typical. The bias lines now start near their levels in every
ring block and ring deck, as they already did in the converter decks, and
every operating point is found by gmin or source stepping. In the start-up
deck, whose two converters hold different states, hints made at slow were
wrong by 0.1 to 0.3 V at typical and fast, and its operating point still
fell back at slow with the 3 Gohm node shunt. It converges at typical, slow
and fast by source stepping with a 2 Gohm shunt and no bias hints (op-only
decks and the start-up bench at slow, development runs on 6c9f170).

Sign-off run longer than 30 minutes
-----------------------------------

The sign-off run of 4617e46 took 34 minutes and 217 core-minutes, without
the unit tests and the drawn ring's own run. Three calibrate benches set its
length, each with four 60 ns block runs, twenty entry runs and six
conversions, and they started only after the first eight benches. The
calibrate bench's block runs now stop 3.5 ns after the ring has gone idle,
the entry runs are made at trim 32 only, since the width dependence of the
injection moves by about 0.1 ps from trim 16 to 63, and the calibrate and
linearity benches are listed first.

It did not get shorter. The local CI run of 74c3cba took 49 minutes and 307
core-minutes: its calibrate bench now runs three block-run codes instead of
four, but the calibrate and linearity benches first measure their bias
lines, the calibrate bench
makes an entry run at 400 ps more, and every linearity sample makes four
entry runs, which its model needs at slow. The aims of 30 minutes and 180
core-minutes stay open.

A stretcher whose widening depends on the input
-----------------------------------------------

The start stretcher was meant to widen every input by about 60 ps at slow.
Its first inverter's pull-up, starved from vbp, charges start_a for about
450 ps at slow before it settles, and an input that ends earlier is widened
less. In the calibrate bench at slow (development run on 6c9f170, drawn
ring, trim 32) a fresh pulse left tap 31 18 ps narrower than a 300 ps input
and 57 ps wider than a 1.2 ns one, with most of the change below 450 ps
(281.6, 322.9, 357.5, 386.7, 414.2 and 440.0 ps at tap 31 for 300 to 400 ps
inputs in 20 ps steps). On transistors a 300 ps input read code 2, 325 ps
code 21, 350 ps code 32, 375 ps code 40 and 400 ps code 48 (convert decks at
trim 42, drawn ring, development run), so the shortest inputs read low by
about ten codes. The linearity model gives 6.49 to 7.42 LSB of peak INL at
slow once it follows the injection shrink against width, against 1.00 to
1.70 LSB with the reference's alone. The fifth attempt at the row inl
therefore fails.

A widening that does not depend on the input needs a first inverter that
settles well within 300 ps. In entry runs of the schematic ring at trim 32
a 4.6 um starving PMOS and a 0.7 um second pull-up widened inputs of 300 to
900 ps by 59 to 70 ps at slow but also by 47 to 51 ps at typical (against
-35 to -18 ps with today's sizes on the same schematic), about 12 codes and
0.6 to 0.8 pJ more at typical, over the energy row's margin. Stronger
second pull-ups narrow inputs at every corner (1.5 to 3 um: 35 to 92 ps at
slow). The stretcher keeps its sizes.

Linearity model with one injection shrink
-----------------------------------------

The linearity model took the 1.2 ns reference's injection shrink for every
input, so it could not see an injection shrink that changes with the input
width. At slow that hid the stretcher's bend above: the three slow samples
read 1.00 to 1.70 LSB of peak INL (development run on 6c9f170). Each
linearity sample now makes entry runs at 300, 350, 450 and 650 ps at its
low trim code, in the references' ring block without the lap counter,
whose operating point failed at slow with mismatch, and the model
interpolates the injection shrink between them and the reference.

Model low at 400 ps at slow
---------------------------

With the 32-segment generators the calibrate bench at slow read 48 at
400 ps against the model's 46.0 (code_error_lsb 2.04, over the 2 LSB of the
project's row for slow and fast), while the other judged widths agreed
within 0.6 codes (development run on 6c9f170). The model interpolated the
injection shrink linearly between the entry runs at 350 and 450 ps, where
it changes by 24 ps. An entry run at 400 ps gives the model 47.2 on the
same records.

Fixed bias hints at fast
------------------------

In the local CI run of 90e0cfa the calibrate bench at fast stopped: the
operating point of its ring block at trim 16 fell back to a transient one.
The block runs started the bias lines at fixed levels near those at slow,
which were 0.1 to 0.3 V off at fast once the generators had 32 segments
(vbnx 0.51 V against 0.39 V, vbpx 0.76 V against 0.87 V). With the levels
that the bias block and trim DAC take alone at that corner and code, the
same deck found its operating point directly (no stepping) at fast, and by
gmin stepping at slow (development runs). The calibrate, linearity and
mismatch benches now measure those levels first, once a trim code, and
every block run starts its bias lines there. In the mismatch bench two of
three slow samples still stopped on a run whose operating point fell back,
which is listed among the open items.

Inputs named by the flat part of the source
-------------------------------------------

The converter and block-run benches named an input by the flat bottom of a
trapezoid with 40 ps edges, so every input was 40 ps wider at the
``start_n`` pin, between its half-supply crossings, than its name. No bench
converted a true 0.3 ns input, and the linearity range and its entry runs
began at 340 ps, above the bend of the transfer. With the widths taken at
the pin, the linearity bench gave 2.10 to 2.95 LSB of peak INL at typical
over 0.3 to 1.2 ns in its three samples, and at slow it stopped, since no
pulse left tap 31 for a 300 ps input at trim 24 (development runs on
c559a74, drawn ring with the start stretcher). The source now puts its
half-supply crossings the named width apart, every run records
``start_n`` and fails when the width there is more than 1 ps off, and the
models take their input widths from the pin. The calibrate bench also
converts a 0.3 ns input, and the row inl_converter holds the INL at typical
with those conversions beside the model.

A stretcher that took more from short inputs
--------------------------------------------

In entry runs at typical and trim 47 (drawn ring, development runs) the
start stretcher took 56 ps from a 300 ps input and 40 ps from a 1 ns one,
and element 31 took 21 and 3.5 ps more. The first inverter's pull-up,
starved from vbp, had charged ``start_a`` only to 0.97 V when a 300 ps
input ended, and the slow edges of ``start_b`` left tap 31 below the rail,
so a 300 ps input entered the ring at 223 ps, where the element shrink
rises. Two unstarved inverters now drive element 31's side input. With a
balanced second inverter an input left tap 31 22 to 27 ps narrower at
typical. Ring block runs without mismatch, with the buffer put into the
extracted netlist of the stretcher's layout, gave an INL over 0.3 to
1.2 ns of 0.33 LSB at typical against 3.13 LSB with the stretcher, read
from the element at which each pulse narrows through 150 ps, and 0.09 LSB
at fast. At slow they gave 4.30 LSB, and on the drawn buffer the offset at
slow rose to 297 ps, because inputs were no longer widened there. A
second pull-up of 1.5 um instead of 2 um holds the end of the pulse back.
With the generator change below it brought the offset at slow to 273 ps,
and the energy at typical went from 11.237 to 11.397 pJ (calibrate bench,
development runs, the later ones of ef1afcd). This is the first attempt at the row inl at
typical, and it meets it.

Mismatch drawn anew by a layout change
--------------------------------------

The drawn buffer changed which mismatch the judged samples drew: their
trim codes at typical moved from 44 to 52 to 38 to 57. Removing the
stretcher's starving PMOS changed the number of extracted devices, and a
layout that kept the device but moved others changed their order and drew
anew too, while resizing a device kept the order. In the sample at trim 57
the even and odd bins split by 3.2 ps, and the peak DNL at typical read
0.80 LSB against 0.53 LSB before (linearity bench, development runs).
Without mismatch the bins already split by 1.1 ps, because the vbn
generator put the NMOS edge current 2.8% below the PMOS one at typical
(1.5% at slow, 5.4% at fast, bias block alone with its loads' drains at
half supply). Its segments now have 0.88 um instead of 0.9 um, which puts
that ratio within 1% at typical and slow and at 3.5% at fast, and with the
1.5 um pull-up above the sample read 0.54 LSB. The split between even and
odd bins stays the thin part of the row dnl, and a later change of the
drawn ring may draw samples that miss it (see the parity items among the
open items).

Outputs that cycled once a lap
------------------------------

The energy row was met with the converter's outputs unloaded. The engine's
stock flow puts a sg13g2_buf_1 on each of its input ports, and each latch
output, which sets and clears once a lap, charged that buffer's input six
or seven times in a 1 ns conversion. At typical and trim 48 the conversion
took 11.54 pJ unloaded and 12.25 pJ with the buffer on all 38 outputs
(converter deck with the drawn ring, development runs on 2bfa0cf). The
converter decks now carry the kit's buffer on every output, on a supply of
its own, and the row energy_engine_input holds that figure.

The energies below are at typical and trim 48 from the converter deck with
the drawn ring extracted and the other blocks from their schematic, and the
narrowest caught pulses from the sampler bench on the schematic, all
development runs. A weak output driver in each latch, fed from qn with a
pull-up starved from vbp, let a set of a lap's 400 ps lift the pin by only
0.13 V, but it gave 12.09 pJ (12.04 pJ with a 0.6 um starving device). Its
gates on qn, its inner node and the bumps cost 0.43 pJ unloaded, nearly all
that the load had cost, and the load on qn raised the narrowest pulse that
a falling latch catches at slow from 84 to 89 ps, so the sampler bench
missed three checks there. Each latch now drives its pin through a NAND
with a common enable and an inverter, which load the latch state (5.31 fF
in ``make sampler-energy`` on 4aa185d, against 4.86 fF on 936ef08) and move
no node while enable is low. A settle timer raises enable once the lap and
half-lap clocks have stopped. Its first version was discharged while a
clock was high, and a ring block run at trim 16 read no set latch, because
a pulse that died with latch 15 or 31 set left its clock high. The timer
now takes only the clocks' rises, the sampler bench has a 216 ps pulse that
dies at tap 0, and the planted fault settle_timer_level puts the level
discharge back. The gate and timer gave 11.95 pJ. The counter stages' hold
devices, whose gates switch with the count, are now 1 um long, not 2 um,
which took the loaded conversion to 11.88 pJ and to 11.759 pJ in the
calibrate bench at trim 49. The sampler bench at every corner and the hold
bench at fast (5 us) pass, and the narrowest pulses caught at slow stay at
73.9 and 84.2 ps, as the CI run of 4aa185d also reads (sampler bench,
schematic).

At slow the linearity bench (model with block runs of the drawn ring) then
read dnl 0.90 to 1.25 and inl 2.33 to 4.24 LSB in the CI run of 4aa185d,
against 0.73 to 1.13 and 2.16 to 4.98 LSB in the CI run of 5a3c074. The
elements passed in each sample did not change, but the replica elements,
which the deck places after the sampler, drew new mismatch. The former
circuit with inert devices in place of the new ones, so that every draw is
the same as in the new one, read dnl 0.85 to 1.22 and inl 2.27 to 4.33 LSB
(development runs), so the circuit moves the worst dnl by 3% and the worst
inl by -2%.
