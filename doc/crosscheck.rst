Cross-checks of the characterised figures
=========================================

signoff reads our Liberty with OpenSTA and Yosys, and its arcs check compares the pin capacitances (A, A_N,
B, B_N and PC) of the two ECRL slices with the charge over swing of ngspice runs of its own. It does not
check the energy per power-clock cycle or the three-state output capacitance, and its arcs check cannot
simulate our enable and disable arcs, because our vectors mark every PC-low step as not judged.

For the two PFAL slices (js_pfal_xor2 and js_pfal_xor2_iso) signoff compares no pin capacitance at all. Its
arcs check takes a pin capacitance only from an input change between two logic steps at which ngspice shows
every output within 10% of a rail. Every input of our vectors changes in a PC-low step. There the previously
true output of a PFAL slice still holds 0.18 V at tt (15% of 1.20 V) and 0.14 to 0.15 V at ss (about 13.5%
of 1.08 V), while the ECRL outputs fall to 0 V. signoff's report therefore lists those pins as "not
simulated, since no allowed input sequence shows them". Our checks of the PFAL pins stand in for the 'tool:'
row ``notsimulated:arcs:js_pfal_xor2*/capacitance`` in signoff/pending.

We check these figures against calculations and simulations of our own.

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
     - js_ecrl_xor2
     - the small-signal capacitance of Y with PC low
   * - Enable delay, rise transition and disable delay
     - js_ecrl_xor2, js_pfal_xor2
     - a second transient deck
   * - PC input capacitance
     - js_pfal_xor2, js_pfal_xor2_iso
     - a hand calculation of the wells, the wiring and the devices that PC charges
   * - Data-pin capacitance (A, A_N, B, B_N)
     - js_pfal_xor2, js_pfal_xor2_iso
     - small-signal runs with PC low

``python3 -m jouleslice.crosscheck --corner tt`` reads the data files in build/char/tt and the netlists in
build/extracted, takes each slice's fixture (the well junctions on PC) from signoff/jouleslice.toml, and
prints every figure beside its reference. It runs ngspice once for the energy, once for each slice whose
delays or PC capacitance it checks, and once more for the data pins of each PFAL slice. It exits with status
1 when a figure is outside its tolerance, or when a check cannot run because a data file, netlist or fixture
is missing or garbled. The decks and logs stay in build/crosscheck/tt. ``--corner ss`` does the same at ss.

The numbers below come from one run of ``python3 -m jouleslice.crosscheck --corner tt`` and ``--corner ss``
on commit a9772a5, with the full-grid data files that ``python3 -m jouleslice.characterise`` wrote in
build/char, the extracted netlists in build/extracted, ngspice-45 and the kit's PSP103 models. The two
corners together took about 25 s of one thread. js_ecrl_xor2 of that commit had 0.30 um tree NMOS. It has 0.60 um
trees since the pipe benches (doc/sizing.rst), and the figures below are not updated for it. Every
``make`` still runs the cross-check and stops when a figure leaves its tolerance.

The committed libraries themselves are checked by tests/test_library_views.py, which is described at the end.

Energy per cycle
----------------

The energy point is state A=1 B=0, whose true output is Y, with 5 fF on each output and PC transitions of
10 ns and 25 ns. A characterisation of the two points alone (``--transitions-ns 10,25 --loads-ff 5``) gives
the same figures as the full grid.

Equation 1 gives 2 (RC/t_r) C V^2 per cycle for an RC circuit driven by linear ramps of t_r much longer
than RC. At tt, with C = 8.20 fF on Y, R = 7.44 kohm for the charging PMOS with PC at 1.20 V and t_r equal to the
edge time (T/0.5903), it gives 0.085 fJ at 10 ns and 0.034 fJ at 25 ns. The characterised cycle energy is
2.83 fJ and 2.22 fJ, and its slope against 1/T is 10.2 fJ ns against 0.85 fJ ns from the equation. A
constant R therefore describes only a few percent of the energy, and neither a point nor the slope between
two points can be judged with it.

Most of the energy is the threshold loss that Scaling Trends in Adiabatic Logic lists beside the adiabatic
loss ("Sources of Energy Dissipation"). The PMOS does not conduct until PC is about abs(Vtp) = 0.46 V above
Y, so Y catches up with PC in a step, and on the falling edge the PMOS turns off with Y still near abs(Vtp).
C Vtp^2 is 1.7 fJ with our C. Near threshold R follows (V_GS - V_th)^-1 (Scaling Trends, "Technology"), so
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
     - 1.922 fF
     - 1.922 fF
   * - Device capacitances on Y and n1
     - 1.282 fF
     - 1.265 fF
   * - C of Y
     - 8.204 fF
     - 8.188 fF
   * - Capacitors and devices on PC directly
     - 1.085 fF
     - 1.093 fF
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
     - 12.50 kohm

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 10 10

   * - Figure at tt
     - Hand
     - Characterised
     - Ratio
     - Tolerance
   * - Energy, rising half, 10 ns (fJ)
     - 13.891
     - 13.579
     - 0.978
     - 15%
   * - Energy, rising half, 25 ns (fJ)
     - 13.441
     - 13.161
     - 0.979
     - 15%
   * - Energy, falling half, 10 ns (fJ)
     - -11.108
     - -10.744
     - 0.967
     - 15%
   * - Energy, falling half, 25 ns (fJ)
     - -11.285
     - -10.938
     - 0.969
     - 15%
   * - Energy, cycle, 10 ns (fJ)
     - 2.783
     - 2.835
     - 1.019
     - 15%
   * - Energy, cycle, 25 ns (fJ)
     - 2.156
     - 2.223
     - 1.031
     - 15%
   * - Slope of cycle energy against 1/T, 10 to 25 ns (fJ ns)
     - 10.439
     - 10.185
     - 0.976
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
     - 12.039
     - 11.893
     - 0.988
     - 15%
   * - Energy, rising half, 25 ns (fJ)
     - 11.526
     - 11.326
     - 0.983
     - 15%
   * - Energy, falling half, 10 ns (fJ)
     - -8.917
     - -8.625
     - 0.967
     - 15%
   * - Energy, falling half, 25 ns (fJ)
     - -9.124
     - -8.857
     - 0.971
     - 15%
   * - Energy, cycle, 10 ns (fJ)
     - 3.122
     - 3.267
     - 1.047
     - 15%
   * - Energy, cycle, 25 ns (fJ)
     - 2.402
     - 2.469
     - 1.028
     - 15%
   * - Slope of cycle energy against 1/T, 10 to 25 ns (fJ ns)
     - 11.995
     - 13.307
     - 1.109
     - 20%

The rising and falling halves are mostly stored energy, so they rest on the capacitance sums. The hand
values take every capacitance at a single bias, and n1 follows Y only up to about V(A) - Vtn, so they come
out 1 to 3.5% high. A swapped pair of halves changes the sign of both, and a factor of two is far outside
15%. The cycle energy and the slope are mostly threshold loss, which the table gives directly. What the
circuit leaves out is the level that Y starts from (the input edges before the evaluation pull Y about
10 mV below 0 V, which costs about 0.1 fJ), the capacitance that changes over the swing, and the
capacitance between Y and PC. The cycle energy is within 4% at tt and 5% at ss, and the slope within 3% at
tt and 11% at ss, which sets 15% and 20%.

To see what the check catches, a bench like the characteriser's but without the fixture was run with edges
of T instead of T/0.5903 (the transition time taken for the edge time). Against the hand values without the
fixture (2.760 fJ and 2.146 fJ) it draws 1.21 and 1.16 times as much, with 1.39 times the slope, and fails.
With edges of T/0.5903^2 the slope is 0.78 times the hand slope and fails too, while the cycle energies
(0.87 and 0.90 times) stay inside.

Output capacitance
------------------

With PC low and the inputs at a legal state, Y is set to 13 DC levels from 0 V to the supply, and the
capacitance is the imaginary part of the admittance of Y at 10 MHz divided by 2 pi f. The mean over the
swing is the charge over swing. The real part is left out. When Y is false its tree holds it to VSS. When Y
is true the PMOS on Y conducts into PC above about 0.5 V, and above about 0.9 V its drain junction is
forward-biased into the NWell on PC (0.09 S at 1.20 V). A charge measured with a full-swing ramp would
therefore be mostly conduction. The characteriser ramps Y over the first tenth of the supply only, and the
library keeps the least value over the four states.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - State
     - Y at tt (fF)
     - Y at ss (fF)
   * - A=0 B=0
     - 2.654
     - 2.595
   * - A=0 B=1
     - 3.267
     - 3.322
   * - A=1 B=0
     - 3.271
     - 3.324
   * - A=1 B=1
     - 2.654
     - 2.594
   * - Characterised
     - 3.801
     - 3.870

The states in which Y is true carry the tree node behind the device that A or B holds on. The data file
holds one value and does not say for which state, so the figure must lie between 0.8 times the least and
1.2 times the greatest of the four. A factor of two falls outside from every state. The characterised
figure is 1.16 times the greatest at both corners. It is the capacitance near 0 V, where the small-signal
value at tt is 3.81 fF in the states with Y true, and the capacitance falls to 2.33 fF at the supply.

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
     - a warm-up cycle and the four states in turn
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
     - 0.6463
     - 0.6331
     - 0.980
     - 0.9929
     - 0.9840
     - 0.991
   * - js_ecrl_xor2 rise transition
     - 1.0955
     - 1.1331
     - 1.034
     - 0.9843
     - 1.0041
     - 1.020
   * - js_ecrl_xor2 disable delay
     - 0.2732
     - 0.2724
     - 0.997
     - 0.5834
     - 0.5830
     - 0.999
   * - js_pfal_xor2 enable delay
     - 0.2942
     - 0.2899
     - 0.985
     - 0.5264
     - 0.5273
     - 1.002
   * - js_pfal_xor2 rise transition
     - 2.5087
     - 2.5117
     - 1.001
     - 2.5243
     - 2.5270
     - 1.001
   * - js_pfal_xor2 disable delay
     - 0.1752
     - 0.1749
     - 0.999
     - 0.3156
     - 0.3150
     - 0.998

The delays agree within 2% and the transitions within 4%, which sets a tolerance of 10% for both. The enable
delay is 1.7 to 2.4 times the disable delay in both cells at both corners, so a rise delay reported as the
fall delay, or the other way round, fails, and so does a factor of two. A delay taken from the 50% point of
the wrong PC edge is off by a hold or a wait, and one taken from the middle of an edge of T instead of
T/0.5903 is off by 0.87 ns. The rise transition of js_pfal_xor2 follows PC, so an edge time mixed up with
the transition time shows there as a ratio of 0.59 or 1.69.

PC input capacitance of the PFAL slices
---------------------------------------

The characteriser ramps PC from 0 V to the supply with the outputs unloaded and the inputs at a legal
state, holds it, and divides the charge drawn from PC by the swing. The library keeps the mean over the
four states.

Charge that goes into capacitances depends only on where each node starts and ends, so the hand calculation
follows PC from 0 V to the supply through operating points, one DC sweep of 24 steps for each legal state.
A DC sweep starts each point from the one before, which keeps the PFAL latch on the side that its tree sets.
Separate operating points can let it settle on the other side. The parts are these.

1. Wells. The fixture of each slice is the kit's junction model (ddnwpsub, or isolbox around the isolated
   PWell) sized from the drawn layout. jouleslice.wells gives its small-signal capacitance at any PC level
   from the kit's junction parameters (pc_load_farads), and its integral from 0 V to the supply is the
   charge, with VBN and VSS at 0 V. The well resistance only delays that charge.
2. Nodes with PC. A node of the slice that rises by more than a tenth of the supply in the sweep is charged
   from PC. These are the true output and the tree node behind the device that the inputs hold on (m1 or
   m2). The false output stays at VSS.
3. Wiring. Every extracted capacitor from a node with PC to one without takes the difference of their
   swings. Those on PC itself (PC wiring) are listed apart from those on the other nodes (slice wiring). A
   capacitor between two nodes with PC only moves charge inside the slice and is left out.
4. Devices. The charge into each device terminal on a node with PC is integrated along the sweep from the
   op capacitances (the intrinsic matrix, the overlaps and the junctions), with drain and source traded as
   in the energy check.

What the sum leaves out is the current from PC to VSS while the outputs settle, and the change of the well
junctions with temperature, which jouleslice.wells does not model.

.. list-table::
   :header-rows: 1
   :widths: 20 8 10 10 10 10 10 12 10

   * - Cell (fF, mean of the states)
     - Corner
     - Wells
     - PC wiring
     - Slice wiring
     - Devices
     - Hand
     - Characterised
     - Ratio
   * - js_pfal_xor2
     - tt
     - 7.642
     - 1.617
     - 2.208
     - 2.745
     - 14.212
     - 14.091
     - 0.992
   * - js_pfal_xor2_iso
     - tt
     - 45.335
     - 2.641
     - 2.069
     - 2.745
     - 52.791
     - 52.672
     - 0.998
   * - js_pfal_xor2
     - ss
     - 7.748
     - 1.611
     - 2.197
     - 2.745
     - 14.301
     - 14.500
     - 1.014
   * - js_pfal_xor2_iso
     - ss
     - 45.970
     - 2.635
     - 2.058
     - 2.745
     - 53.407
     - 54.620
     - 1.023

Over the four states the hand figures at tt spread by 0.27 fF for js_pfal_xor2 and 0.37 fF for
js_pfal_xor2_iso, as the characterised ones do (14.07 to 14.34 fF against 13.95 to 14.22 fF for
js_pfal_xor2, for example). The check compares the means, which the Liberty keeps. At ss the characterised
figures are 1.4% and 2.3% above the hand values, because the junction capacitance grows at 125 C. The
tolerance is 10%. Without the wells the figure would be 0.46 of the hand value for js_pfal_xor2 and 0.14
for js_pfal_xor2_iso, and a factor of two fails in both.

Data-pin capacitance of the PFAL slices
---------------------------------------

The characteriser ramps each data pin from 0 V to the supply with PC and VBN at 0 V, in each legal state
that ends with the pin high, and divides the charge drawn from the pin by the swing. For an XOR2 these are
two states for each pin (A in A=1 B=1 and A=1 B=0, for example), and the library keeps the mean of the two.

We take the same charge from small-signal runs. In each of those states the pin's DC level is set to 13
points from 0 V to the supply, with an AC source of 1 V on that pin alone (``alter @vX[acmag]``), the
other inputs at the levels of the state, and PC and VBN at 0 V. At each point the capacitance is
-imag(i)/(2 pi f) of the pin's source at 10 MHz. Its integral over the swing by trapezoids, divided by the
swing, is the charge over swing, and the mean over the states is compared with the characterised mean. The
fixture sits on PC as in the characterisation, and the outputs are left free.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 8 12 12 8

   * - Pin (fF, mean of the states)
     - Second run, tt
     - Characterised, tt
     - Ratio, tt
     - Second run, ss
     - Characterised, ss
     - Ratio, ss
   * - js_pfal_xor2 A
     - 2.086
     - 2.088
     - 1.001
     - 2.045
     - 2.048
     - 1.001
   * - js_pfal_xor2 A_N
     - 2.746
     - 2.754
     - 1.003
     - 2.708
     - 2.716
     - 1.003
   * - js_pfal_xor2 B
     - 1.816
     - 1.820
     - 1.002
     - 1.793
     - 1.795
     - 1.001
   * - js_pfal_xor2 B_N
     - 1.266
     - 1.270
     - 1.003
     - 1.243
     - 1.245
     - 1.001
   * - js_pfal_xor2_iso A
     - 2.087
     - 2.089
     - 1.001
     - 2.047
     - 2.049
     - 1.001
   * - js_pfal_xor2_iso A_N
     - 2.751
     - 2.758
     - 1.003
     - 2.712
     - 2.720
     - 1.003
   * - js_pfal_xor2_iso B
     - 1.817
     - 1.821
     - 1.002
     - 1.795
     - 1.797
     - 1.001
   * - js_pfal_xor2_iso B_N
     - 1.273
     - 1.277
     - 1.003
     - 1.250
     - 1.252
     - 1.001

A data pin drives only gates of the tree, so the charge that the ramp draws is capacitive and the two
methods agree within 0.3% at both corners. The tolerance is 10%, as for the PC capacitance. The four pins of
a slice differ from each other by at least 14% (A and B), so two pins swapped fail, and so does a factor of
two.

Library views
-------------

signoff's liberty check fails on two items that a slice cannot pass. OpenSTA warns "missing
fall_transition" on every disable arc, because an ECRL output stalls near abs(Vtp) and has no fall
transition. Its completeness item asks for data arcs from A, A_N, B and B_N and for a PC arc to the output
that stays low. tests/test_library_views.py stands in for both on the committed libraries of tt and ss
(lib/jouleslice_tt_1p20V_27C.lib and lib/jouleslice_ss_1p08V_125C.lib), read with jouleslice.liberty's
reader. The cell list, the legal states and the grid come from the cell table (cells/cells.toml, read by
jouleslice.cells). The reading with Yosys is left to signoff's liberty check, and the pin capacitances to its
arcs check and to the cross-checks above.

- The library holds the cells of the cell table, each with the pins of its entry. The inputs are input
  pins, and the outputs of a logic slice are output pins, three-state with "!PC".
- Every logic slice has, for each of its four legal states, one three_state_enable arc from PC (positive
  unate, cell_rise and rise_transition) and one three_state_disable arc (negative unate, cell_fall only) on
  the state's true output, one internal_power group from PC (rise_power and fall_power) on the same output,
  and no arc of that state on the false output. No arc names a state that is not legal.
- Every table is on the full grid of 7 transitions by 6 loads, and every delay and transition is positive.
- js_tap has its seven pins, all inputs, and no arcs or power groups.
- OpenSTA reads the cells and prints one "missing fall_transition" warning at the line of each disable arc,
  four for each logic slice, and nothing else.

Each rule has a case just past it, on an edited copy of the tt library (a disable arc removed or doubled, an
enable arc on the false output, a rise_transition removed, a fall_transition added, no internal power, a
grid point moved, a delay of 0 where 1e-6 passes, a negative transition, an arc in an illegal state, an
input as an output, the tap left out or with an output pin, a library cut short). For OpenSTA the cases are
one more warning and one fewer, a fifth disable arc, a library it cannot read, and OpenSTA missing from the
PATH. OpenSTA reads the negative fall_power values (the energy returned to PC) without a warning.

The tests run with ``python3 -m pytest -q tests/test_crosscheck.py tests/test_library_views.py``. The
cross-check tests run ngspice three times on the netlist of js_ecrl_xor2 written for them in
tests/cases/crosscheck: once for the energy, once for the delays and the PC sweep, and once for the data
pins. tests/cases/crosscheck/point holds that netlist characterised at 2.5 ns and 5 fF.
