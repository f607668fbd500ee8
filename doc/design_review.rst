Design review
=============

This table follows each finding of the design review of the first plan (R1 to R10), each case of the
second review of the plan (S1 to S3), each weakness that our own probes found (P1 and P2), each finding of the
review of the plan's changes after the first landing (F1 to F5), each finding of the review of the first
landing itself (L1 to L7), each failure that the pipe benches and an independent four-phase bench found
(B1 and B2), each finding of the review of the changes after the second landing (G1 to G5) and each
survivor of the random fault draw at the third review (D1 to D3) into the project. For every one it gives the failing case, its
severity, the fix or the reason there is none, and the test or run that covers it. Where that test or run
does not exist yet, the row of signoff/pending that stands for it is named instead.

Severity is high where a shipped view or figure would be wrong, medium where a check would fail or pass
for the wrong reason, and low where only the budget or the report is affected.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test, run or pending row
   * - R1
     - With PC held high a PFAL slice is a latch. When A flips, the tree from PC cannot overturn the latch
       NMOS, so a logic check that changes inputs with PC high fails on a working slice.
     - medium
     - The logic check uses our own vectors. Inputs are set in a PC-low step marked ``?``, which is not
       judged, and the next step raises PC and is judged. No data arc is characterised with PC high.
     - The vectors are written once under [library] in signoff/jouleslice.toml, tests/test_signoff_config.py
       holds them equal to the legal states of the cell table, and signoff's logic check passes every logic
       slice with them at tt and ss. signoff's demand for data arcs stands as the 'tool:' row
       ``jouleslice:liberty:*/complete``.
   * - R2
     - An ECRL output discharges only through its PMOS when PC falls, which turns off near abs(Vtp). No 10%
       or 20% slew threshold is reached, and the output keeps 35 to 45% of the supply.
     - high
     - Y and Y_N are three-state with ``three_state : "!PC"``. The Verilog model gives z while PC is low,
       the PC fall is a disable arc measured to 50%, and the output capacitance is measured with the driver
       off. The leftover level is a bench figure.
     - tests/test_verilog.py checks z with PC low. The Liberty of both corners has the enable and disable
       arcs, and tests/test_library_views.py holds them in the committed libraries. OpenSTA's warning on the
       missing slew of the disable arcs stands as the 'tool:' row ``jouleslice:liberty:*/opensta``. The pipe
       benches print the leftover level (``leftover_pct_13m56`` and ``_100m``, doc/benches.rst).
   * - R3
     - A sinusoidal PC is at 85% of its peak at the edges of the hold quarter, so a 90% true-rail bound over
       the whole quarter cannot be met.
     - medium
     - The true rail is judged at the PC crest and the false rail over the whole hold quarter.
     - The spec rows ``*_true_rail_*`` and ``*_false_rail_*`` in signoff/jouleslice.limits.toml, judged by
       signoff on the pipe benches of the four XOR2 slices (doc/benches.rst). The rows of the INV and AND2
       slices stand as ``jouleslice:spec:*`` rows with their cells.
   * - R4
     - The pipe bench drove B from the phase after the slice's own, so no tree conducted during evaluation
       and both outputs rose.
     - high
     - Every operand pair comes from a source on the phase before its slice's own.
     - Two [[fault]] patches move the middle slice's B pair of pipe_ecrl_xor2, and signoff's faults check
       requires the row ecrl_xor2_errors_13m56 to go from pass to fail. r4_wait_source puts it on PC2, the
       phase after the slice's own, as the review found it, and is caught (7 to 9 errors at each of the
       four points run before it was added: tt at -40 and 27 C, ss at -40 and 125 C). r4_late_source puts it on PC1, a quarter late, and is not caught. With 0.60 um trees
       js_ecrl_xor2 still evaluates correctly with the late operand at every point, and only its energy
       shows it (3.56 fJ against 2.13 fJ at tt, 27 C, 13.56 MHz). The miss stands as
       ``jouleslice:faults:r4_late_source``.
   * - R5
     - A and A_N of an inner stage meet Y and Y_N of the stage below by abutment in Metal2, so a swap of
       those rails cannot be drawn without shorting Y to Y_N.
     - medium
     - The swapped_rails fault swaps B and B_N of one inner slice, whose operand drops cross on Metal4 and
       Metal5.
     - The [[fault]] swapped_rails crosses bit 2 of stage 4 of array_demo in the array description, and
       signoff's faults check sees array_errors_typical fail (doc/array.rst).
   * - R6
     - Four arrays at twelve corner points and thousands of single-point characterisation runs would take
       CI past 60 minutes.
     - low
     - One demonstrator array at VBN = 0, VBN swept only in pipe benches, both frequencies in one deck, one
       ngspice process per cell and corner, and a fixed subset of the study in CI.
     - doc/ci_budget.rst holds the CPU-minutes of each make target from this landing.
   * - R7
     - PC charges every NWell, and in an _iso slice the nBuLay and isolated PWell junctions too, through
       well resistance of the order of kilohms. Magic's extraction carries neither.
     - high
     - Benches add the kit's junction models sized from the drawn wells, behind a resistance from the
       drawn ties and the well sheet resistance.
     - jouleslice/wells.py sizes the kit's junction models from the drawn wells of a slice and writes
       them behind their resistances. tests/test_wells.py compares the PC load capacitance it gives for
       js_ecrl_xor2_iso (55.2 fF at 0 V) with a hand calculation from the drawn areas and the kit's
       junction parameters, and with an AC simulation of the written lines. Every pipe bench places those
       lines beside each slice, and prints the PC load (pc_load_ff). The well sheet resistance, which the
       kit does not give, stands as ``unbuilt:check:well_sheet_resistance``.
   * - R8
     - nBuLay that reaches a side edge is 0.30 um from a neighbour's N+Activ where NBL.e needs 1.00 um.
     - medium
     - nBuLay stays 0.75 um and N+Activ 0.25 um inside the left and right edges of every slice.
     - signoff's drc of array_abut, which puts every cell beside every other in both orders and above every
       other, the isolated slices among them. The template's own rule checker went when that array was
       signed off.
   * - R9
     - signoff's arcs check counts energy from the supplies, while a slice draws its energy through PC, an
       input.
     - medium
     - signoff simulates no energy of a slice, which the 'tool:' row ``jouleslice:arcs:*/run`` records.
       Our own cross-check stands in.
     - ``python3 -m jouleslice.crosscheck``, run by ``make lib``, compares the energy per cycle of
       js_ecrl_xor2, and its rising and falling halves, with a hand calculation from the extracted
       capacitances and the circuit of equation 1 of Energy-Efficient Adiabatic Circuits (doc/crosscheck.rst).
   * - R10
     - An ECRL stage moved a quarter early can still latch correct data at some corners, so a check of the
       final checksum alone misses wrong_phase.
     - medium
     - The array bench judges the outputs of every stage at that stage's own PC crest.
     - The [[fault]] wrong_phase puts stage 5 of array_demo on PC0, and signoff's faults check sees
       array_errors_typical fail. The moved stage rises through its designed wait quarter; at its judging
       crest its true rail sits within millivolts of half the supply, so the crest check alone would not
       decide it (doc/array.rst).
   * - S1
     - A model of the form ``Y = PC ? A^B : z`` goes to z when its own PC falls, while the next stage is
       still evaluating on the phase after. The next stage then reads z and gives x, and the x runs down the
       pipeline. Vectors that change inputs only with PC low pass all the same.
     - high
     - The model captures its inputs as PC rises and holds them while PC is high, through input withdrawal
       to (0, 0) and through any later change, and gives z when PC falls. An illegal pair at the rising edge
       gives x until PC falls.
     - tests/test_verilog.py runs a four-phase pipeline of the model and checks every stage at its own PC
       crest, and shows that the plain model fails the same check. tests/test_array.py simulates the
       generated Verilog of array_demo with Icarus on four phases against the checksum of sixteen words, and
       shows that a crossed bit and a stage on the phase before its own fail it.
   * - S2
     - The characteriser runs on the extracted netlist, which carries no well junction. Liberty's PC
       capacitance and energy per PC cycle then leave out the wells that PC charges, and signoff's
       re-simulation of the same netlist agrees with them.
     - high
     - The characteriser places each slice's well junctions, as jouleslice.wells writes them, beside the
       extracted netlist, so Liberty's PC capacitance and energy include the wells. signoff's re-simulation
       takes the same lines as each cell's fixture, and its PC capacitance then agrees with ours.
     - tests/test_fixtures.py holds the fixtures equal to jouleslice.wells. signoff's arcs check compares the
       PC capacitance of every slice (of the PFAL slices since their clamp NMOS, L3). ``python3 -m
       jouleslice.pipe check`` compares the energy of pipe_ecrl_xor2 with the characteriser's pipeline
       bench at the pipe's PC transition and load (B2).
   * - S3
     - Twelve random cycles hold at most eleven of the sixteen ordered input transitions of a two-input
       slice. The output of a chain of three AND2 slices is 1 with probability 1/16, so it never rises in
       (15/16)^12, or 46%, of the seeds. Energy of the static cell follows the number of output toggles and
       so depends on the seed.
     - medium
     - The pipe and kit benches drive the middle slice with a fixed closed sequence holding each of the
       sixteen ordered transitions once, after a warm-up cycle, and energy is averaged over those sixteen
       cycles.
     - tests/test_pipe.py reads the sources of every committed pipe deck, computes the first slice's output
       from them and checks that the middle slice sees each of the sixteen ordered transitions once. The
       pipe and kit benches average energy over those sixteen cycles.
   * - P1
     - In the schematic sizing study of js_pfal_xor2 the output that was true in the last evaluation keeps
       about abs(Vtp) after recovery, and the tree lifts the new true output only to its gate voltage less a
       threshold. At ss and -40 C the false rail reached 21% of the supply at 13.56 MHz, and at ss, 100 MHz
       with 2 fF on the outputs it stayed between 16% and 19% for every width set tried.
     - high
     - None yet. Wider devices do not help, because the limit is a threshold and not a resistance. Forward
       bias on VBN is no remedy on paper (F2). The pass against latch ratio, the order of devices in the
       tree, or removing the residue before evaluation are the remedies to simulate.
     - The PFAL rows of the specification stand as ``jouleslice:spec:pfal_xor2_*`` and
       ``jouleslice:spec:pfal_xor2_iso_*``, with this finding in their reasons.
   * - P2
     - signoff's logic deck raised PC in 85 ps by default. The charge left on the last true output then won
       the latch of a PFAL slice over its tree, and the slice kept its old state at tt and ss. A power-clock
       edge takes 2.95 ns or more, and the library starts at 0.3 ns.
     - medium
     - The logic deck drives its edges with a two-hundredth of its step, so every logic slice is given a step
       of 200 ns, which makes the PC transition 1 ns, inside the library's range. The circuit is unchanged.
     - signoff's logic items of js_pfal_xor2 and js_pfal_xor2_iso at tt and ss, which pass.
   * - F1
     - Both simulation faults were to be judged on array_errors, which also holds ss at 100 MHz and -40 C,
       where a PFAL stage fails today. A fault counts only when it turns a passing row into a failing one, so
       neither could ever be caught.
     - high
     - The specification adds the row array_errors_typical (tt, 27 C, VBN 0), the one point where every
       slice kind works, and both faults name it.
     - The locked limits hold the row, the array bench measures it on the extracted array_demo, and the
       [[fault]] entries wrong_phase and swapped_rails name it.
   * - F2
     - Forward VBN was named as a PFAL remedy. All NMOS of an isolated slice share one PWell, and at +0.30 V
       the latch NMOS (source at VSS) gains about 8 times its current at 27 C while the pass NMOS (source on
       the rising output) gains about 1.2 times, so the residue wins more often. The plain slice has no VBN.
     - high
     - The remedy is the pass against latch ratio or removing the residue before evaluation, and +0.30 V is
       simulated before anything relies on it.
     - ``jouleslice:spec:pfal_xor2_*`` and ``jouleslice:spec:pfal_xor2_iso_*``, whose reasons say so.
   * - F3
     - The CI list held no fault re-runs and no setup and hold runs, and counted twelve pipe decks a kind
       where both frequencies share one deck.
     - medium
     - The faults re-run one point each, the constraint runs cover the two operating transitions and the
       ends of the index, and the list counts both.
     - doc/ci_budget.rst, which names what is measured and what is not built yet.
   * - F4
     - If the array bench took each stage's judging crest from the array description, the wrong_phase patch
       would move the judging instant with the stage, and the moved stage would pass.
     - medium
     - Stage k is judged at the crest of PC(k mod 4) from its index, never from the description, and must
       stay low through its designed wait quarter.
     - jouleslice.arraybench takes each judging instant from the stage's index, and tests/test_arraybench.py
       shows that a description with one stage moved gives the same instants. The [[fault]] wrong_phase
       is caught.
   * - F5
     - In the kit_xor2 chain the middle cell's A arrives about 140 ps after its B, so the four transitions
       where both inputs change glitch, about 10.5 fJ a cycle against about 5.3 fJ with aligned inputs. The
       static baseline and every break-even frequency could move by up to a factor of two.
     - medium
     - B of the middle kit cell arrives through an identical sg13g2_xor2_1, and the glitch energy of the
       unaligned chain is a figure of its own.
     - benches/kit_xor2.sp holds the aligned chain and an unaligned one, and prints the glitch energy of
       the unaligned middle cell (glitch_fj_13m56 and _100m). At tt and 27 C it is 1.27 fJ beside 5.74 fJ
       for the aligned cell, a difference of 22% (doc/pipe_results.rst), so the skew of this chain moves
       the baseline far less than the review's estimate.
   * - L1
     - The specification's limits were our own file, and the locked copy differs from it. Its corners carry no
       Liberty and it adds array_errors_typical, so signoff's lock check failed on the first landing.
     - medium
     - The locked file is copied in unchanged, and each corner's Liberty moves to a [[corner]] entry of the
       same name in signoff/jouleslice.toml.
     - signoff's lock items pass (``make signoff`` on commit b3cc3d4, beside the specification's lock). The
       new row array_errors_typical is measured by the array bench since the arrays landed.
   * - L2
     - Our tests checked again what signoff judges. tests/test_isolation.py checked nmosi.b, nmosi.c and
       nmosi.d, which the kit's DRC deck runs inside signoff's drc. tests/test_library_views.py read the
       libraries with Yosys and checked pin capacitances, which signoff's liberty and arcs checks do, and the
       cross-check compared the PC capacitance of every slice, which signoff's arcs check compares for the
       ECRL slices.
     - low
     - Those checks are removed. What remains stands in for a 'tool:' row or covers what signoff does not
       judge: the OpenSTA read with exactly the listed warnings, energy per cycle, the disable delay, the
       three-state output capacitance and the one tie per 50 um2 of isolated PWell. The pin capacitances of
       the PFAL slices stayed until signoff could compare them (L3).
     - signoff's drc, liberty and arcs items. tests/test_isolation.py keeps the tie-area note with a case
       just past its limit.
   * - L3
     - signoff's arcs check compares no pin capacitance of the PFAL slices. It takes a pin capacitance only
       from an input change between two logic steps at which every output is within 10% of a rail, and in
       each PC-low step of our vectors the PFAL slice's old true output still holds 0.18 V at tt (15% of the
       supply) and 0.14 to 0.15 V at ss, while the ECRL outputs fall to 0 V.
     - medium
     - The cross-check kept the PC capacitance of the PFAL slices against the hand calculation, and their
       data-pin capacitances against small-signal runs of our own, under a 'tool:' row. The clamp NMOS of
       B1 take the old true output to 0 V in the PC-low step, so signoff's arcs check now compares every pin
       of the PFAL slices, and the cross-check's own comparisons and the row are removed.
     - signoff's arcs items js_pfal_xor2*/CORNER/capacitance/PIN pass at tt and ss in ``make signoff`` on
       commit fe23a01's tree.
   * - L4
     - The list of cells was written in eight places, the transition and load grid in three, the legal input
       states in three, and the edge share and hold timing in two, with six more cells coming.
     - medium
     - Each cell has one entry in cells/cells.toml, which both Python environments and the Makefile read
       through jouleslice/cells.py. Every other list is derived from it, and signoff/jouleslice.toml writes
       its shared values once under [library].
     - tests/test_cells.py (both environments, make, and a garbled or missing entry of each kind) and
       tests/test_signoff_config.py.
   * - L5
     - Layout rule values were copied as numbers into parts.py, devices.py, isolation.py and the slice files.
     - low
     - The layout reads each rule by name from the kit's sg13g2_tech.json, as the kit's PCells do.
     - tests/test_rules.py. A KLayout XOR of every layer of every slice, drawn before and after the change,
       was empty.
   * - L6
     - jouleslice.liberty imported jouleslice.verilog, which imported jouleslice.specify, which imported
       jouleslice.liberty.
     - low
     - The cell table holds what the three shared. jouleslice.verilog writes models and imports neither of
       the others, and jouleslice.specify writes the timed models from the typical Liberty.
     - ``make views`` runs python3 -m jouleslice.specify. tests/test_verilog.py and tests/test_specify.py.
   * - L7
     - The README said that INV, AND2, end and fill slices exist, named a tests/fixtures/ folder that does not
       exist, and its repository table left out benches/ and several layout modules.
     - low
     - The README lists the five built slices, names the planned ones as open rows of signoff/pending, and
       its repository table follows the tree.
     - None beyond reading the README against the tree.
   * - B1
     - The PFAL slices kept the previous cycle's state at ss and -40 C at both frequencies, at ss and 27 or
       125 C at 100 MHz and at tt and -40 C at 100 MHz, also in a first stage fed by ideal sources. The old true output kept 0.30 to 0.46 V after
       the recovery, because its PMOS stops near its threshold, and the pass pair lifts the new true output
       only to a threshold below its gates, so the latch resolved towards the old state. No width of pass,
       latch or PMOS devices fixed it.
     - high
     - Two clamp NMOS (MN9, MN10) tie the B-level node of the tree that is off PC to VSS, so both outputs
       are at 0 V when PC starts to rise and the new false output is held at VSS while the true one follows
       PC. The slices are redrawn with them, which also lowers their energy at tt, 27 C (js_pfal_xor2 from
       1.07 to 0.84 fJ at 13.56 MHz).
     - The pipe benches in ``make signoff`` on commit fe23a01's tree (doc/pipe_results.rst): every row of
       both PFAL slices passes at every point that prints figures. The points at 125 C with VBN +0.30 V
       print none and stand as ``jouleslice:spec:pfal_xor2_iso_*``.
   * - B2
     - The Liberty's energy per PC cycle came from a bench that held the inputs through the whole cycle,
       and an independent four-phase bench drew 1.2 to 4.3 times that figure at tt, 27 C. With the inputs
       held, a PFAL output recovers through its tree as well as its PMOS, and an ECRL output is never
       disturbed by its operands leaving.
     - high
     - The Liberty's internal power comes from a pipeline bench whose inputs arrive with the phase before
       (rising about the start of PC's rise) and are withdrawn during the hold, with each state entered
       once flipping and once keeping its output. The held-input bench stays as the characteriser's own
       circuit, which the hand calculation checks. A PFAL slice behind a live next slice draws less than
       behind a capacitor, because the next slice returns charge to it, so for the PFAL slices the
       Liberty's energy is an upper bound inside a pipeline (doc/crosscheck.rst).
     - ``python3 -m jouleslice.pipe check``: pipe_ecrl_xor2 at tt, 27 C, 13.56 MHz draws 2.125 fJ, and the
       pipeline bench at the same PC transition and load 2.249 fJ, inside the 10% tolerance. For
       js_pfal_xor2 the same point gives 0.84 fJ against 1.56 fJ.
   * - G1
     - Since the clamp NMOS every PFAL output sits on a DC path of two conducting NMOS in every legal state,
       so the characteriser's charge over a ramp and its hold read conduction. The libraries gave Y and Y_N
       of both PFAL slices 2418.7 fF at tt and 1489 fF at ss, and two PFAL stages timed by OpenSTA with those
       libraries showed setup violations of 8.9 to 20.6 ns.
     - high
     - The characteriser measures each output small-signal with PC low, the imaginary part of its
       admittance at 10 MHz at three levels over the first tenth of the supply. Every output is held
       between 0.5 and 2 times its extracted net, and Y of js_pfal_xor2 at tt is measured again by a
       triangle transient whose two halves cancel the conduction.
     - ``python3 -m jouleslice.outputcap`` in ``make`` on the characterisation of commit 8bf9b68: every
       output lies 1.08 to 1.17 times its net, and the triangle gives 3.98 fF against 4.06 fF
       (doc/crosscheck.rst, "Output capacitance"). tests/test_outputcap.py.
   * - G2
     - The B and B_N hold of js_ecrl_xor2 at the 13.56 MHz transition was 26.2 ns at tt (27.4 ns in the _iso
       slice), while the pipeline withdraws B 18.44 ns after PC's 50% point. A hold run failed on the next
       cycle's enable delay, pushed by the residue it inherited, against a reference withdrawn half an edge
       later than the pipeline does. OpenSTA showed a hold violation of 7.59 ns on two ECRL stages.
     - high
     - A search moves its pair only in the cycles where the pair takes a new value and judges only those.
       A hold search starts from the pipeline's withdrawal, a quarter period after PC's 50%, and from the
       bench's own one edge after it only where the slice fails at the pipeline's (the ECRL slices at ss,
       0.3 ns). The second simulation runs on each kind's largest constraint as well.
     - ``python3 -m jouleslice.constraints --check`` in ``make`` on commit 8bf9b68. tests/test_constraints.py
       holds every setup and hold of the committed libraries at both operating transitions inside the
       quarter period, and tests/test_stapath.py times two stages of every kind in OpenSTA at both corners
       and frequencies with no violation (doc/crosscheck.rst, "Two stages in OpenSTA").
   * - G3
     - In a PFAL INV and in the AND2's parallel pair every device of the new false output is off, so its
       residue floats on the output. Schematic chains at ss, -40 C, 100 MHz gave 6 of 10 wrong outputs for
       the INV. The plan also gave the ECRL INV the PFAL orientation.
     - high
     - The PFAL INV and AND2 clamp their outputs to VSS through the inputs that make each false, and the
       INV's orientation is given for each kind.
     - The INV and AND2 slices are not built: ``jouleslice:spec:pfal_inv_*``, ``jouleslice:spec:pfal_and2_*``
       and ``unbuilt:cell:js_pfal_inv``, ``unbuilt:cell:js_pfal_and2`` in signoff/pending.
   * - G4
     - E = E0 + 2 R C^2 V^2 / t_r fixes only R C^2, so C, R and 1/(16 RC) had no defined value (297, 440 or
       938 MHz for js_ecrl_xor2 by the choice of C), and two thirds of the _iso kinds' extra slope comes from
       the well branch.
     - high
     - C is the measured charge per volt on the output net, R = a / (2 C^2 V^2), the well branch is a term
       of its own, and a break-even above 100 MHz is confirmed by a pipe run there.
     - The study is not written: ``unbuilt:study:rc_fit`` and ``unbuilt:study:breakeven`` in
       signoff/pending.
   * - G5
     - Retention as a share of the schematic saving goes negative at real points (js_ecrl_xor2_iso at ss,
       -40 C, 100 MHz saves 21% as a schematic and loses 30% extracted) and has no bound near break-even.
     - medium
     - The study reports both savings, E_schematic / E_extracted and the energy that extraction adds, split
       into wiring and wells.
     - The study is not written: ``unbuilt:study:energy`` in signoff/pending.
   * - D1
     - MN2 or MN5 of js_ecrl_xor2_iso drawn at 0.30 um in schematic and layout alike. LVS matches and every
       pipe row holds, and no check of ours simulates the characterisation of js_ecrl_xor2_iso.
     - medium
     - The cell table's sizing gives each role's width for each kind, and jouleslice.sizes holds every
       schematic device and every drawn gate of the built GDS to it before sign-off.
     - tests/test_sizes.py applies the narrow_tree fault (MN2 at 0.30 um in both views), which is caught in
       both. ``make`` runs the check into build/checks/layout.txt.
   * - D2
     - One substrate-tie contact of js_pfal_xor2's VSS rail left out. The extracted netlists are unchanged
       and the kit's DRC passes.
     - low
     - jouleslice.ties counts the contacts under both rails of every built cell against the grid points
       where the template's tie holds one.
     - tests/test_ties.py applies the missing_tie fault, which is caught. ``make`` runs the check into
       build/checks/layout.txt.
   * - D3
     - The NWell sheet resistance of jouleslice.wells halved. Only energies move, and no row bounds energy.
     - low
     - The PWell figure is read from the kit's Magic extraction rules, and both figures of jouleslice.wells
       are held to it (the NWell to the kit's NWell figure once the kit gives one).
     - tests/test_wells.py applies the halved_nwell fault, which is caught. The value itself has no source
       for the NWell: ``unbuilt:check:well_sheet_resistance`` in signoff/pending.
