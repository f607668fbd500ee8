Slice template
==============

Every slice of jouleslice is drawn on one template, so that slices tile by abutment into rows and rows stack
into arrays. A slice is 6.72 um wide and 12.60 um high and is placed in R0 only. Rows are stacked without
flipping, so each slice carries a VSS half-rail along its top edge and another along its bottom edge. Data
enters on Metal2 at the bottom edge and leaves on Metal2 at the top edge, so an output lands on the input of
the slice above. The power-clock PC and the bias VBN run through a row as Metal3 bars across every slice.

The numbers below live in ``layout/template.py``, and the rule values that the layout needs are read by rule
name from the kit's technology file (sg13g2_tech.json), as the kit's PCells do. Each margin names the rule it
keeps, and signoff's drc judges every margin on array_abut, where each cell stands beside and above every
other (doc/array.rst). A margin counts from the slice's outline inwards, and where a rule
sets a space between two neighbours each of them keeps half of it. The values were fixed from the floorplan
of js_pfal_xor2_iso, the largest slice, which is given in a section of its own below.

Grid and size
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Item
     - Value (um)
     - Note
   * - Grid in x
     - 0.48
     - Slice widths, pins and trunks lie on it.
   * - Grid in y
     - 0.42
     - Slice heights and bar centre lines lie on it.
   * - Shape grid
     - 0.005
     - Every shape edge lies on it.
   * - Bit pitch
     - 6.72
     - 14 steps of x. js_tap, js_end and js_fill may be narrower, in whole steps.
   * - Slice height
     - 12.60
     - 30 steps of y, the same for every slice.
   * - js_tap width
     - 4.80
     - 10 steps of x.

Rails, bars and trunks
----------------------

The VSS half-rails and the rail pSD run the full width and meet those of the neighbours, while the tie
Activ stops short of every edge. The two half-rails of a slice are joined inside it, because a LEF CLASS
BLOCK cell is judged on its own (each slice, js_tap included, joins them with a Metal1 strap 0.11 um inside
its left edge). Slices use Metal1 to Metal3 only, and Metal4 and Metal5 above logic slices are left to the
array.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Item
     - Value (um)
     - Note
   * - VSS half-rail, Metal1
     - 0 to 0.36
     - From the bottom edge, and the same from the top edge (12.24 to 12.60).
   * - Substrate tie, P+Activ
     - 0.105 to 0.405
     - From the top and bottom edges, and 0.105 inside the side edges (Act.b). Contacts every 0.48.
   * - Rail pSD
     - 0 to 0.435
     - From the top and bottom edges, full width (pSD.c1 over the tie).
   * - PC bar, Metal3
     - centre 10.50, width 0.60
     - Over the PMOS, whose shared source reaches it through a via stack.
   * - VBN bar, Metal3
     - centre 2.94, width 0.40
     - Low in the slice, over the place of the VBN tie of the isolated slices. The array's operand drops
       land on B and B_N below it.
   * - Trunks of js_tap, Metal4
     - width 0.60
     - Centres at x = 0.48 (PC0), 1.44 (PC1), 2.40 (PC2), 3.36 (PC3) and 4.32 (VBN), 0.36 apart (Mn.e).
       A trunk never runs on a shared rail.

The array generator joins a row's PC bar to its phase trunk with one Via3 over js_tap. js_tap joins the VBN
bar to the VBN trunk itself, so every row that holds a tap is strapped to VBN.

Ports
-----

A, A_N, B and B_N enter at the bottom edge, and Y and Y_N leave at the top edge at the x of A and A_N. B
sits between A and A_N, so the true and complement rails of a stage run 0.96 um apart all the way from one
slice's output to the next slice's gates. In the extracted js_ecrl_xor2 this cut the coupling between Y and
Y_N from 1.62 fF, with A and A_N on neighbouring tracks, to 0.70 fF.

.. list-table::
   :header-rows: 1
   :widths: 15 15 20 50

   * - Port
     - Layer
     - x (um)
     - Where
   * - A
     - Metal2
     - 1.92
     - bottom edge
   * - B
     - Metal2
     - 2.40
     - bottom edge
   * - A_N
     - Metal2
     - 2.88
     - bottom edge
   * - B_N
     - Metal2
     - 3.36
     - bottom edge
   * - Y
     - Metal2
     - 1.92
     - top edge
   * - Y_N
     - Metal2
     - 2.88
     - top edge
   * - PC, VBN
     - Metal3
     - full width
     - bars across the slice
   * - VSS
     - Metal1
     - full width
     - both half-rails

A data pin is 0.20 um wide, and its pin shape reaches 0.42 um into the slice from the edge. Each port is
labelled with text on its metal's text layer over a pin shape and the drawn metal, in the slice's top cell.
Apart from the pins, Metal2 stays 0.12 um clear of the top and bottom edges.

Wells and edge margins
----------------------

All slices of a row share one phase, but their wells still keep clear of the side edges. PC charges every
NWell junction each cycle through the well's resistance, so each slice draws only as much NWell as its PMOS
and its tie need, inside a zone near the top edge. The zone is lower than 3.0 um, so the process generates
no nBuLay from that NWell (SG13G2 Layout Rules, Section 4.2), and a slice without an isolated PWell has no
nBuLay at all. In js_ecrl_xor2 the NWell is 2.72 um2, against 16.5 um2 for a band across the whole slice.

.. list-table::
   :header-rows: 1
   :widths: 34 16 14 36

   * - Margin
     - Value (um)
     - Rule
     - Why
   * - NWell zone of the PMOS
     - 9.24 to 11.70
     - Section 4.2
     - 2.46 high, under the 2.99 at which the deck grows nBuLay from NWell.
   * - NWell from top and bottom edges
     - 0.90
     - NW.b1 (1.80)
     - Rows of different phase keep 1.80 between their NWells. NW.f (0.24) to the rail ties holds with 0.495.
   * - NWell from side edges
     - 0.31
     - NW.b (0.62), NW.d (0.31)
     - Two neighbours' NWells keep 0.62, and an NWell keeps 0.56 from a neighbour's N+Activ.
   * - nBuLay from top and bottom edges
     - 1.60
     - NBL.c (3.20), NBL.d (2.20)
     - 3.20 between nBuLay of two rows, and 2.50 from the NWell of the next row. NBL.e holds with 1.60.
   * - nBuLay from side edges
     - 0.75
     - NBL.b (1.50), NBL.f (0.50)
     - Two neighbours' nBuLay keep 1.50, and P+Activ needs no margin of its own.
   * - N+Activ from side edges
     - 0.25
     - NBL.e (1.00)
     - With nBuLay at 0.75 a neighbour's N+Activ is 1.00 away.
   * - N+Activ from top and bottom edges
     - 0.615
     - pSD.d (0.18)
     - Clear of the rail pSD. It also keeps NBL.e to the next row's nBuLay.
   * - NFET gate from top and bottom edges
     - 0.735
     - pSD.j (0.30)
     - Clear of the rail pSD.
   * - pSD off the rails, from side edges
     - 0.155
     - pSD.b (0.31), pSD.d (0.18)
     - Either a pSD reaches an edge over the same heights in every slice (the rails), or it keeps 0.155.
   * - Activ from edges
     - 0.105
     - Act.b (0.21)
     - Half the space, for Activ that does not continue into the neighbour.
   * - GatPoly from edges
     - 0.09
     - Gat.b (0.18)
     - Half the space.
   * - Metal1 from edges
     - 0.11
     - M1.e (0.22)
     - Half the space next to a wide line. The rails and the VSS strap are exempt.
   * - Metal2 to Metal4 from edges
     - 0.12
     - Mn.e (0.24)
     - Half the space next to a wide line. Pins, bars and trunks are exempt.

Isolated PWell
--------------

In the _iso slices every NMOS sits in one isolated PWell. nBuLay lies under it, and an unbroken ring of NWell
over nBuLay surrounds it. The ring's top side lies at the bottom of the NWell zone, where the NWell of the PMOS
overlaps it, so the ring and the PMOS share one NWell on PC. The numbers below give the largest active window
that the edge margins leave.

.. list-table::
   :header-rows: 1
   :widths: 34 20 14 32

   * - Item
     - Value (um)
     - Rule
     - Note
   * - Ring width, NWell over nBuLay
     - 0.85
     - nmosi.d (0.62)
     - nmosi.b less nmosi.c, so both bind at the same place. The top side is 0.85 too.
   * - NWell beyond nBuLay
     - 0.40
     - none
     - As the kit's isolbox PCell draws it.
   * - nBuLay enclosure of isolated Activ
     - 1.24
     - nmosi.b (1.24)
     - From nBuLay's edge to any isolated Activ, the VBN tie included.
   * - NWell space to isolated Activ
     - 0.39
     - nmosi.c (0.39)
     - From the ring's inner edge.
   * - nBuLay
     - x 0.75 to 5.97, y 1.60 to 10.09
     - NBL.b, NBL.c
     - 2.51 from the top edge.
   * - Ring NWell, outer edge
     - x 0.35 to 6.37, y 1.20 to 10.09
     - NW.b, NW.b1
     - Its top side runs from 9.24 to 10.09.
   * - Isolated PWell, the ring's hole
     - x 1.60 to 5.12, y 2.45 to 9.24
     - nmosi.d
     - 23.9 um2.
   * - Active window
     - x 1.99 to 4.73, y 2.84 to 8.85
     - nmosi.b, nmosi.c
     - 2.74 by 6.01.

Ties
----

Every slice ties its own wells, because LEF CLASS BLOCK cells are judged alone.

* The substrate is tied to VSS under both half-rails, with a contact on every point of the 0.48 um grid
  where one fits on the tie with its Activ enclosure (Cnt.c) and its spacing (Cnt.b). A missing contact
  changes neither the extracted netlist nor the kit's drc result, so jouleslice.ties counts the contacts
  under both rails of every built cell against the template before sign-off.
* The NWell of the PMOS is tied to PC by an N+ tie beside the PMOS, under the PC bar. In js_ecrl_xor2 it
  is 0.66 um long with two contacts.
* The isolated PWell is tied to VBN with at least one P+ tie for every 50 um2 (SG13G2 Layout Rules,
  Section 6.5, note 4). The PWell of 23.9 um2 needs one, placed low in the active window under the VBN bar.
* The isolation ring is tied to PC through the NWell of the PMOS, which overlaps its top side, and by
  two N+ ties of its own on that side.

The isolated PWell as drawn
---------------------------

Every _iso slice draws its isolated PWell with one generator, ``isolated_pwell`` in ``layout/isolation.py``.
It takes nBuLay, the ring NWell and the hole from the boxes above, and adds the ties. The slice chooses only
where the ties sit, and places its NMOS inside the active window above the VBN tie.

.. list-table::
   :header-rows: 1
   :widths: 18 36 46

   * - Part
     - Drawn (um)
     - Note
   * - Ring ties
     - N+ Activ 0.66 by 0.30, centred at x = 1.10 and 5.60, y 9.515 to 9.815
     - On the ring's top side over nBuLay, with two contacts each. A Metal2 wire runs from each straight up to
       a Via2 on the PC bar, so the ring does not rely on the PMOS NWell for its tie.
   * - VBN tie
     - P+ Activ 0.30 high at the bottom of the active window, y 2.84 to 3.14, pSD 0.03 beyond it
     - The slice gives its x range and the x of the Via1 and Via2 stack that joins it to the VBN bar. Its
       contacts are 0.34 apart.

js_ecrl_xor2_iso places the two NMOS strips of js_ecrl_xor2 0.31 um further right and 2.78 um higher, so
the upper strip starts at x = 2.02 inside the window. Its VBN tie runs from x = 3.50 to 4.70 with the via at
4.30. The VSS source still drops on Metal1 to the bottom rail, across the ring and left of the VBN tie. To
clear that drop, the B_N contact sits 0.29 um right of its pin and the A_N contact 0.31 um right of its pin,
over the Y diffusion, and each is reached by a Metal2 jog just above the bottom edge. The slice has
32.2 um2 of NWell (the ring and the PMOS NWell in one shape), 44.3 um2 of nBuLay and 23.9 um2 of isolated
PWell. signoff's LVS extracts the isolated PWell as the net VBN, apart from VSS and PC.

Floorplan of js_pfal_xor2_iso
-----------------------------

js_pfal_xor2_iso is the largest slice. It has a latch of two cross-coupled inverters, PMOS MP1 and MP2 to PC
and NMOS MN7 and MN8 to VSS, a tree of six NMOS between PC and the outputs (MN5 and MN6 on B and B_N from
PC, MN1 to MN4 on A and A_N to the outputs), and two clamps MN9 and MN10, which pull the tree node that B or
B_N cuts off from PC to VSS. All ten NMOS sit in the isolated PWell, whose body is VBN, and every device is
0.30 um wide (see Sizing of js_pfal_xor2). The rows below are the active boxes of the drawn slice, whose
floorplan fixed the template.

The tree top holds MN9, MN5, MN6 and MN10 on VSS, m1, PC, m2 and VSS, so its gates alternate between B_N and
B. B_N is joined by a poly bridge below the strip and B by one above it. The strip sits 0.38 um above the VBN
tie, so its gates keep 0.35 um from the tie's pSD (pSD.j), and the gate contacts of B and B_N sit left of the
tie. The left VSS source drops on Metal1 to the bottom rail, and the right one runs on Metal1 above the tie to
the latch's VSS drop at the right edge. The tree top keeps 1.415 um to the tree for the B bridge and the A
bridge above it, the tree keeps 1.02 um to the latch for the A_N bridge and its gate contact, as in
js_ecrl_xor2, and the gate contacts of the latch sit above it. Above them about 1.1 um of the window stays
free for wider NMOS. js_pfal_xor2 draws the same rows without the VBN tie and the ring ties.

.. list-table::
   :header-rows: 1
   :widths: 16 36 24 24

   * - Row
     - Devices
     - x (um)
     - y (um)
   * - VBN tie
     - P+ tie of the isolated PWell
     - 3.90 to 4.70
     - 2.84 to 3.14
   * - Tree top
     - MN9, MN5, MN6, MN10, sharing m1, PC and m2
     - 2.22 to 4.56
     - 3.52 to 3.82
   * - Tree
     - MN3, MN2, MN1, MN4, sharing m1 and m2
     - 2.22 to 4.56
     - 5.235 to 5.535
   * - Latch
     - MN7, MN8 on a shared VSS source
     - 3.24 to 4.56
     - 6.555 to 6.855
   * - Ring ties
     - two N+ ties of the ring to PC
     - 0.77 to 1.43 and 5.27 to 5.93
     - 9.515 to 9.815
   * - PMOS
     - MP1, MP2 on a shared PC source
     - 2.73 to 4.05
     - 10.35 to 10.65
   * - NWell tie
     - N+ tie to PC
     - 4.36 to 5.02
     - 10.32 to 10.68

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Well or implant
     - x (um)
     - y (um)
   * - NWell of the PMOS and its tie
     - 2.42 to 5.26
     - 10.04 to 10.96
   * - Ring NWell
     - 0.35 to 6.37, hole 1.60 to 5.12
     - 1.20 to 10.09, hole 2.45 to 9.24
   * - nBuLay
     - 0.75 to 5.97
     - 1.60 to 10.09
   * - Isolated PWell
     - 1.60 to 5.12
     - 2.45 to 9.24
   * - pSD of the VBN tie
     - 3.87 to 4.73
     - 2.81 to 3.17
   * - pSD of the PMOS
     - 2.55 to 4.23
     - 10.05 to 10.95
   * - pSD of the rails
     - 0 to 6.72
     - 0 to 0.435 and 12.165 to 12.60

Every isolated row lies inside the active window. The PMOS and the NWell tie lie inside the NWell of the PMOS
by NW.c and NW.e, the ring ties lie inside the ring's top side by NW.e, and the one VBN tie serves 23.9 um2,
less than 50 um2. The ring and the NWell of the PMOS form one NWell of 32.1 um2 on PC, over 44.3 um2 of
nBuLay. Magic's extraction leaves out the junctions of both, so the pipe benches add them (see Well load on
PC).

js_tap on the template
----------------------

js_tap holds no transistor. It draws the frame of every slice without the data pins, that is the VSS
half-rails with their substrate ties, the VSS strap and the PC and VBN bars, so a row's rails and bars run
through it. Above them run the five trunks on Metal4, from the bottom edge to the top edge, so the taps of
stacked rows join into one column of trunks. PC0 to PC3 are labelled on their trunks. VBN is labelled on its
bar and on its trunk, which one Via3 joins where they cross at (4.32, 2.94). PC stays a net of its own until
the array joins it to a phase.

The outer trunks lie 0.18 um inside the side edges, more than the 0.12 um half-space of Mn.e. A Via3
(0.19 um, Vn.a) where a bar crosses a trunk is enclosed by 0.205 um of the trunk in x, and by 0.205 um of the
PC bar or 0.105 um of the VBN bar in y, all above Vn.c1 (0.05 um).

The array generator drops the phase via of a row at one of the landing spots below, where the PC bar crosses
the phase trunk. js_tap draws no Via3 on PC0 to PC3, and its one Via3, the VBN strap, lies on the VBN trunk
7.56 um lower.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Phase
     - x (um)
     - y (um)
     - Joins
   * - PC0
     - 0.48
     - 10.50
     - PC bar to trunk PC0
   * - PC1
     - 1.44
     - 10.50
     - PC bar to trunk PC1
   * - PC2
     - 2.40
     - 10.50
     - PC bar to trunk PC2
   * - PC3
     - 3.36
     - 10.50
     - PC bar to trunk PC3

The schematic holds no transistor, only the two substrate ties under the half-rails as the kit's ptap1,
which LVS reads as wires.

js_ecrl_xor2 on the template
----------------------------

js_ecrl_xor2 draws its six NMOS in two strips of shared diffusion above the bottom rail. The lower strip holds
MN5 and MN6 on a common VSS source, and the upper one holds MN2, MN3, MN4 and MN1 as Y_N, n1, Y, n2, Y_N. The
gates of A and of A_N are each joined by a poly bridge, so each input needs one contact. The PMOS pair shares
its PC source under the PC bar, and the NWell tie sits beside it. VBN connects to no device in this slice.
The device widths are parameters of the layout generator and follow the sizing study (NMOS 0.30 um, PMOS
0.15 um).

Area
----

Every slice is one bit pitch by one slice height, and js_tap is narrower. The sizes below are those of the
prBoundary of each slice, and that of the kit's sg13g2_xor2_1 is its SIZE in the kit's standard-cell LEF.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Cell
     - Width (um)
     - Height (um)
     - Area (um2)
     - Ratio to sg13g2_xor2_1
   * - js_ecrl_xor2
     - 6.72
     - 12.60
     - 84.672
     - 5.83
   * - js_ecrl_xor2_iso
     - 6.72
     - 12.60
     - 84.672
     - 5.83
   * - js_pfal_xor2
     - 6.72
     - 12.60
     - 84.672
     - 5.83
   * - js_pfal_xor2_iso
     - 6.72
     - 12.60
     - 84.672
     - 5.83
   * - js_tap
     - 4.80
     - 12.60
     - 60.48
     - 4.17
   * - sg13g2_xor2_1
     - 3.84
     - 3.78
     - 14.5152
     - 1

The slices are larger because the margins of the isolated PWell in the largest slice fix the template, and
every slice keeps that one height and pitch so that slices abut in rows and rows stack. Note also that a
slice is dual-rail and drives Y and Y_N, where sg13g2_xor2_1 drives one output.

Well load on PC
---------------

Every NWell of a slice is tied to PC, and in the _iso slices so are the nBuLay and the ring around the
isolated PWell. PC charges the junctions of these wells every cycle through the well resistance, and Magic's
extraction carries neither the junctions nor that resistance. The benches therefore place the kit's junction
models, sized from the drawn wells, beside each extracted slice. This command writes them as SPICE lines on
the nodes PC, VBN and VSS, so that they go next to the slice's own instance:

.. code-block:: console

   python3 -m jouleslice.wells --gds build/gds/CELL.gds --cell CELL --out FILE

``--subckt NAME`` wraps the lines in a subcircuit with the ports PC, VBN and VSS, and ``--prefix`` renames
the instances and inner nodes for a second slice in one deck. The lines need the kit's diode library
(``.lib cornerDIO.lib dio_tt``).

The kit models the junction of NWell to the substrate only inside its isolbox model, as the subcircuit
ddnwpsub. We give every NWell one, sized by the area and the perimeter of the NWell merged with any nBuLay
under it. An NWell that rings a PWell over nBuLay gets the whole isolbox model instead, which adds the
junction of the isolated PWell to nBuLay (subcircuit dpwdnw) between VBN and PC. Their zero-bias
capacitances are given below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 18 26

   * - Junction
     - Kit model
     - Area (aF/um2)
     - Edge (aF/um)
   * - NWell and nBuLay to substrate
     - doutcaparea_mod
     - 70.13
     - 471.3
   * - The same, fixed term
     - doutcapcorner_mod
     - none
     - 389.8 on 14.4 um, so 5.61 fF for every well
   * - Isolated PWell to nBuLay
     - dincaparea_mod
     - 967.2
     - 436.0 on the perimeter less 3 um

The fixed term does not depend on the size of the well, so it is most of the load of a small NWell such as
that of js_ecrl_xor2.

Each well sits behind one resistor from PC, and an isolated PWell behind a second one from VBN. A resistor is
the tap resistance of the ties, computed from their area and perimeter as the kit's ntap1 and ptap1 symbols
do, plus the spreading resistance of the well from its junction to the ties. We solve the spreading part on a
grid over the drawn well, as the resistance that loses the same energy on a slow ramp as the distributed well.
For a strip tied at one end it is a third of the strip's end-to-end resistance. The isolated PWell has a
sheet resistance of 3 kOhm (SG13G2 Layout Rules, Section 6.5, note 4). The kit gives none for NWell, so NWell
and the nBuLay under it take 3 kOhm as well (``--nwell-sheet`` sets another value). nBuLay lowers the real
value, so the resistance to PC comes out high rather than low. The substrate side of every junction is taken
at VSS without resistance.

The figures below are the output of ``python3 -m jouleslice.wells --gds build/gds/CELL.gds --cell CELL`` for
each slice, on the layouts of this commit. They hold at 27 C, the models' nominal temperature, with VBN and
VSS at 0 V.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Slice
     - NWell and nBuLay (um2)
     - Isolated PWell (um2)
     - PC load, PC at 0 V (fF)
     - PC load, PC at 1.2 V (fF)
     - To PC (kOhm)
     - To VBN (kOhm)
   * - js_ecrl_xor2
     - 2.72
     - none
     - 9.46
     - 6.70
     - 1.79
     - none
   * - js_ecrl_xor2_iso
     - 56.09
     - 23.90
     - 55.22
     - 39.21
     - 1.49
     - 2.13
   * - js_pfal_xor2
     - 2.61
     - none
     - 9.34
     - 6.62
     - 1.70
     - none
   * - js_pfal_xor2_iso
     - 55.99
     - 23.90
     - 55.21
     - 39.20
     - 1.48
     - 2.52
   * - js_tap
     - none
     - none
     - 0
     - 0
     - none
     - none

The time constants stay below 0.1 ns, far below the PC transition time, so the wells follow PC. Their loss
still counts in the isolated slices. A sinusoidal PC swinging V loses :math:`\pi \omega R C^2 V^2 / 4` per
cycle in a resistance R that feeds a capacitance C. In an _iso slice the resistance to PC feeds the whole
load and the one to VBN feeds the junction of the isolated PWell (30.8 fF), and the two losses add. With the
zero-bias figures and V = 1.2 V this comes to 0.63 fJ for the wells of js_ecrl_xor2_iso and 0.66 fJ for
those of js_pfal_xor2_iso at 13.56 MHz, and to 4.7 fJ and 4.9 fJ at 100 MHz. The wells of js_ecrl_xor2 and
js_pfal_xor2 lose about 0.015 fJ at 13.56 MHz and 0.11 fJ at 100 MHz.
