Pipe benches
============

The pipe benches show each XOR2 slice working in the four-phase pipeline it is made for, on the extracted
netlists, at both corners and at -40, 27 and 125 C. The kit_xor2 bench runs the kit's sg13g2_xor2_1 in the
same chain with the same data, so the energy of a slice can be read beside that of a static gate. signoff
runs every bench at every point of the locked spec rows (``signoff run signoff/jouleslice.toml``), and the
rows judge the figures that the benches print.

``python3 -m jouleslice.pipe write`` writes the five decks in benches/ from the cell table and from each
slice's fixture in signoff/jouleslice.toml. tests/test_pipe.py holds the committed decks equal to its output.

The array bench, which runs the whole 8-stage demonstrator in the same way, is described with the arrays in
doc/array.rst.

The pipe circuit
----------------

Four slices of one kind form a chain. Slice 0 runs on PC0, slice 1 (the middle slice, which is judged) on
PC1, slice 2 on PC2, and slice 3 on PC3 as the load of slice 2. The output pair of each slice is the A pair
of the next, so the middle slice is loaded by the A inputs of slice 2 exactly as in a pipeline.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Source
     - Waveform
   * - VPC0 to VPC3
     - sinusoids from 0 V to vdd, PC(k) a quarter of a period behind PC(k-1); PC0 has its trough at t = 0
   * - a0, a0_n, b0, b0_n
     - the operands of slice 0, from PC3
   * - b1, b1_n
     - the B operand of the middle slice, from PC0
   * - b2, b2_n and b3, b3_n
     - the B operands of slices 2 and 3, from PC1 and PC2
   * - Vvbn
     - the corner's VBN (the row's ``vbn`` for the _iso slices, 0 V otherwise)

Every operand pair comes from the phase before its slice's own, shaped as a slice output is: in each cycle
the rail whose bit is 1 follows that phase and the other rail stays at 0 V. The bits change at the troughs of
that phase, where both rails are at 0 V, with a ramp of 1/32 of a period. The operands therefore rise during
the wait quarter of their slice, are high while it evaluates, and fall during its hold quarter.

The middle slice is the only load of VPC1, so the energy drawn from VPC1 is that of the middle slice. The B
operands on PC1 and PC2 are behavioural sources that read the phase voltage and draw nothing from it.

Each slice is placed inside a wrapper subcircuit that adds the well junctions of its [[cell]] fixture (the
NWell junction, or for an _iso slice the isolbox junctions of nBuLay and the isolated PWell, each behind its
well resistance). jouleslice.wells writes these lines from the drawn layout, and tests/test_fixtures.py
holds the fixture equal to its output. Magic's extraction carries neither the junctions nor the well
resistance, so without them the PC load of an _iso slice would be about a third of its real value.

The sequence
------------

The middle slice sees one warm-up cycle and then 16 judged cycles. Its (A, B) states in the judged cycles
form a de Bruijn sequence of order 2 over the four states, and the warm-up state is the last of them, so the
16 transitions from one cycle to the next are the 16 ordered pairs of states, each exactly once.

.. list-table::
   :header-rows: 1

   * - Cycle
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
     - 16
   * - A
     - 1
     - 0
     - 0
     - 0
     - 0
     - 1
     - 0
     - 1
     - 0
     - 0
     - 1
     - 0
     - 1
     - 1
     - 1
     - 1
     - 1
   * - B
     - 1
     - 0
     - 0
     - 1
     - 0
     - 0
     - 0
     - 1
     - 1
     - 1
     - 0
     - 1
     - 1
     - 0
     - 0
     - 1
     - 1

The A pair of the middle slice is the output of slice 0. The B operand of slices 0, 2 and 3 alternates
between 0 and 1 from cycle to cycle, and the A operand of slice 0 is the XOR of that bit with the A that the
middle slice must see. tests/test_pipe.py reads the sources of every committed deck, computes the output of
slice 0 from them, and checks that the middle slice's inputs run through all 16 transitions.

Both frequencies run in one deck. The first transient runs at 13.56 MHz, then ``alterparam freq=1e8`` and
``reset`` give the second at 100 MHz. Each runs 17.25 periods, to the PC1 trough after the last judged
cycle, with a time step of at most 1/400 of a period.

Figures
-------

The deck prints its measurements (each rail of the middle slice at its PC crest, over its hold quarter and
at the trough that ends the cycle, the energy and the rising-half charge of VPC1, the supply, and the number
of time points of each transient). signoff then runs the bench's post command,
``python3 -m jouleslice.pipe figures BENCH``, which reads the log and prints the figures of the locked rows.
It fails when a measurement is missing, printed twice, not a finite number, or marked as failed by ngspice.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - errors_13m56, errors_100m
     - the number of judged cycles in which, at the crest of PC1, the rail that the XOR of the intended
       operands makes true is not above vdd/2, or the other rail is not below vdd/2
   * - true_rail_pct_13m56, _100m
     - the lowest true rail at the crest of PC1 over the 16 judged cycles, in % of vdd
   * - false_rail_pct_13m56, _100m
     - the highest false rail over the hold quarter (a quarter of a period centred on the crest) over the
       16 judged cycles, in % of vdd
   * - leftover_pct_13m56, _100m
     - the highest level of either output rail at the PC1 trough that ends each judged cycle, in % of vdd
       (the charge that recovery leaves behind, which a PMOS stops returning near its threshold)
   * - energy_fj_13m56, _100m
     - the energy drawn from VPC1 from the PC1 trough that ends the warm-up cycle to the trough 16 periods
       later, divided by 16
   * - pc_load_ff
     - the mean charge that VPC1 delivers from trough to crest at 13.56 MHz, divided by vdd

The true rail is judged at the crest because a sinusoid is only at 85% of its peak at the edges of the hold
quarter. The crest of the middle slice in cycle c lies at (c + 3/4) periods.

The kit chain
-------------

kit_xor2 holds two chains of four extracted sg13g2_xor2_1 on the same data as the pipe benches, with one new
operand word each cycle at a quarter into the cycle and 100 ps edges. In the aligned chain the middle cell
(on its own supply, Vddm) takes A from the first cell and B through an identical sg13g2_xor2_1 whose other
input is low, so both inputs arrive one gate delay after the sources. In the unaligned chain the middle cell
(on Vddu) takes B straight from its source, so A arrives a gate delay after B and the middle cell glitches on
the four transitions in which both inputs change.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - energy_fj_13m56, _100m
     - the energy drawn from Vddm over the 16 judged cycles, divided by 16; leakage over the whole cycle is
       included
   * - glitch_fj_13m56, _100m
     - the energy per cycle of the unaligned middle cell minus that of the aligned one
   * - delay_ps
     - the mean delay at 13.56 MHz of the aligned middle cell from the vdd/2 crossing of the input that
       changes to the vdd/2 crossing of its output, over the eight transitions that change one input only

signoff reports a bench figure only as the value of a spec row. The locked limits therefore give each kind's
energies and PC load, and the kit cell's energies and delay, a row without bounds (``stretch = true``) at
tt, 27 C and VBN 0, and form each kind's saving against sg13g2_xor2_1 as a goal, the kit cell's energy over
the slice's at the same frequency. Our config adds rows without bounds that run the kit chain at -40 and
125 C as well, for doc/pipe_results.rst.

Checks of the benches
---------------------

Three deliberate test bugs, each a [[fault]] patch that signoff plants in a copy of the project, must turn
the row ecrl_xor2_errors_13m56 from pass to fail. It is the one errors row that the clean slices pass at
every point.

.. list-table::
   :header-rows: 1
   :widths: 25 50 25

   * - Patch
     - Change
     - Caught
   * - r4_wait_source
     - the middle slice's B pair from PC2, the phase after its own, so the operand is in its wait quarter
       while the slice evaluates
     - yes
   * - r4_late_source
     - the middle slice's B pair from PC1, a quarter late, its bits changing at the PC1 troughs
     - no: with 0.60 um trees js_ecrl_xor2 evaluates correctly with the late operand at every point, and
       only its energy rises (3.56 fJ against 2.13 fJ at tt, 27 C, 13.56 MHz). With 0.30 um trees it gave
       3 errors at ss. The same patch on pipe_pfal_xor2, run at the six points of VBN 0 after the clamp
       NMOS were drawn, gave no error either (1.43 against 0.84 fJ at tt, 27 C, 13.56 MHz), because the
       late B pair still rises with PC1 and the tree resolves with it. The miss stands in signoff/pending.
   * - swapped_probes
     - the probes of Y and Y_N swapped at both frequencies
     - yes

``python3 -m jouleslice.pipe check`` (run by ``make`` before the sign-off) compares every figure of
pipe_ecrl_xor2 and kit_xor2 at tt, 27 C and 13.56 MHz with a second simulation of the same circuit at a
quarter of the time step, and the energy of pipe_ecrl_xor2 with the characteriser's pipeline bench, from
which the Liberty's energy comes. Its waveforms are written out and reduced in Python (trapezoidal integration of
the power and charge, interpolation at the crests, troughs and vdd/2 crossings, the largest sample over
each hold quarter), not by ngspice's measures.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Bench value
     - Second simulation
     - Tolerance
   * - pipe_ecrl_xor2
     - errors
     - 0
     - 0
     - equal
   * - pipe_ecrl_xor2
     - true / false rail (% of vdd)
     - 100.1 / 0.448
     - 100.1 / 0.449
     - 2 points
   * - pipe_ecrl_xor2
     - leftover (% of vdd)
     - 18.79
     - 18.79
     - 2 points
   * - pipe_ecrl_xor2
     - energy (fJ)
     - 2.125
     - 2.129
     - 10%
   * - pipe_ecrl_xor2
     - PC load (fF)
     - 16.19
     - 16.20
     - 10%
   * - pipe_ecrl_xor2
     - energy (fJ) against the characteriser's pipeline bench at 21.7662 ns and 2.45 fF
     - 2.125
     - 2.249
     - 10%
   * - kit_xor2
     - energy (fJ)
     - 5.737
     - 5.794
     - 10%
   * - kit_xor2
     - glitch energy (fJ)
     - 1.274
     - 1.212
     - 20%
   * - kit_xor2
     - delay (ps)
     - 104.4
     - 97.5
     - 10%

The numbers are those of ``make signoff`` on the tree of commit fe23a01. The energy row against the
characteriser's pipeline bench runs that bench at the PC transition of a 13.56 MHz sinusoid and with the mean
of the characterised A and A_N capacitance as its load, which is the load that the next slice puts on the
middle slice. It is the one point at which the Liberty's energy is set against a pipe bench, and
doc/crosscheck.rst says why the PFAL slices are not compared there. The kit's delay reads 7% above the second simulation, because the bench's largest step at
13.56 MHz (184 ps) is longer than the gate delay, and ngspice interpolates the crossings between coarser
points. A factor of two in any figure, or a rail judged
at the wrong instant, falls outside its tolerance.

js_ecrl_xor2_iso against a four-phase deck of its own
-----------------------------------------------------

A four-phase bench written apart from jouleslice.pipe, on the same extracted slices with the same fixtures and
no added load, agreed with the pipe benches within 2.5% at tt, 27 C and 13.56 MHz for js_ecrl_xor2,
js_pfal_xor2 and js_pfal_xor2_iso. For js_ecrl_xor2_iso it drew 2.72 fJ per cycle against the 2.47 fJ of
pipe_ecrl_xor2_iso. The pipe bench is the right one for the pipeline. Of the changes we tried, only the B
pair of the next slice moves the _iso slice alone, through the large coupling of its input pins, and with
that pair held at DC levels our deck draws 2.70 fJ. We did not have the other bench's deck, so this is the
closest of our cases and not a reading of that bench.

To find the cause we wrote two decks of our own, tests/cases/four_phase/ecrl_xor2_iso.sp and, as the
control, tests/cases/four_phase/ecrl_xor2.sp. Each places copies of the middle slice side by side, each on a
PC1 source of its own. Copy p is built as the pipe bench is, and each other copy changes one thing against
it. The power-clocks, the data and the energy window are those of the pipe benches (the energy drawn from the
copy's PC1 source from the trough at 1.25 periods to the one at 17.25 periods, divided by 16). Each slice
carries the fixture of signoff/jouleslice.toml, and tests/test_four_phase.py holds the decks equal to it. A
deck runs on one thread in a folder of its own that holds the kit's .spiceinit:

.. code-block:: console

   mkdir -p build/four_phase/ecrl_xor2_iso
   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/four_phase/ecrl_xor2_iso/
   cd build/four_phase/ecrl_xor2_iso
   PDK=ihp-sg13g2 ngspice -b ../../../tests/cases/four_phase/ecrl_xor2_iso.sp

The control runs the same way with ecrl_xor2. For each copy the deck prints its energy per cycle and the
lowest margin of the true rail over the false one around the PC1 crests. The margin was 1.17 V in each copy
of both decks, which means that every copy evaluated every cycle correctly. The pipe figures in the first row
come from the committed decks benches/pipe_ecrl_xor2.sp and benches/pipe_ecrl_xor2_iso.sp, run at tt and
27 C by ``jouleslice.pipecheck.run_own`` and read by ``jouleslice.pipefigures.figures``.

.. list-table::
   :header-rows: 1
   :widths: 8 56 18 18

   * - Copy
     - Change against the pipe bench
     - js_ecrl_xor2 (fJ)
     - js_ecrl_xor2_iso (fJ)
   * - pipe
     - none (the committed bench)
     - 2.125
     - 2.467
   * - p
     - none
     - 2.135
     - 2.478
   * - s
     - B of the middle slice from a second slice on PC0 instead of a source
     - 2.128
     - 2.457
   * - a
     - A of the middle slice from a source instead of the slice on PC0
     - 2.344
     - 2.755
   * - l
     - no load (the slices on PC2 and PC3 left out)
     - 1.654
     - 2.106
   * - r
     - A from a source and no load
     - 1.707
     - 2.148
   * - q
     - B of the next slice at 0 in every cycle (B_N on PC1, B at 0 V)
     - 2.140
     - 2.623
   * - z
     - B pair of the next slice held at DC levels (B at 0 V, B_N at vdd)
     - 2.191
     - 2.697
   * - pb
     - the middle slice without its well junctions
     - 2.125
     - 2.050
   * - pw
     - the NMOS bodies of the middle slice on the PWell node of its fixture, behind the 2.13 kOhm to VBN
     - none
     - 2.483

Copy p agrees with the pipe bench within 0.5% for both slices, so the deck and the bench hold the same
circuit.

The wells do not explain the difference. Their junctions cost js_ecrl_xor2_iso 0.43 fJ per cycle (p against
pb). They connect only to PC, VBN and VSS, and neither the operands nor the load can change that share.
Taking the NMOS bodies through the PWell resistance (pw) adds 0.2%.

The operands move both slices alike. A from a source instead of a live slice adds 10% to js_ecrl_xor2 and
11% to js_ecrl_xor2_iso (a). With that source made a trapezoid with the same quarters, or a sixteenth or an
eighth of a period late (points 1 to 3 of the decks), copy a reads 2.337, 2.465 and 2.623 fJ for
js_ecrl_xor2 and 2.764, 2.859 and 2.961 fJ for js_ecrl_xor2_iso. B from a live slice instead of the pipe
bench's source changes the energy by less than 1% (s), which shows that the source stands in well for a slice.

Without the next slice both slices draw less, by 23% and 15% (l). At none of the four points does an unloaded
copy come near the pipe figure of js_ecrl_xor2 (copy r reads 1.71 to 1.83 fJ).

Only the B pair of the next slice moves the _iso slice alone. With B at 0 in every cycle the middle slice
draws 5.9% more, and with the pair held at DC levels 8.9% more (2.70 fJ), while js_ecrl_xor2 moves by 0.2%
and 2.6%. The second case comes close to what the other bench showed. The extraction of js_ecrl_xor2_iso
couples its A and A_N pins to B and B_N by 601 aF (A to B), 381 aF (A_N to B) and 638 aF (A_N to B_N),
against 145, 157 and 154 aF in js_ecrl_xor2. Where a rail of the middle slice rises together with the B rail
it couples to, no charge flows through that coupling. Where the B rail stays still, the middle slice charges
it.

In the pipeline each operand of the next slice is a slice output on PC1. One rail of its B pair rises with
the middle slice's outputs in every cycle, as the pipe bench drives it, and no operand sits at a DC level.
The 2.47 fJ of pipe_ecrl_xor2_iso therefore stands, and jouleslice.pipe needs no change. Note that the
figure holds for the bench's data. With the next slice's B at 0 in every cycle the same slice draws 2.62 fJ,
so in a pipeline its energy per cycle depends on the neighbour's data by about 6%, where that of
js_ecrl_xor2 moves by 0.2%. The PFAL slices were not run in these decks.

Failures and the attempts made
------------------------------

The first sign-off run of the benches (on the slices of commit b20c579) found the ECRL slices failing at ss
and -40 C at 100 MHz, and js_ecrl_xor2_iso also with VBN at -0.60 V. In each case one judged cycle latched
the wrong state (true rail near 0 V, false rail at the PC crest). The rail that was false in the previous
cycle is left below VSS at the PC trough (-0.30 V in the first slice at ss, -40 C and 100 MHz, -0.44 V in
the middle _iso slice with VBN at -0.60 V). When that rail must become true, it is the gate of the PMOS that
charges the opposite rail, so that PMOS turns on early with 0.3 to 0.44 V of extra drive. The series pair of
0.30 um tree NMOS holds the new false rail low only until about 0.35 of the period after the trough, when the
operands already fall from their crest, and the wrong PMOS then pulls that rail up to PC.

A probe on copies of the extracted netlists with every tree NMOS widened (wiring and wells as drawn, the
junction areas and perimeters scaled with the width) gave:

.. list-table::
   :header-rows: 1

   * - Tree NMOS
     - js_ecrl_xor2
     - js_ecrl_xor2_iso
     - Energy at tt, 27 C (13.56 / 100 MHz)
   * - 0.30 um
     - 1 error at ss, -40 C, 100 MHz
     - errors at ss, -40 C with VBN -0.60 and 0 V, and at ss, 27 C with -0.60 V
     - 2.00 / 2.87 fJ, _iso 2.28 / 5.77 fJ
   * - 0.45 um
     - the three points run pass
     - 1 error at ss, -40 C, VBN -0.60 V, 100 MHz
     - 2.01 / 2.87 fJ
   * - 0.60 um
     - all six points pass
     - the 16 points that print figures pass (lowest margin: false rail 7.6% at ss, -40 C, VBN -0.60 V)
     - 2.05 / 2.96 fJ, _iso 2.40 / 6.03 fJ
   * - 0.90 um
     - the points run pass
     - the points run pass
     - 2.19 / 3.30 fJ, _iso 2.60 / 6.42 fJ

Both ECRL slices are now drawn with 0.60 um tree NMOS (doc/sizing.rst). js_ecrl_xor2_iso waited one step
longer, because with 0.60 um its characterisation at ss failed at one grid point (0.3 ns edge, 0.5 fF,
A=1 B=1). The input change in the wait couples its floating Y_N up to 0.115 V, above the 10% slew threshold,
so the rising transition had no 10% crossing to start from. The characteriser now takes the transition of
such an output as twice its time from 50% to 90%, as for a raised-cosine edge, and counts the points where
it does so in the data file. This is one point of js_ecrl_xor2_iso at ss, where the rule gives 0.26 ns; the
same output at the same point, entered from the state A=0 B=0 (starting at 0.077 V), rises in 0.43 ns. Over
the 1,343 arc points of the characterisation where both times are measured, twice the 50-90% time lies
between 0.40 and 1.64 times the 10-90% time, so the rule is no bound either way. In the sign-off run named in
doc/pipe_results.rst the redrawn slice passes every row at every point that prints figures. Its energy at
tt, 27 C and VBN 0 rose from 2.28 to 2.47 fJ at 13.56 MHz and from 5.77 to 6.11 fJ at 100 MHz.

The PFAL slices, as first drawn with ten devices, kept the previous cycle's state at ss and -40 C at both
frequencies, at ss and 27 C and ss and 125 C at 100 MHz, and at tt and -40 C at 100 MHz. The old true output
still held 0.30 to 0.35 V at the trough at 13.56 MHz and 0.40 to 0.46 V at 100 MHz, because its PMOS stops
conducting near its threshold during recovery and nothing else discharges it. As PC rises, the pass pair
carries the new true output up with PC to only about 0.45 V, where the pass NMOS work as source followers a
threshold below their gates. The new false output is the old true one, and it floats at its residue. With
both outputs near 0.45 V when PC reaches about 0.9 V, the latch resolves towards the old state. A wider pass
NMOS does not raise the follower's limit. A probe tried wider pass NMOS (0.45 to 1.2 um), longer latch NMOS
(0.20 and 0.26 um), a 0.60 um latch NMOS and 0.60 um PMOS, alone and together, and none passed ss, -40 C at
100 MHz (8 errors in every variant). The best, 1.2 um pass NMOS with 0.20 um latch NMOS, cost 2.69 / 3.70 fJ
at tt, 27 C against 1.07 / 1.92 fJ.

The fix removes the residue before the evaluation. Two NMOS (MN9 and MN10) tie the B-level node of the tree
that is not connected to PC to VSS: m1 through a device gated by B_N, m2 through one gated by B. Each output
is then connected through its A-level device either to PC or to VSS, so while the operands arrive (PC still
near 0 V) both outputs are pulled to 0 V, and during the evaluation the new false output is held at VSS while
the new true one follows PC. A probe on edited netlists (the two devices added without wiring) compared
this with a full pull-down tree of six NMOS, as in ECRL. Both passed every point tried (ss at -40 and 27 C,
tt at 27 C), and at tt, 27 C and 13.56 MHz the two devices drew 0.83 fJ, the pull-down tree 1.07 fJ
and the ten-device slice 1.07 fJ. In the
sign-off run of the redrawn slices (doc/pipe_results.rst), js_pfal_xor2 passes every row at every point,
and js_pfal_xor2_iso at every point that prints figures, with false rails of at most 0.42% of the supply.
At tt, 27 C (VBN 0) the energy fell from 1.07 to 0.84 fJ at 13.56 MHz and from 1.92 to 1.32 fJ at 100 MHz
for js_pfal_xor2, and from 1.55 to 1.32 fJ and 5.18 to 4.57 fJ for js_pfal_xor2_iso, because the charge
that the residue held is now released while PC is still low instead of being fought by the latch. The probe
also ran VBN at -0.60, 0 and +0.30 V on the clamped js_pfal_xor2_iso at -40 and 27 C. Forward bias did not
help the ten-device slice on paper, because all NMOS share the isolated PWell and the latch NMOS gains more
than the pass NMOS whose source rides on the output. With the clamps every VBN passes, and +0.30 V costs
energy (1.41 against 1.32 fJ at tt, 27 C and 13.56 MHz).

At 125 C with VBN at +0.30 V no _iso bench prints a figure. When PC falls below about 0.03 V, the isolated
PWell is forward-biased by about 0.27 V over nBuLay, and ngspice's time step collapses (about 4e-18 s per
point at 4.73 ns into the 13.56 MHz run of the ECRL slice, while the PFAL slice stalls through its 13.56 MHz
run and stopped with 'timestep too small' at its PWell node in the 100 MHz one). The kit's isolbox model alone, driven the same way, shows it. Of its junctions only
dincaparea_mod, the junction capacitance, fails, and with its sidewall capacitance set to zero the run
completes. The same happens at 100 C. Gear integration (``.options method=gear``, also with maxord=2) let
the 13.56 MHz transient of pipe_pfal_xor2_iso finish but not its 100 MHz one, and not the 13.56 MHz one of
pipe_ecrl_xor2_iso; a 1e12 ohm shunt on every node changed nothing. Each transient of the benches stops after
8,000 time points, so these points fail in a few minutes with "stopped at its limit" and not after signoff's
30-minute time-out, and a run whose 13.56 MHz transient stopped there quits before the 100 MHz one. They stay
in signoff/pending. A normal run takes 6,908 points at tt and 27 C, and at most
7,050 at any point that prints figures in the sign-off run of commit 244cec3. The limit was 10,000 before
the arrays landed, and it was cut to 8,000 to hold CI inside its hour on two cores (doc/ci_budget.rst).

Results
-------

.. include:: pipe_results.rst
