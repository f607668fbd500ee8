Design review
=============

This table follows each finding of the design review of the first plan (R1 to R10), each case of the
second review of the plan (S1 to S3) and each weakness that our own probes found (P1 and P2) into the
project. For every one it gives the failing case, its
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
     - The vectors of every logic slice are in signoff/jouleslice.toml, and signoff's logic check passes
       every logic slice with them at tt and ss. signoff's demand for data arcs stands as the 'tool:' row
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
       missing slew of the disable arcs stands as the 'tool:' row ``jouleslice:liberty:*/opensta``, and the
       leftover level as ``unbuilt:bench:pipe``.
   * - R3
     - A sinusoidal PC is at 85% of its peak at the edges of the hold quarter, so a 90% true-rail bound over
       the whole quarter cannot be met.
     - medium
     - The true rail is judged at the PC crest and the false rail over the whole hold quarter.
     - The spec rows ``*_true_rail_*`` and ``*_false_rail_*`` in signoff/jouleslice.limits.toml. Their
       benches stand as ``jouleslice:spec:*`` rows.
   * - R4
     - The pipe bench drove B from the phase after the slice's own, so no tree conducted during evaluation
       and both outputs rose.
     - high
     - Every operand pair comes from a source on the phase before its slice's own.
     - ``unbuilt:bench:r4_late_source`` (a bench test that moves one source a quarter late and must fail).
   * - R5
     - A and A_N of an inner stage meet Y and Y_N of the stage below by abutment in Metal2, so a swap of
       those rails cannot be drawn without shorting Y to Y_N.
     - medium
     - The swapped_rails fault swaps B and B_N of one inner slice, whose operand drops cross on Metal4 and
       Metal5.
     - ``unbuilt:fault:swapped_rails``.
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
       junction parameters, and with an AC simulation of the written lines. The benches that place those
       lines stand as ``unbuilt:bench:well_junctions``, and the well sheet resistance, which the kit does
       not give, as ``unbuilt:check:well_sheet_resistance``.
   * - R8
     - nBuLay that reaches a side edge is 0.30 um from a neighbour's N+Activ where NBL.e needs 1.00 um.
     - medium
     - nBuLay stays 0.75 um and N+Activ 0.25 um inside the left and right edges of every slice.
     - tests/test_template.py checks both margins, with a case just past each limit, and
       tests/test_isolation.py checks the drawn nBuLay, ring and ties of js_ecrl_xor2_iso against the
       template. signoff's drc passes on every central slice alone. DRC of the abutment array, which puts
       an isolated slice beside each other slice, stands as ``unbuilt:cell:array_abut``.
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
     - ``unbuilt:fault:wrong_phase``.
   * - S1
     - A model of the form ``Y = PC ? A^B : z`` goes to z when its own PC falls, while the next stage is
       still evaluating on the phase after. The next stage then reads z and gives x, and the x runs down the
       pipeline. Vectors that change inputs only with PC low pass all the same.
     - high
     - The model captures its inputs as PC rises and holds them while PC is high, through input withdrawal
       to (0, 0) and through any later change, and gives z when PC falls. An illegal pair at the rising edge
       gives x until PC falls.
     - tests/test_verilog.py runs a four-phase pipeline of the model and checks every stage at its own PC
       crest, and shows that the plain model fails the same check. The generated array Verilog against the
       checksum stands as ``unbuilt:cell:array_demo``.
   * - S2
     - The characteriser runs on the extracted netlist, which carries no well junction. Liberty's PC
       capacitance and energy per PC cycle then leave out the wells that PC charges, and signoff's
       re-simulation of the same netlist agrees with them.
     - high
     - The characteriser places each slice's well junctions, as jouleslice.wells writes them, beside the
       extracted netlist, so Liberty's PC capacitance and energy include the wells. signoff's re-simulation
       takes the same lines as each cell's fixture, and its PC capacitance then agrees with ours.
     - tests/test_fixtures.py holds the fixtures equal to jouleslice.wells, and signoff's arcs check compares
       the PC capacitance of every slice. The comparison with the pipe bench stands in ``unbuilt:bench:pipe``.
   * - S3
     - Twelve random cycles hold at most eleven of the sixteen ordered input transitions of a two-input
       slice. The output of a chain of three AND2 slices is 1 with probability 1/16, so it never rises in
       (15/16)^12, or 46%, of the seeds. Energy of the static cell follows the number of output toggles and
       so depends on the seed.
     - medium
     - The pipe and kit benches drive the middle slice with a fixed closed sequence holding each of the
       sixteen ordered transitions once, after a warm-up cycle, and energy is averaged over those sixteen
       cycles.
     - ``unbuilt:bench:transition_sequence``.
   * - P1
     - In the schematic sizing study of js_pfal_xor2 the output that was true in the last evaluation keeps
       about abs(Vtp) after recovery, and the tree lifts the new true output only to its gate voltage less a
       threshold. At ss and -40 C the false rail reached 21% of the supply at 13.56 MHz, and at ss, 100 MHz
       with 2 fF on the outputs it stayed between 16% and 19% for every width set tried.
     - high
     - None yet. Wider devices do not help, because the limit is a threshold and not a resistance. Forward
       bias on VBN lowers the NMOS threshold of js_pfal_xor2_iso and is the first remedy to simulate.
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
