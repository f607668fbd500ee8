Arrays
======

Slices tile by abutment, and jouleslice proves it on two generated arrays. array_demo is the demonstrator,
an 8-stage, 4-bit datapath that folds an input word and eight operand words into their longitudinal
checksum. array_abut places every cell beside every other in both orders and above every other, so that
the kit's DRC and LVS see each junction that a user's array can make. Both are cells of the sign-off, with
drc, lvs (VBN a net of its own), pex and lef, and each has a bench in place of logic.

The description
---------------

Each array has one description in ``jouleslice/array.py``, and three generators read it:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - View
     - Made by
     - From
   * - layout, build/gds/NAME.gds
     - ``layout/build.py NAME`` (layout/arrays.py)
     - the description, with an instance of each slice's own cell in R0 on the template pitch
   * - LVS netlist, build/netlist/NAME.spice
     - ``python3 -m jouleslice.array netlist NAME``
     - the description and the slices' xschem netlists, never the layout
   * - Verilog, cells/NAME/NAME.v
     - ``python3 -m jouleslice.array verilog NAME``
     - the description, instantiating the slice models

An array is a stack of rows, bottom row first. Every row starts with js_tap, whose phase Via3 joins the
row's PC bar to the Metal4 trunk of the row's phase, and the taps' trunks run through the whole stack, so
PC0 to PC3 and VBN are one net each. A slice placed exactly on top of a slice takes its A pair from the Y
pair below. A datapath stage names its cell, its phase and its operand word, and may cross the B and B_N
drops of a bit. The description refuses a cell that is not in the cell table, a stage that is no two-input
logic slice, a phase outside 0 to 3, a bit count other than four, two stages on one operand word (SPICE
reads names without case) and a placement where a pin of one row would land on another pin of the row
above. A stage on a legal but wrong phase is drawn, because the wrong_phase fault must build.

array_demo
----------

.. list-table::
   :header-rows: 1
   :widths: 10 30 10 50

   * - Stage
     - Cell
     - Phase
     - Operand word
   * - 0
     - js_ecrl_xor2
     - PC0
     - K0
   * - 1
     - js_ecrl_xor2_iso
     - PC1
     - K1
   * - 2
     - js_pfal_xor2
     - PC2
     - K2
   * - 3
     - js_pfal_xor2_iso
     - PC3
     - K3
   * - 4 to 7
     - the same four kinds again
     - PC0 to PC3
     - K4 to K7

A stage is one row of js_tap and four slices of one kind, 31.68 um wide and 12.60 um high, so the array is
31.68 um by 100.80 um (3193.3 um2). Stage k puts out the running word XORed with K(k), so the top row
delivers the checksum of the input word and the eight operand words. Each operand word arrives on eight
Metal5 buses over its row, one for each rail of each bit. Every B and B_N pin is reached by a drop, which is a
Via2 and Via3 stack on the pin inside its pin shape, a Metal4 stub up to the bus, and a Via4 on the bus of
the pin's rail. The Metal4 stubs of a row cross its buses, so a crossed bit only moves its two Via4 to the
other rail's bus, and the slices' own Metal2 is never touched.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 48

   * - Port
     - Direction
     - Layer
     - Where
   * - A0 to A3, A0_N to A3_N
     - input
     - Metal2
     - bottom edge, the A and A_N pins of stage 0
   * - Kk_i, Kk_i_N (stage k 0 to 7, bit i 0 to 3)
     - input
     - Metal5
     - right edge, the buses of stage k
   * - Y0 to Y3, Y0_N to Y3_N
     - three-state output
     - Metal2
     - top edge, the Y and Y_N pins of stage 7
   * - PC0 to PC3
     - input
     - Metal4
     - the trunks of the taps, x = 0.48, 1.44, 2.40 and 3.36 um, full height
   * - VBN
     - input
     - Metal4
     - the VBN trunk, x = 4.32 um, full height
   * - VSS
     - inout
     - Metal1
     - the half-rails between the rows and at the top and bottom edges

.. list-table:: Metal5 operand buses of one row
   :header-rows: 1
   :widths: 30 20 50

   * - Bus
     - Centre above the row's bottom edge (um)
     - Width
   * - Kk_0, Kk_0_N
     - 4.20, 5.04
     - 0.30 um, from the first drop to the right edge, 0.84 um pitch
   * - Kk_1, Kk_1_N
     - 5.88, 6.72
     - as above
   * - Kk_2, Kk_2_N
     - 7.56, 8.40
     - as above
   * - Kk_3, Kk_3_N
     - 9.24, 10.08
     - as above

The outputs of stage 0 are the nets S0_Y0 to S0_Y3 and S0_Y0_N to S0_Y3_N, and likewise for stages 1 to 6,
and the bench probes them there. The picture below is drawn from build/gds/array_demo.gds by ``make picture``
(layout/picture.py, with the kit's layer colours), stage 0 at the bottom. The isolated PWell rings mark the
_iso stages, and the horizontal lines that run to the right edge over each row are the Metal5 buses.

.. image:: array_demo.png
   :alt: layout of array_demo

array_abut
----------

array_abut is generated from the cell table, so every cell that is added joins it. A column of rows, each
js_tap and one cell, stacks the cells in the order of a de Bruijn sequence of order two, so each ordered
pair stands once one above the other, and a last row on top holds the same sequence side by side. Row k
is on phase k mod 4, which puts rows of different phases against each other as the demonstrator does.
With the five cells of today it is 27 rows and 169.92 um by 340.20 um, with 416 devices. Its bench,
abut_isolation, holds every phase trunk at 0 V and VBN at -0.60 V, so every isolated PWell is
reverse-biased, and its row bounds the current that flows to 500 pA. A short from VBN to VSS or to a phase
anywhere in the array draws microamperes or more, while the junctions leak less than 100 pA (Results, below).

The array bench
---------------

benches/array.sp is written by ``python3 -m jouleslice.arraybench write``. It runs the extracted array_demo
on four sinusoidal phases at 13.56 MHz with the well junctions of every slice placed on its row's phase, as
the pipe benches place them. The input word comes from sources shaped as slice outputs on PC3, and each
operand word from the phase before its stage's own. A warm-up word is followed by four judged words, drawn
from a fixed seed so that every slice sees each of its four input states, and the transient takes at most a
two-hundredth of a cycle a step. Both counts are cut below those of the pipe benches (sixteen cycles, a
four-hundredth of a cycle) to keep CI inside its hour on two cores (doc/ci_budget.rst). Stage k is judged for word c at
the crest of PC(k mod 4), c + k/4 + 1/2 cycles from the start, and must be low (both rails below half the
supply) through its designed wait quarter around c + k/4. Both instants come from the stage's index and
never from the description. A (stage, bit, word) is one error when its true rail is at or below half the
supply or its false rail at or above it at the crest, or when either rail reaches half the supply in the
wait quarter, and ``errors`` is their count. The post also prints crest_errors, wait_errors, the lowest
true rail and highest false rail at a crest, and the highest rail in a wait quarter, in % of vdd.

``python3 -m jouleslice.arraybench check``, which ``make signoff`` runs before the sign-off, runs the bench at
tt and 27 C and beside it a second simulation of the same circuit with half of the time step, whose
waveforms are written out and judged in Python rather than by ngspice's measures. The error counts must
agree exactly and the three levels within 2% of vdd.

Results
-------

The array bench gave no error at any point of array_errors and array_errors_typical in the sign-off run of a
clean clone of commit bc56eaa (the later commits change no circuit, layout or array bench). Levels are in %
of vdd.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 20 20 18

   * - Corner
     - T (C)
     - errors
     - lowest true rail at a crest
     - highest false rail at a crest
     - highest rail in a wait
   * - tt
     - -40
     - 0
     - 99.99
     - 0.28
     - 28.8
   * - tt
     - 27
     - 0
     - 99.99
     - 0.28
     - 26.8
   * - tt
     - 125
     - 0
     - 99.99
     - 0.05
     - 21.3
   * - ss
     - -40
     - 0
     - 99.98
     - 0.00
     - 38.4
   * - ss
     - 27
     - 0
     - 99.98
     - 0.00
     - 33.9
   * - ss
     - 125
     - 0
     - 99.98
     - 0.12
     - 28.0

The highest wait levels belong to the ECRL stages, whose outputs stall near abs(Vtp) as their phase falls
(doc/benches.rst). In the same run signoff's drc, lvs, pex and lef passed on both arrays. array_demo has 320
devices, 86 ports and 500.4 fF of extracted wiring, and array_abut 416 devices and 750.2 fF. The abutment
bench gave 0.14 pA at tt and 27 C and 78.9 pA at ss and 125 C. The check before the sign-off gave no error
in either simulation, a lowest true rail of 99.99% in both, a highest false rail of 0.28% in both and a
highest wait level of 26.8% against 27.0%.

Faults
------

Both faults patch the array description, so the layout, the netlist and the bench deck agree, and
``make array-fault-views`` rebuilds them in signoff's copy. Each is judged on array_errors_typical (tt,
27 C, VBN 0), the one point where every slice kind works.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Fault
     - Change
     - What the bench sees
   * - wrong_phase
     - stage 5 on PC0 instead of PC1
     - 16 errors, all of them stage 5 rising through its designed wait quarter (84.4% of vdd). At its
       judging crest PC0 falls through half the supply, and its lowest true rail there was 50.6%, so the
       crest check alone would have passed it.
   * - swapped_rails
     - B and B_N of bit 2 of stage 4 crossed
     - 16 errors, bit 2 of stages 4 to 7 in each of the four words, the complement of the checksum

Both were caught by signoff's faults check in the run named above.
