Cross-checks of the characterised figures
=========================================

signoff reads our Liberty with OpenSTA and Yosys. Its arcs check compares the pin capacitances (A, A_N, B,
B_N and PC) of all four logic slices with the charge over swing of ngspice runs of its own. The PFAL slices
joined the ECRL slices there when they gained their clamp NMOS (MN9 and MN10), because their old true output
no longer holds a residue in the PC-low step in which the inputs change. signoff does not check the energy
per power-clock cycle or the three-state output capacitance, and its arcs check cannot simulate our enable
and disable arcs, because our vectors mark every PC-low step as not judged.

We check these figures against calculations and simulations of our own. No check of ours compares a pin
capacitance that signoff judges.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - Cells
     - Checked against
   * - Energy per cycle
     - js_ecrl_xor2
     - the RC circuit of Energy-Efficient Adiabatic Circuits (Section II), with R from a DC table
   * - Three-state output capacitance
     - js_ecrl_xor2; every logic slice; js_pfal_xor2
     - the small-signal capacitance of Y with PC low over the whole swing; the extracted output net; a
       transient of our own
   * - Enable delay, rise transition and disable delay
     - js_ecrl_xor2, js_pfal_xor2
     - a second transient deck

``python3 -m jouleslice.crosscheck --corner tt`` reads the data files in build/char/tt and the netlists in
build/extracted, takes the fixture of js_ecrl_xor2 (the well junction on PC) from signoff/jouleslice.toml,
and prints every figure beside its reference. It runs ngspice once for the energy and once for the delays
of each of the two slices. It exits with status 1 when a figure is outside its tolerance, or when a check
cannot run because a data file, netlist or fixture is missing or garbled. The decks and logs stay in
build/crosscheck/tt. ``--corner ss`` does the same at ss.

The numbers below come from one run of ``python3 -m jouleslice.crosscheck --corner tt`` and one of
``--corner ss`` on the characterisation of commit fe23a01, in which js_ecrl_xor2 and js_ecrl_xor2_iso have
0.60 um tree NMOS and the PFAL slices have their clamp NMOS. The runs read the full-grid data files that
``python3 -m jouleslice.characterise`` wrote in build/char and the extracted netlists in build/extracted,
with ngspice-45 and the kit's PSP103 models. The tt run took 7.2 s and the ss run 7.5 s, each on one
thread. Every ``make`` still runs the cross-check and stops when a figure leaves its tolerance. Commit
8bf9b68 changed only the characteriser's output capacitance, and the cross-check run on its
characterisation passed at both corners with the same energies and delays. The characterised output
capacitance in the table under "Output capacitance" comes from that run.

The committed libraries themselves are checked by tests/test_library_views.py, which is described at the end.

Energy per cycle
----------------

The energy point is state A=1 B=0, whose true output is Y, with 5 fF on each output and PC transitions of
10 ns and 25 ns. The check reads the "energy" list of the data file, which comes from the bench that holds
the inputs flat through the cycle. The Liberty takes its internal power from another bench, which is
described under "Energy and setup and hold with pipeline inputs" below.

Equation 1 gives 2 (RC/t_r) C V^2 per cycle for an RC circuit driven by linear ramps of t_r much longer
than RC. At tt, with C = 9.38 fF on Y, R = 7.44 kohm for the charging PMOS with PC at 1.20 V and t_r equal to the
edge time (T/0.5903), it gives 0.111 fJ at 10 ns and 0.045 fJ at 25 ns. The characterised cycle energy is
3.49 fJ and 2.73 fJ, and its slope against 1/T is 12.7 fJ ns against 1.11 fJ ns from the equation. A
constant R therefore describes only a few percent of the energy, and neither a point nor the slope between
two points can be judged with it.

Most of the energy is the threshold loss that Scaling Trends in Adiabatic Logic lists beside the adiabatic
loss ("Sources of Energy Dissipation"). The PMOS does not conduct until PC is about abs(Vtp) = 0.46 V above
Y, so Y catches up with PC in a step, and on the falling edge the PMOS turns off with Y still near abs(Vtp).
C Vtp^2 is 2.0 fJ with our C. Near threshold R follows (V_GS - V_th)^-1 (Scaling Trends, "Technology"), so
the loss depends on how fast PC passes that region, and the energy falls with T more slowly than 1/T.

The hand calculation keeps the equivalent circuit of Fig. 1(a) and takes R at every bias from a DC run.

1. C of Y is the load, the extracted capacitors and the device capacitances on the net. PC moves with Y,
   so capacitors to PC are left out. The device parts come from the operating point with PC and Y at
   half the supply and the inputs at A=1 B=0. The inner tree node n1 sits at the level of Y too (its
   device to Y is on), so it belongs to the net. PSP reports these parts in its own orientation, whose
   drain is the higher terminal of an NMOS and the lower one of a PMOS, so drain and source trade places
   for a device that sits the other way round (X1, whose source is n1, is one).
2. C on PC directly is the capacitors from PC to VSS, VBN and Y_N and the PMOS parts on PC. The fixture's
   junction is charged through its well resistance, and its capacitance against bias comes from a
   small-signal run of a copy of the fixture.
3. The DC table holds the current into Y and the current from PC with both forced from 0 V to the supply
   in 120 steps, the inputs at A=1 B=0 and Y_N left to its tree. It includes the current that the other
   PMOS draws into Y_N while Y lags PC.
4. Y, starting at 0 V, is charged from the table over one cycle of raised-cosine edges of T/0.5903 with a
   hold of five edges and 2 ns. The energy is PC times the current from the table, plus the direct charge.
   The wait draws nothing, because PC is at 0 V.
5. The well resistance is a fixed R, so equation 1 holds for the fixture. A raised cosine of the same
   duration as the ramp loses pi^2/8 times as much, so the fixture adds pi^2/8 R C^2 V^2/t_r on each edge.

With a fixed R the same integration gives equation 1 times pi^2/8, and the unit tests hold it to 2%.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Part
     - tt
     - ss
   * - Load on Y
     - 5.000 fF
     - 5.000 fF
   * - Extracted capacitors on Y and n1
     - 1.987 fF
     - 1.987 fF
   * - Device capacitances on Y and n1
     - 2.393 fF
     - 2.367 fF
   * - C of Y
     - 9.379 fF
     - 9.354 fF
   * - Capacitors and devices on PC directly
     - 1.085 fF
     - 1.094 fF
   * - Fixture, mean capacitance over the swing
     - 7.745 fF
     - 8.171 fF
   * - Fixture, energy stored at the supply
     - 5.262 fJ
     - 4.418 fJ
   * - Fixture, well resistance
     - 1794.6 ohm
     - 1794.6 ohm
   * - R of the charging path with PC at the supply
     - 7.44 kohm
     - 12.51 kohm

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 10 10

   * - Figure at tt
     - Hand
     - Characterised
     - Ratio
     - Tolerance
   * - Energy, rising half, 10 ns (fJ)
     - 15.104
     - 14.653
     - 0.970
     - 15%
   * - Energy, rising half, 25 ns (fJ)
     - 14.564
     - 14.143
     - 0.971
     - 15%
   * - Energy, falling half, 10 ns (fJ)
     - -11.800
     - -11.161
     - 0.946
     - 15%
   * - Energy, falling half, 25 ns (fJ)
     - -12.012
     - -11.411
     - 0.950
     - 15%
   * - Energy, cycle, 10 ns (fJ)
     - 3.303
     - 3.493
     - 1.057
     - 15%
   * - Energy, cycle, 25 ns (fJ)
     - 2.552
     - 2.733
     - 1.071
     - 15%
   * - Slope of cycle energy against 1/T, 10 to 25 ns (fJ ns)
     - 12.522
     - 12.665
     - 1.011
     - 20%

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 10 10

   * - Figure at ss
     - Hand
     - Characterised
     - Ratio
     - Tolerance
   * - Energy, rising half, 10 ns (fJ)
     - 13.144
     - 12.862
     - 0.979
     - 15%
   * - Energy, rising half, 25 ns (fJ)
     - 12.548
     - 12.273
     - 0.978
     - 15%
   * - Energy, falling half, 10 ns (fJ)
     - -9.427
     - -8.918
     - 0.946
     - 15%
   * - Energy, falling half, 25 ns (fJ)
     - -9.673
     - -9.210
     - 0.952
     - 15%
   * - Energy, cycle, 10 ns (fJ)
     - 3.717
     - 3.944
     - 1.061
     - 15%
   * - Energy, cycle, 25 ns (fJ)
     - 2.875
     - 3.064
     - 1.066
     - 15%
   * - Slope of cycle energy against 1/T, 10 to 25 ns (fJ ns)
     - 14.036
     - 14.672
     - 1.045
     - 20%

The rising and falling halves are mostly stored energy, so they rest on the capacitance sums. The hand
values take every capacitance at a single bias, and n1 follows Y only up to about V(A) - Vtn, so they come
out 2 to 6% high. A swapped pair of halves changes the sign of both, and a factor of two is far outside
15%. The cycle energy and the slope are mostly threshold loss, which the table gives directly. What the
circuit leaves out is the level that Y starts from (the input edges before the evaluation pull Y slightly
below 0 V), the capacitance that changes over the swing, and the capacitance between Y and PC. The cycle
energy is within 7.1% at tt and 6.6% at ss, and the slope within 1.1% at tt and 4.5% at ss, against
tolerances of 15% and 20%.

To see what the check catches, a bench like the characteriser's but without the fixture was run, when the
slice still had 0.30 um trees, with edges of T instead of T/0.5903 (the transition time taken for the edge
time). Against the hand values of that slice without the fixture (2.760 fJ and 2.146 fJ) it drew 1.21 and
1.16 times as much, with 1.39 times the slope, and failed. With edges of T/0.5903^2 the slope was 0.78
times the hand slope and failed too, while the cycle energies (0.87 and 0.90 times) stayed inside. The unit
tests keep both cases.

Output capacitance
------------------

The characteriser measures each output small-signal with PC low, every other input at a legal state and
the other output free. The output's source holds it at three levels over the first tenth of the supply
(0, 0.06 and 0.12 V at tt), and at each the capacitance is the imaginary part of the admittance at 10 MHz
divided by 2 pi f. The mean over the three levels (by trapezoids) is the state's figure, and the library
keeps the least over the four states. The real part is left out. It is the conduction of the trees and, in
the PFAL slices, of the clamp NMOS. Every PFAL output sits on a DC path of two conducting NMOS in every
legal state, so the charge that the characteriser once integrated over a ramp and its hold was mostly
conduction, and the libraries gave Y and Y_N of both PFAL slices 2418.7 fF at tt and 1489 fF at ss.

The cross-check sets Y of js_ecrl_xor2 to 13 DC levels from 0 V to the supply in the same way. The mean
over the swing is the charge over swing. When Y is false its tree holds it to VSS. When Y is true the PMOS
on Y conducts into PC above about 0.5 V, and above about 0.9 V its drain junction is forward-biased into
the NWell on PC. A small-signal run of the same tt deck that prints the real part gives 0.09 S at 1.20 V in
state A=1 B=0, which is why the characteriser stays in the first tenth of the supply.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - State
     - Y at tt (fF)
     - Y at ss (fF)
   * - A=0 B=0
     - 3.171
     - 3.108
   * - A=0 B=1
     - 4.332
     - 4.398
   * - A=1 B=0
     - 4.338
     - 4.404
   * - A=1 B=1
     - 3.171
     - 3.107
   * - Characterised
     - 3.532
     - 3.573

The states in which Y is true carry the tree node behind the device that A or B holds on. The data file
holds one value and does not say for which state, so the figure must lie between 0.8 times the least and
1.2 times the greatest of the four. A factor of two falls outside from every state. The characterised
figure is the least state near 0 V, where Y is false (3.53 fF at tt), and the capacitance of the states
with Y true is about 5.1 fF there and falls to 2.92 fF at the supply.

``python3 -m jouleslice.outputcap --char build/char``, which ``make`` runs after the characterisation,
holds every output of every logic slice at tt and ss to its extracted net. The net's capacitance is the sum
of the extracted capacitors on it and of the capacitances of the device terminals on it, taken by ngspice at
the operating point with every pin at 0 V (PC low and every rail low, as between two evaluations). The
characterised figure must lie between 0.5 and 2 times that sum. The same command measures Y of
js_pfal_xor2 at tt again with a transient of its own. PC is low and the inputs are at a legal state, and
the output's source drives a triangle from 0 V to a tenth of the supply and back, each half in 0.2 ns.
Conduction draws the same charge in both halves, while the capacitance takes charge in the rising half and
gives it back in the falling one, so C is half the difference of the two charges over the swing. The least
over the four states must lie within 10% of the characterised figure.

The run on the characterisation of commit 8bf9b68 gave these figures (fF).

.. list-table::
   :header-rows: 1

   * - Slice
     - Y at tt
     - Net of Y at tt
     - Y_N at tt
     - Net of Y_N at tt
     - Y at ss
     - Y_N at ss
   * - js_ecrl_xor2
     - 3.532
     - 3.075
     - 4.229
     - 3.811
     - 3.573
     - 4.309
   * - js_ecrl_xor2_iso
     - 3.331
     - 2.847
     - 3.976
     - 3.519
     - 3.370
     - 4.055
   * - js_pfal_xor2
     - 4.060
     - 3.682
     - 4.640
     - 4.265
     - 4.091
     - 4.693
   * - js_pfal_xor2_iso
     - 4.119
     - 3.739
     - 4.646
     - 4.269
     - 4.150
     - 4.699

Every figure lies between 1.08 and 1.17 times its net at both corners. The characterised figure is larger
because in the least state a tree node behind a conducting device follows the output too. The triangle
gives 4.00 fF in the states A=0 B=0 and A=0 B=1 and 3.98 fF in the other two, and its least is 1.9%
below the characterised 4.06 fF. tests/test_outputcap.py holds the bound with a value just inside and just
past each end, the tolerance on either side, garbled and missing data files and triangle lines, and runs
the net and the triangle once on the characteriser's test netlist of js_ecrl_xor2.

Delays from a second simulation
-------------------------------

We simulate one point of js_ecrl_xor2 and of js_pfal_xor2 again, with a deck that shares nothing with the
characteriser's arc bench but the extracted netlist, the kit's models and the definitions of the figures.
The point is state A=1 B=0 (true output Y) after a cycle in A=1 B=1, a PC transition of 2.5 ns and 5 fF on
each output. The second cycle of the deck is measured.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Item
     - Characteriser
     - Second deck
   * - PC source
     - PWL of 33 points per edge
     - B-source that computes the raised cosine from the time
   * - Integration
     - trapezoidal, reltol 1e-6, at most half an edge per step
     - Gear, reltol 1e-5, at most 1/400 of an edge per step
   * - Hold and wait
     - 5 edges and 2 ns, 2 edges and 2 ns
     - 6 edges and 2 ns, 3 edges and 2 ns
   * - Input change
     - raised-cosine edge as long as a PC edge
     - linear ramp of 0.1 ns in the middle of the wait
   * - Sequence
     - a warm-up cycle and the four states in the cell table's Gray order, each flipping the true output
     - two cycles
   * - Measurement
     - meas with TRIG and TARG in the control section
     - .meas WHEN at each crossing, and the difference as a PARAM
   * - Fixture
     - well junctions on PC
     - none, because PC is an ideal source and the wells cannot change the delays

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 8 12 12 8

   * - Figure (ns)
     - Second deck, tt
     - Characterised, tt
     - Ratio, tt
     - Second deck, ss
     - Characterised, ss
     - Ratio, ss
   * - js_ecrl_xor2 enable delay
     - 0.6901
     - 0.6695
     - 0.970
     - 1.0437
     - 1.0262
     - 0.983
   * - js_ecrl_xor2 rise transition
     - 1.0626
     - 1.1211
     - 1.055
     - 0.9726
     - 1.0104
     - 1.039
   * - js_ecrl_xor2 disable delay
     - 0.3354
     - 0.3333
     - 0.994
     - 0.7199
     - 0.7174
     - 0.996
   * - js_pfal_xor2 enable delay
     - 0.2026
     - 0.2022
     - 0.998
     - 0.3753
     - 0.3751
     - 1.000
   * - js_pfal_xor2 rise transition
     - 2.5062
     - 2.5091
     - 1.001
     - 2.5112
     - 2.5137
     - 1.001
   * - js_pfal_xor2 disable delay
     - 0.1846
     - 0.1842
     - 0.998
     - 0.3373
     - 0.3364
     - 0.998

The delays agree within 3% and the transitions within 5.5%, which sets a tolerance of 10% for both. The
enable delay of js_ecrl_xor2 is 2.0 times its disable delay at tt and 1.4 times at ss, so a rise delay
reported as the fall delay, or the other way round, fails there, and so does a factor of two. The two delays
of js_pfal_xor2 lie only 10% apart at tt and 11% at ss, so a swap would hardly show on that cell, and the
js_ecrl_xor2 rows are the ones that catch it. A delay taken from the 50% point of the wrong PC edge is off
by a hold or a wait, and one taken from the middle of an edge of T instead of T/0.5903 is off by 0.87 ns.
The rise transition of js_pfal_xor2 follows PC, so an edge time mixed up with the transition time shows
there as a ratio of 0.59 or 1.69.

Energy and setup and hold with pipeline inputs
----------------------------------------------

The bench of the checks above changes the inputs in the middle of the wait and holds them flat through the
cycle. In a pipeline the operands come from the phase before, which is 90 degrees ahead of PC in a
sinusoidal four-phase supply. The characteriser's pipeline bench draws them that way. Each true rail rises
during the edge centred on the start of PC's rise, and it falls during the first edge of the hold, as the
phase before recovers. The false rail stays at 0 V, and a rail that is true in two cycles in a row returns
to 0 V between them. PC, the fixture, the output loads and the cycle (edge, hold of five edges and 2 ns,
edge, wait of two edges and 2 ns) are those of the held-input bench.

After a warm-up cycle the bench enters every legal state twice, first from the state before it, which
flips the true output, and then from itself, which keeps it. Random operands do each half the time. The
energy of a cycle is the integral of the power drawn from PC, from the start of the rise to the start of the
fall (rising half) and from there to the end of the cycle (falling half). The energy of a state is the mean
of its two cycles. Every grid point is run on this bench, and the data file holds the result as the
"pipeline_energy" list beside the "energy" list of the held-input bench.

The Liberty's internal power comes from "pipeline_energy". The energy check above keeps the held-input
bench, because its hand calculation models exactly that circuit, so it checks the characteriser's own
circuit and integration, which the pipeline bench shares. The two lists differ as the table shows (the mean
over the four states at 25 ns and 5 fF, from the data files of the characterisation of commit fe23a01).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Cell (fJ)
     - Held inputs, tt
     - Pipeline inputs, tt
     - Held inputs, ss
     - Pipeline inputs, ss
   * - js_ecrl_xor2
     - 2.703
     - 2.782
     - 3.053
     - 2.774
   * - js_ecrl_xor2_iso
     - 2.861
     - 3.189
     - 3.173
     - 3.125
   * - js_pfal_xor2
     - 0.196
     - 1.774
     - 0.320
     - 1.624
   * - js_pfal_xor2_iso
     - 0.597
     - 2.307
     - 0.701
     - 2.115

For the ECRL slices the two benches agree within 12%. The PFAL slices draw several times as much with
pipeline inputs, and we attribute this to the recovery. With held inputs the operands are still high while
PC falls, so the input NMOS carry the true output down with PC. With pipeline inputs the operands have gone
by then, and the output is recovered through its PMOS alone, which stops conducting near its threshold.

The pipeline bench is compared with the pipe benches (described in Pipe benches, "The pipe circuit") by
``python3 -m jouleslice.pipe check``, which ``make`` runs before the sign-off. It runs pipe_ecrl_xor2 at
tt, 27 C and 13.56 MHz, and the characteriser's pipeline bench at the same corner with the pipe's PC
transition of 21.7662 ns (the 10-90% time of a 13.56 MHz sinusoid, whose half period is the raised-cosine
edge) and a load of 2.45 fF on each output. That load is the mean of the characterised A and A_N
capacitance of js_ecrl_xor2 (2.537 and 2.364 fF at tt), because the outputs of the judged slice drive the A
pair of the next one. The figures below are those that ``make`` recorded from it on the characterisation
of commit fe23a01. We did not run it again for this page.

.. list-table::
   :header-rows: 1

   * - Figure
     - pipe_ecrl_xor2
     - Pipeline bench
     - Ratio
     - Tolerance
     - Result
   * - Energy per cycle (fJ)
     - 2.125
     - 2.249
     - 1.058
     - 10%
     - within

The PFAL slices are not the comparison point. A probe of the pipe bench at the same point found that the
next PFAL slice, whose A-pair gates follow its own PC, returns about 0.4 fJ a cycle into the outputs of the
judged slice, which gives it back to PC1. A capacitor cannot return charge. At that point the
characteriser's pipeline bench gives 1.56 fJ for js_pfal_xor2 against 0.83 fJ in the pipe bench, and
0.89 fJ when the probe replaced the bench's capacitor with a live next slice. The PFAL energy of the
Liberty is therefore that of a slice driving a passive load, and an upper bound for a slice inside a
pipeline.

``python3 -m jouleslice.constraints`` searches the setup and hold of every input pair of every logic slice
on the pipeline bench, at tt and ss and at four PC transitions: 0.3 and 25 ns (the ends of the grid), and
2.9515 and 21.7662 ns (the PC transitions at 100 and 13.56 MHz). It runs the states in the order of the
cell table after a warm-up cycle, so every cycle flips the true output, with 2 fF on each output.
Setup is the time from the arrival's 50% crossing to PC's, and hold the time from PC's 50% crossing to the
withdrawal's. A run moves the searched pair only in the cycles where it takes a new value (for pair B of an
XOR2, two of the four), and only those cycles are judged. The cycle after a moved one inherits the residue
that an early withdrawal leaves on the outputs, and its inputs arrive and leave on time.

The search starts from the pipeline's own timing. In a sinusoidal four-phase supply the phase before
crosses 50% a quarter period before PC on its way up and a quarter period after PC on its way down, and a
quarter period is half an edge. The nominal setup and hold are therefore both half an edge (18.44 ns at
13.56 MHz and 2.50 ns at 100 MHz). The bench's pulse itself falls over the first edge of PC's hold, half an
edge later than that, so a hold run withdraws the searched pair half an edge early before it shifts it
further. A setup run delays the arrival of the searched pair and keeps its withdrawal two edges late, so
that the pulse stays whole. A hold run advances the withdrawal and brings the arrival one and a half edges
early. The other pair keeps the bench's timing.

A run passes when every judged cycle evaluates:

- The true output crosses 50% after PC does, so the enable delay can be measured.
- The true output is above 90% of the supply at the end of the hold.
- The false output stays below 10% of the supply through the hold.
- The enable delay is no more than 10% over that of the same cycle with the nominal timing.

The nominal timing must pass and the far end of the range (a shift of two edges for setup, one and a half for
hold) must fail, or the search stops with an error. A figure can therefore never exceed the quarter period,
and tests/test_constraints.py holds every setup and hold of the committed libraries at the two operating
transitions to it. The shifts lie on a grid of 1/64 edge, offset by half a
step, so a shift is (k + 1/2)/64 of an edge. The bench draws its edges in 16 straight pieces (the largest
departure from the raised cosine is 0.25% of the swing). A shift of a whole number of pieces would put an
input's breakpoints a rounding error away from PC's, where ngspice stops with 'timestep too small', and the
half step keeps them at least 1/128 edge apart. The search is a bisection with a fixed count of seven, which
takes a range of 128 steps (setup) or 96 steps (hold) down to one step. Every open search of a cell and corner
goes into one ngspice run, so a cell and corner take eight runs (one for the nominal timing and the ends of
the ranges, and one for each bisection). The search runs at reltol 1e-4, because a verdict needs no
picosecond, with at most half an edge per step. The figure is taken at the last shift that passed, so it is
pessimistic by less than 1/64 edge (0.58 ns at 21.7662 ns). Both rails of a pair get the figures of the pair.
The Liberty holds them as setup_rising and hold_rising groups on every rail, related to PC.

``python3 -m jouleslice.constraints --check --out build/char``, which ``make`` runs after the search,
simulates the bench again with 32 pieces an edge, reltol 1e-6 and a quarter of the step. It takes the
setup and hold of js_pfal_xor2, pair B, at tt and 21.7662 ns, and the largest constraint of each logic
slice over both corners, both pairs and the four PC transitions. For each figure it runs the nominal
timing, a shift 3/64 edge inside the figure and one 3/64 edge past it, and judges them as the search does.
The slice must work inside and fail past. One batch runs for each slice and corner, and on the
characterisation of commit 8bf9b68 the whole check took 14.5 s on two threads.

.. list-table::
   :header-rows: 1

   * - Slice, corner
     - Figure
     - PC transition (ns)
     - Value (ns)
     - Works 3/64 edge inside
     - Fails 3/64 edge past
   * - js_pfal_xor2, tt
     - Setup of B
     - 21.7662
     - 14.69
     - yes
     - yes
   * - js_pfal_xor2, tt
     - Hold of B
     - 21.7662
     - 14.69
     - yes
     - yes
   * - js_ecrl_xor2, tt
     - Setup of B (largest)
     - 25
     - 2.316
     - yes
     - yes
   * - js_ecrl_xor2_iso, tt
     - Setup of B (largest)
     - 25
     - 2.316
     - yes
     - yes
   * - js_pfal_xor2, tt
     - Setup of B (largest)
     - 25
     - 16.87
     - yes
     - yes
   * - js_pfal_xor2_iso, tt
     - Setup of B (largest)
     - 25
     - 16.87
     - yes
     - yes

At the two operating transitions every setup and hold now fits the quarter period. The hold of B of
js_ecrl_xor2 at 13.56 MHz was 26.2 ns at tt (27.4 ns in js_ecrl_xor2_iso) when the search judged every
cycle against a withdrawal one edge after PC's 50%. It fell on the enable delay of the cycle after the
moved one, pushed past 10% by the residue it inherited, and is now -2.02 ns (-1.44 ns). The largest figures
at the operating transitions are those of the PFAL slices, 14.69 ns of 18.44 ns at 13.56 MHz and 2.07 ns of
2.50 ns at 100 MHz. At ss the ECRL slices fail at the pipeline's own withdrawal at the 0.3 ns end of the
grid (the false output reaches 0.195 V), so their holds at 0.3 ns start from the bench's withdrawal and the
data files name them under "late_holds".

Two stages in OpenSTA
---------------------

``python3 -m jouleslice.stapath`` times a small netlist of each logic slice with OpenSTA and each committed
library, at 13.56 and 100 MHz. Two first stages on PC0 drive the pairs A and B of a second stage on PC1.
PC0 and PC1 are clocks of the same period whose edges are PC's 50% points, PC1 a quarter period after PC0,
with the transition of the sinusoid at that frequency. A setup path runs from PC0 rising through an enable
arc to the second stage's setup on PC1 rising. A hold path runs from PC0 falling through a disable arc, as
the first stage's output leaves, to the hold on the same edge of PC1. tests/test_stapath.py requires a
slack of at least zero on every path, on every slice at both corners and both frequencies, and fails on any
OpenSTA warning other than the known "missing fall_transition" of the disable arcs.

.. list-table::
   :header-rows: 1

   * - Slice
     - Corner
     - Setup slack at 13.56 MHz (ns)
     - Hold slack at 13.56 MHz (ns)
     - Setup slack at 100 MHz (ns)
     - Hold slack at 100 MHz (ns)
   * - js_ecrl_xor2
     - tt
     - 16.25
     - 20.60
     - 2.139
     - 2.377
   * - js_ecrl_xor2
     - ss
     - 17.28
     - 19.66
     - 2.168
     - 2.113
   * - js_ecrl_xor2_iso
     - tt
     - 16.26
     - 20.03
     - 2.144
     - 2.397
   * - js_ecrl_xor2_iso
     - ss
     - 17.29
     - 19.70
     - 2.181
     - 2.189
   * - js_pfal_xor2
     - tt
     - 3.642
     - 3.828
     - 0.327
     - 0.592
   * - js_pfal_xor2
     - ss
     - 3.600
     - 3.853
     - 0.364
     - 0.694
   * - js_pfal_xor2_iso
     - tt
     - 3.643
     - 3.827
     - 0.328
     - 0.591
   * - js_pfal_xor2_iso
     - ss
     - 3.602
     - 3.851
     - 0.287
     - 0.692

With the libraries of commit 02f8f5e the same netlists showed a hold violation of 7.59 ns on js_ecrl_xor2
at tt and 13.56 MHz (8.75 ns on js_ecrl_xor2_iso), from the hold of B, and setup violations of 8.9 to 20.6
ns on every PFAL path, from the output capacitance of 2418.7 fF on the first stage. The pipe benches work at
every point of these two corners with VBN at 0 V.

Library views
-------------

signoff's liberty check fails on two items that a slice cannot pass. OpenSTA warns "missing
fall_transition" on every disable arc, because an ECRL output stalls near abs(Vtp) and has no fall
transition. With each slice modelled as an ff clocked by PC, its completeness item asks only for 'PC rise to
Y fall, PC rise to Y_N fall', arcs from PC to the output that stays low, which has no edge to time.
tests/test_library_views.py stands in for both on the committed libraries of tt and ss
(lib/jouleslice_tt_1p20V_27C.lib and lib/jouleslice_ss_1p08V_125C.lib), read with the Liberty reader
(jouleslice.libertyreader). The cell list, the legal states and the grid come from the cell table (cells/cells.toml, read by
jouleslice.cells). The reading with Yosys is left to signoff's liberty check, and the pin capacitances to its
arcs check.

- The library holds the cells of the cell table, each with the pins of its entry. The inputs are input
  pins, and the outputs of a logic slice are output pins, three-state with "!PC".
- Every logic slice has, for each of its four legal states, one three_state_enable arc from PC (positive
  unate, cell_rise and rise_transition) and one three_state_disable arc (negative unate, cell_fall only) on
  the state's true output, one internal_power group from PC (rise_power and fall_power) on the same output,
  and no arc of that state on the false output. No arc names a state that is not legal.
- Every logic slice holds one ff clocked on PC, and PC is a clock pin. Every rail has one setup_rising
  group (rise_constraint) and one hold_rising group (fall_constraint), related to PC, each with one figure
  for each of the four PC transitions of the search.
- Every table of an arc is on the full grid of 7 transitions by 6 loads, and every delay and transition is
  positive.
- js_tap has its seven pins, all inputs, and no arcs or power groups.
- OpenSTA reads the cells and prints one "missing fall_transition" warning at the line of each disable arc,
  four for each logic slice, and nothing else.

Each rule has a case just past it, on an edited copy of the tt library (a disable arc removed or doubled, an
enable arc on the false output, a rise_transition removed, a fall_transition added, no internal power, a
grid point moved, a delay of 0 where 1e-6 passes, a negative transition, an arc in an illegal state, an
input as an output, the tap left out or with an output pin, a library cut short, a rail without its hold, a
setup on the fall, PC no clock, the ff clocked on another pin). For OpenSTA the cases are one more warning
and one fewer, a fifth disable arc, a library it cannot read, and OpenSTA missing from the PATH. OpenSTA
reads the negative fall_power values (the energy returned to PC) without a warning.

The tests run with ``python3 -m pytest -q tests/test_crosscheck.py tests/test_library_views.py``. The
cross-check tests run ngspice twice on the netlist of js_ecrl_xor2 written for them in
tests/cases/crosscheck, once for the energy and once for the delays. tests/cases/crosscheck/point holds
that netlist characterised at 2.5 ns and 5 fF.
