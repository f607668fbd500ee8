Slice template
==============

Every slice of jouleslice is drawn on one template, so that slices tile by abutment into rows and rows stack
into arrays. A slice is 6.72 um wide and 12.60 um high and is placed in R0 only. Rows are stacked without
flipping, so each slice carries a VSS half-rail along its top edge and another along its bottom edge. Data
enters on Metal2 at the bottom edge and leaves on Metal2 at the top edge, so an output lands on the input of
the slice above. The power-clock PC and the bias VBN run through a row as Metal3 bars across every slice.

The numbers below live in ``layout/template.py``, which also checks them against the SG13G2 Layout Rules.
Each margin names the rule it keeps. A margin counts from the slice's outline inwards, and where a rule
sets a space between two neighbours each of them keeps half of it. The values were fixed from the floorplan
of js_pfal_xor2_iso, the largest slice, which is given at the end.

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
BLOCK cell is judged on its own (js_ecrl_xor2 joins them with a Metal1 strap 0.11 um inside its left edge).
Slices use Metal1 to Metal3 only, and Metal4 and Metal5 above logic slices are left to the array.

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

The array generator joins a row's PC bar to its phase trunk with one Via3 over js_tap, and the VBN bar to
the VBN trunk in every row.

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

* The substrate is tied to VSS under both half-rails, with a contact every 0.48 um.
* The NWell of the PMOS is tied to PC by an N+ tie beside the PMOS, under the PC bar. In js_ecrl_xor2 it
  is 0.66 um long with two contacts.
* The isolated PWell is tied to VBN with at least one P+ tie for every 50 um2 (SG13G2 Layout Rules,
  Section 6.5, note 4). The PWell of 23.9 um2 needs one, placed low in the active window under the VBN bar.
* The isolation ring is tied to PC through the NWell of the PMOS, which overlaps its top side.

Floorplan of js_pfal_xor2_iso
-----------------------------

js_pfal_xor2_iso is the largest slice. It has a latch of two cross-coupled inverters, PMOS MP1 and MP2 to PC
and NMOS MN7 and MN8 to VSS, and a tree of six NMOS between PC and the outputs (MN5 and MN6 on B and B_N from
PC, MN1 to MN4 on A and A_N to the outputs). All eight NMOS sit in the isolated PWell, whose body is VBN. The
rows below are active boxes, drawn with the widths of the first proposal (NMOS 0.50 um, PMOS 0.30 um). Each
NMOS strip keeps 1.02 um to the next for its poly bridge and gate contacts, as in js_ecrl_xor2, and the latch
keeps 0.72 um above the VBN tie for the gate contact below it. Above the tree's A bridge 0.79 um of the
window stays free for wider NMOS.

.. list-table::
   :header-rows: 1
   :widths: 16 36 24 24

   * - Row
     - Devices
     - x (um)
     - y (um)
   * - VBN tie
     - P+ tie of the isolated PWell
     - 2.20 to 4.52
     - 2.84 to 3.14
   * - Latch
     - MN7, MN8 on a shared VSS source
     - 2.61 to 3.93
     - 3.86 to 4.36
   * - Tree top
     - MN5, MN6 on a shared PC drain
     - 2.61 to 3.93
     - 5.38 to 5.88
   * - Tree
     - MN1 to MN4, sharing n1 and n2
     - 2.10 to 4.44
     - 6.90 to 7.40
   * - PMOS
     - MP1, MP2 on a shared PC source
     - 2.61 to 3.93
     - 10.35 to 10.65
   * - NWell tie
     - N+ tie to PC
     - 4.24 to 4.90
     - 10.32 to 10.68

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Well or implant
     - x (um)
     - y (um)
   * - NWell of the PMOS and its tie
     - 2.30 to 5.14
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
     - 2.17 to 4.55
     - 2.81 to 3.17
   * - pSD of the PMOS
     - 2.43 to 4.11
     - 10.05 to 10.95
   * - pSD of the rails
     - 0 to 6.72
     - 0 to 0.435 and 12.165 to 12.60

Every isolated row lies inside the active window, the PMOS and the NWell tie lie inside the NWell zone by
NW.c and NW.e, and the one VBN tie serves less than 50 um2. The NWell on PC comes to about 32 um2 and the
nBuLay to 44 um2. Both are junctions on PC that Magic's extraction leaves out, so the pipe benches must add
them. The tests of the template check this floorplan with the same functions that check the template.

js_ecrl_xor2 on the template
----------------------------

js_ecrl_xor2 draws its six NMOS in two strips of shared diffusion above the bottom rail. The lower strip holds
MN5 and MN6 on a common VSS source, and the upper one holds MN2, MN3, MN4 and MN1 as Y_N, n1, Y, n2, Y_N. The
gates of A and of A_N are each joined by a poly bridge, so each input needs one contact. The PMOS pair shares
its PC source under the PC bar, and the NWell tie sits beside it. VBN connects to no device in this slice.
The device widths are parameters of the layout generator and follow the sizing study (NMOS 0.30 um, PMOS
0.15 um).
