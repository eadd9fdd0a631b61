Design review
=============

The plan was reviewed twice by reading it against the specification. The
first review found R1 to R11, the second S1 to S3. Faults found while the
first cut was built are listed as B1 to B4. The measurements of the first cut
were reviewed once more before the ring element was revised, which gave C1
to C8; their figures name the study runs and benches that made them. C9 to
C13 were found while the revised element, drawn ring and latches were
simulated in development runs of the calibrate and sampler benches, with
the extracted ring. D1 to D15 come from a review of the plan's second
element revision, whose figures name the runs that made them, and from the
runs of that revision. The last column says which test or run covers each
case, or which part will once it is built. Rows R1 to C8 are simulated on
the schematic and, unless a row names another run (the bias bench, the
crossing runs or an earlier sizing), come from the local run of ``.ci/run``
on commit b8ee5ea.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - R1
     - A set-latch released by q(k+2) while its tap is still active sets again,
       so q31 clocks the counter twice in one lap.
     - high
     - Every reset acts on the precharged node. A released latch waits for
       its next active edge. Outputs carry static keepers.
     - Sampler bench (0.3, 0.4 and 1.2 ns, back-to-back clears) at three
       corners in CI, with the revised latches (C5).
   * - R2
     - The ring took an inverted clear that nothing drove, so the clear PMOS
       conducted during conversions.
     - high
     - The ring takes clr, and the coupling tile holds the inverter.
     - Convert and start-up benches.
   * - R3
     - A pulse that dies at tap 31 leaves a runt that the counter and the
       latches read differently, a silent error of one lap.
     - high
     - A half-lap bit clocked by q15 settles the count when the last latch is
       within eight taps of tap 31.
     - Encoder testbench over every position and half-lap state. The lap
       boundary sweep at typical (make lap-sweep), recorded in the lap sweep
       record.
   * - R4
     - Even and odd elements shrink differently (edge-current imbalance,
       channel charge, trip point), which the common trim cannot remove.
     - high
     - Matched dummies of the other parity's excess device in every element.
       Generators at the ring devices' own L.
     - Ring bench prints shrink_even_ps and shrink_odd_ps. Runs at sf and fs
       are not done yet (pending).
   * - R5
     - The mismatch budget did not close with small switches.
     - high
     - Not fixed. The switches are at minimum L for speed and drive, and
       at slow their threshold spread sets 1.5 to 1.8 ps of the 1.6 to
       1.9 ps spread of the element shrink.
     - Linearity bench, three mismatch samples at each corner (C1). The
       mismatch bench (make mismatch) splits the spread by device group.
   * - R6
     - The linearity figure had no definition.
     - medium
     - Each judged run feeds its own measured shrinks into the model. INL is
       taken against the least-squares line of the calibrated transitions.
     - Linearity bench, and test_linearity (one element at 1.8 times the
       nominal shrink).
   * - R7
     - Energy had no window and no crowbar term.
     - medium
     - The window runs from the leading edge of start_n until the code
       settles, plus the following 10 ns clear.
     - Calibrate bench prints energy_pj over that window.
   * - R8
     - A 125 ps element delay put the shrink at code 32 out of the trim's
       reach.
     - medium
     - Switches at L = 0.15 um, which keep the element delay at 52 ps at the
       fast corner (the lap at code 63 is 1.67 ns); at 0.13 um it was 44 ps
       and a 1.2 ns input locked the ring.
     - Ring bench prints td_ps at every corner, loop_delay at every corner.
   * - R9
     - A symmetric current span gives shrink ratios of 0.52 and 1.43.
     - high
     - Base leg of 17 units beside 63 binary units. The measured shrink grows
       about as the square root of the excess current, so the ratios are
       still 0.58 and 1.22 at typical, 0.58 and 1.24 at slow and 0.58 and
       1.22 at fast.
     - Ring bench, trim_low_ratio and trim_high_ratio at every corner. With
       the revised element and a base leg of 4 units (C4) both are met.
   * - R10
     - A start-up bench with a 4 ns input never locks the ring.
     - medium
     - A 10 ns input that must lock every tap, and a second core that powers
       up locked.
     - Start-up bench at every corner, met at all three. The bench fails if
       the input does not lock every tap.
   * - R11
     - Noise on the excess lines scales every shrink at once.
     - medium
     - 2 pF of MOS decoupling on each excess line.
     - Jitter bench, an estimate from .noise with the element and bias line
       parts printed apart. Settling of the lines is covered by C12.
   * - S1
     - The engine owns clr but has no request or ready handshake for
       measurements after calibration, and no latest arrival for a pulse.
     - high
     - The engine takes meas_req, raises meas_ready one cycle after clr
       falls, accepts a pulse within 2 cycles of it, and flags a late pulse.
     - Engine bench with repeated measurements, late pulses and reset in
       the middle of a search.
   * - S2
     - A trip-point shift at sf or fs moves even and odd shrinks apart, and
       nothing trims it.
     - high
     - The case holds. At trim code 32 the even-minus-odd shrink, read at
       the DC trip points, is 1.4 ps at sf, 4.5 ps at typical and 7.5 ps at
       fs, so the parity moves by about 3 ps either way. A trim of the NMOS to
       PMOS edge-current ratio is still to be designed.
     - Ring bench at sf and fs (make crossing), run once outside CI. The
       absolute split depends on the read-out threshold, so the fine input
       sweep of the linearity bench must confirm it (not built).
   * - S3
     - A latch that misses a dying pulse while the next one sets leaves the
       pattern {k-2, k+1}, which the encoder rejects.
     - high
     - Latch k is also reset by q(k+3), so only the run behind the miss is
       cleared.
     - Sampler bench case with a 30 ps pulse on one tap. The minimum width per
       latch type in the linearity model is not built yet.
   * - B1
     - Each latch's evaluate stack loaded only the leading edge of its tap,
       which added 3 ps to every element's shrink.
     - high
     - A balanced two-inverter buffer at every latch input.
     - Ring and convert benches.
   * - B2
     - A starved edge settles slowly near the rail, so the shrink depends on
       the pulse width.
     - medium
     - Not fixed. The model follows a whole 1.2 ns trajectory.
     - Agreement bench. The linearity model will need it.
   * - B3
     - Element 30, the coupling NAND and element 0 shrank a pulse 25 ps more
       per lap than any other three elements, which put the model 4.9 LSB
       off and would make one code five LSB wide.
     - high
     - The NAND's series pull-down was sized (1.4 um to 1.0 um) so that the
       three together match, within 0.4 ps a lap. Element 30 alone still
       shrinks about 7 ps more and the NAND 5 ps less. A dummy of the clear
       device on every even tap doubled every element's shrink and was not
       kept.
     - Agreement bench: 0.57 LSB at typical with this sizing and 2.81 LSB
       after the switches went to L = 0.15 um, when the tile drifted out of
       balance again. Elements 30 and 31 now shrink 3.4 ps more a lap than
       the mean pair and elements 0 and 1 4.3 ps less. The model now takes
       the place offsets only from laps above twice its cut-off width,
       because on the lap before the runt elements 30 and 31 shrink 15 ps
       more, and the agreement is 1.80 LSB. Linearity bench (not built).
   * - B4
     - A locked ring with clr low leaves the precharged node of every clear
       latch floating low, and leaves the counters' keepers without a
       preferred state, so the start-up bench had no operating point at
       slow.
     - medium
     - Node hints hold the counters at zero and a 1 Tohm shunt on every node
       gives the bench a solution. A weak static hold of the floating node
       broke the ring runs' operating point at slow and was taken out.
     - Start-up bench at slow. Leakage of the floating node at the fast
       corner is not simulated yet (pending).
   * - C1
     - The element-to-element spread of the shrink from mismatch was 2.1 ps
       at typical and 4.2 ps at slow, almost all from the 0.15 um switches,
       so about 1.7 and 2.8 LSB of peak DNL.
     - high
     - Revised element with wider minimum-L switches and starving devices at
       L = 0.2 um. Study rings of the revised element (stand-in bias, three
       seeds) give 1.34 ps at typical and 2.0 ps at slow, still above the
       plan's 0.8 and 1.0 ps. Longer switches limited the edge current and
       made the spread larger, not smaller. With the present 3 um and 2 um
       switches the spread is 0.98 to 1.22 ps at typical and 1.58 to 1.87 ps
       at slow, of which the switches set 0.88 to 1.14 ps and 1.53 to
       1.83 ps. A 1.25 times larger element current left the spread at slow
       unchanged. Not fixed, and the DNL at slow stays open.
     - Linearity bench, mismatch samples at three corners. Mismatch bench
       (make mismatch) at typical and slow, schematic ring.
   * - C2
     - Element 30 shrank 6 to 7 ps more than its parity and element 0 3 to 4
       ps less, so the coupling tile was balanced only as a sum, and the bins
       next to it were 1.5 to 2.4 LSB too wide, which a model with flat bins
       misses.
     - high
     - Every element is the same starved two-input gate. Elements 0 to 29
       tie the side input high, element 30 takes the inverted clear and
       element 31 takes start_n, so every tap sees the same load and every
       element the same stack. The drawn ring gives every tap the same wire.
     - Ring bench, linearity bench (per-element shrinks), extracted ring.
   * - C3
     - The shrink rose for narrow pulses (5.0 ps per code at 300 ps against
       3.3 to 3.9 ps above 600 ps), an INL of +6.5 and -4.3 LSB.
     - high
     - Starving devices with a lower overdrive keep the edge starved nearer
       the rail. The study ring's shrink is flat within 2% from 480 to 800 ps
       and 6.5% higher at 415 ps. At slow the wider switches of the revised
       element still loaded the taps so that the INL was 3.9 to 5.5 LSB (CI
       run of 571344d). The switches are now 3 um and 2 um and the side
       pull-up 2 um, so a tap settles sooner, and the shrink at 320 to 370 ps
       is 1.14 times that of a wide pulse at slow instead of 1.34 (ring block
       on the schematic ring, development run).
     - Linearity bench, INL from the per-element shrink against width.
   * - C4
     - With a shrink close to the square root of the excess current, no base
       leg reaches 1.5 times the code-32 shrink at code 63.
     - high
     - The revised shrink is close to linear in the excess current (study
       ring: 1.12, 1.98, 3.01 and 3.82 ps at 8, 15, 24 and 32 uA). The base
       leg is 4 units.
     - Ring bench, trim_low and trim_high at every corner.
   * - C5
     - The latches needed 130 ps wide pulses at slow, wider than the ring's
       own death width, so a latch threshold rather than the ring decided
       the code there.
     - high
     - Revised latches: the tap inverter is the only tap load, the clock
       inverters are skewed to widen a narrow pulse, and no reset fights a
       keeper. The sampler bench's width ladder gives 74 ps (rising) and
       84 ps (falling) at slow, 52 and 58 ps at typical, 34 and 47 ps at
       fast, and its dying pulse now narrows to 84 ps.
     - Sampler bench at every corner, sampler_reset.
   * - C6
     - The element delay was 104 ps at slow because the switches set the
       slow edge, which also scaled the mismatch spread there.
     - medium
     - Not met. With the narrower switches the element is at 86 ps at slow
       and 53 ps at fast (ring bench, drawn ring, development run), against
       47 to 65 ps. The switches still limit the edge at 1.08 V and -40 C,
       and larger ones load the taps, which bends the transfer and costs
       energy.
     - Ring bench, td_ps at every corner.
   * - C7
     - The lap at trim 63 was 1.525 ns at ff, 1.32 V, -40 C, and the whole
       converter's deck there fell back to a transient operating point with
       the bias lines 9 mV off.
     - high
     - The revised element is slower, so the lap has margin. Each whole
       converter deck must find its operating point or fail.
     - Ring and convert benches at the fast and cold crossing (make
       crossing).
   * - C8
     - After a conversion, a clear latch's precharged node floats while its
       tap rests at the active level, and the hold at the fast corner was
       never simulated.
     - medium
     - A leakage sink on the precharged node of every latch. In a
       development deck at fast, a set latch held its output for 5 us and a
       latch cleared with its tap held active stayed clear for 5 us.
     - Hold bench at fast and fast_hot_low, outputs only (latch_hold in the
       open items).
   * - C9
     - At slow the lap counter missed counts above 4 in the converter, so
       1.0 and 1.2 ns inputs read 121 and 107 instead of 186 and 238. Latch
       31 was cleared by latches 1 and 2 before its output had risen past
       0.85 V, and the counter's first stage was left half toggled. The
       sampler bench did not show it, because its counter clock was lighter.
     - high
     - The latch output PMOS is 0.45 um instead of 0.3 um, so the lap clock
       swings fully within the two elements before the clear. The model
       agreement is now judged at slow and fast too, which reads every code
       up to 1.2 ns at every corner.
     - Calibrate bench at every corner (model_agreement_corners).
   * - C10
     - The revised element raised the energy of a 1 ns conversion at typical
       to 14.9 pJ against 12 pJ. The sampler took 5.3 pJ against its budget
       of 1.2 pJ, because every latch sets and clears once a lap.
     - high
     - The latch revision removed the keeper fight and the buffer stages and
       brought the total to 13.75 pJ. The rest follows from the switch area
       that the mismatch spread needs and from the latch outputs' wire. Open.
     - Calibrate bench at typical (energy).
   * - C11
     - The model overstated short inputs' codes by 2.6 LSB at typical
       (model_agreement). The rising start_n at the end of an input kicks
       the bias lines through element 31, and elements that the pulse's
       leading edge passed before that kick shrink it about 0.5 ps less.
       The model applied the 1.2 ns reference's first-lap term to every
       input.
     - medium
     - The first-lap term now applies to the first W / (2 td) pairs of an
       input W. In development runs the largest difference fell to 1.6,
       1.4 and 0.7 LSB at typical, slow and fast.
     - Calibrate and agreement benches, test_shrink.
   * - C12
     - The engine waited 640 ns after a trim step, but the stacked bias
       generators settle within 1% only 1.29 us after a full-scale step at
       typical, slow and fast, and 1.34 us at slow and hot.
     - medium
     - The engine waits 160 cycles (1.6 us). Calibration takes 12 to 15 us.
     - Bias bench in development runs and at the crossings; the engine
       bench checks the wait after every trim step.
   * - C13
     - The model read 0.9 to 1.6 codes above the converter at every width at
       typical (model_agreement, 1.56 LSB in the CI run of a04c788). It took
       the 1.2 ns reference's injection shrink for every input, although a
       400 ps pulse leaves tap 31 2.3 ps narrower. It gave the reference
       half a code more than its count. Its block runs lacked the lap
       counter, which makes a 1.2 ns pulse 1.1 ps narrower in its eighth lap.
     - medium
     - Entry runs at 300 to 900 ps give the injection shrink of every input
       width, the model gives the reference its own code, and the block runs
       carry the counter. In development runs the largest difference fell to
       0.82, 0.83 and 0.41 LSB at typical, slow and fast.
     - Calibrate bench at every corner, test_shrink and test_runs.
   * - D1
     - At slow the input switches, not the starved current, set the
       element's edges: td at trim 32 was 63 / 86 / 53 ps (typical / slow /
       fast) on the drawn ring, where an edge set by the bench current
       would be no longer at 1.08 V than at 1.32 V. The one cause gives the
       slow tail, most of the slow mismatch and a spread 1.7 to 1.9 times
       that of typical.
     - high
     - Not fixed. The revised element (2.75 um PMOS switch, 10 uA bench
       current) gives td 58.0 / 80.0 / 48.2 ps and moves td by -1.86 /
       -2.38 / -0.46% for a 20% wider switch with the starving bias held
       (element bench, schematic elements), so the slow edge is still
       partly switch-limited and td at slow is 1.38 times typical against
       1.1. Open in the row inl.
     - Element bench (make element CORNER=slow), outside CI.
   * - D2
     - With the switch between the starving device and the tap, its
       overdrive at ss, 1.08 V, -40 C is at most about 0.28 V, and widening
       it while td is held leaves a drop of about 0.13 V, so it never
       reaches deep triode.
     - high
     - The rail-side placement was studied first and dropped (fourth
       attempt at the linearity rows): the node between the switch and the
       starving device floats within a threshold of the starving gate, and
       the even element's leading edge took 165 ps instead of 58 ps in an
       element chain at typical. In the tap-side placement 1.5 times wider
       switches moved td at slow from 76.7 to 78.6 ps.
     - Element chain study deck, development runs, recorded in Design
       failures, section Switches on the rail side.
   * - D3
     - Once the edge is starved, the starving devices' current spread
       passes into td one to one (about 2% for the 6u/0.2u NMOS), so
       sigma of the shrink does not fall by itself.
     - medium
     - The mismatch bench now splits the spread into switches, starving
       and excess devices, side devices and the rest; see Budgets for its
       figures at slow. The starving devices keep L = 0.2 um, so
       their spread stays in the budget.
     - Mismatch bench (make mismatch CORNER=slow), outside CI.
   * - D4
     - A starved edge settles near the rail with a time constant of about
       td·Vov/VDD while its current spread goes as 2·sigma(Vt)/Vov, so the
       tail and the mismatch pull the starving overdrive in opposite
       directions.
     - medium
     - Not resized: the starving overdrive stays near 0.3 V. The shrink of
       a 320 to 370 ps pulse is 1.034 / 1.107 / 1.024 times that of a wide
       one (element bench), over the 5% aim at slow.
     - Element bench.
   * - D5
     - A weak device on each tap driven from a later tap, to finish the
       edge, opposes the next edge by several ps (about 20 ps at ff,
       1.32 V, -40 C), which can keep a pulse alive, and at an even
       distance closes a short oscillating loop.
     - high
     - Rejected, not built.
     - None needed.
   * - D6
     - The sampler takes three to four times its 1.2 pJ line, mostly the
       switched capacitance of latches that set and clear once a lap, so
       the element cannot be paid for out of it.
     - medium
     - Budgeted from the switched capacitance (make sampler-energy, in Design
       failures, section Converter energy after the element revision, and
       in Budgets); the calibrate bench prints
       the ring, sampler and bias parts of the energy.
     - Calibrate bench at every corner (ring_energy_pj, sampler_energy_pj,
       bias_energy_pj).
   * - D7
     - A starved edge grows with the supply, so the shortest lap at trim 63
       can move to ff, 1.08 V, -40 C, which no crossing ran.
     - medium
     - The crossing fast_cold_low was added to the crossing set. It was not
       run on the revised element (pending).
     - make crossing BENCH=ring CORNER=fast_cold_low, outside CI.
   * - D8
     - trim_high was 1.495 at ss, 1.08 V, 105 C and the step at trim 32
       2.42 ps at ff, 1.32 V, -40 C, both under their rows' bars at those
       crossings.
     - medium
     - Excess generators of four segments of four times the width raised
       trim_high at slow from 1.48 to 1.53 and then 1.563 (ring bench,
       drawn ring, development run on 6c9f170). The crossings were not run
       again on the revised element (pending).
     - Ring and convert benches at the crossings, outside CI.
   * - D9
     - The model read about 5 ps (0.9 to 1.6 codes) above the converter at
       every width at typical.
     - medium
     - C13. At slow the injection shrink changes by 41 ps between 300 and
       350 ps inputs with the start stretcher, and the model read 2.0 codes
       low at 400 ps; an entry run at 400 ps was added. The largest
       difference is 0.46 / 0.29 / 0.89 LSB at typical / slow / fast (CI
       run of 74c3cba).
     - Calibrate bench at every corner (code_error_lsb).
   * - D10
     - The agreement bench repeated the whole calibrate bench at typical.
     - low
     - Removed; the locked row model_agreement reads the calibrate bench's
       code_error_lsb at typical.
     - signoff lock.
   * - D11
     - The bias generators' mismatch moved every NMOS edge against every
       PMOS edge and every even excess against every odd one, which split
       the model's bins into 5.8 and 2.1 ps at slow in one sample.
     - high
     - Starving generators of 32 segments of twice the width and excess
       generators of four segments of four times the width. With 64
       segments the slow operating point failed.
     - Linearity bench at every corner, with its samples.
   * - D12
     - Latches 31 and 15 drove the counter's clocks and wires, 18.8 fF
       against 4.9 fF, and at slow latch 31 was reset before it had risen,
       so the counter missed laps (codes 9 and 73 for 400 and 800 ps).
     - high
     - Two inverters in the sampler drive each counter clock, so every
       latch output carries the same load.
     - Convert and calibrate benches at every corner.
   * - D13
     - The linearity model took the 1.2 ns reference's injection shrink for
       every input, but with the start stretcher the injection shrink at
       slow falls from +18 ps at 300 ps to -57 ps at 1.2 ns, so the model
       read 1.0 to 1.7 LSB peak INL where the width dependence gives 6.5 to
       7.4 LSB. On transistors a 300 ps input at slow reads code 2.
     - high
     - The linearity bench makes entry runs at 300 to 650 ps in each sample
       and its model follows the injection shrink against width
       (test_linearity). The stretcher's widening depends on the input
       width because its first inverter settles only after about 450 ps at
       slow; a width-independent widening costs about 0.8 pJ at typical.
       Open in the row inl.
     - Linearity bench at every corner, with its samples.
   * - D14
     - Inputs were named by their source's flat part, 40 ps narrower than
       at start_n, hiding 2.10 to 2.95 LSB INL at typical from the
       stretcher's short-input loss.
     - high
     - Widths taken at the pin; unstarved input buffer.
     - Linearity bench; row inl_converter.
   * - D15
     - Outputs were unloaded in the benches. Each cycles once a lap, so the
       engine's input buffers put a 1 ns conversion at 12.25 pJ.
     - high
     - Outputs gated by a settle timer; every output loaded.
     - Calibrate bench; row energy_engine_input.
