Sizing of js_ecrl_xor2
======================

js_ecrl_xor2 has eight devices: two cross-coupled PMOS from PC to Y and Y_N, and two NMOS trees from the
outputs to VSS that share their bottom devices. Every device has a channel length of 0.13 um, one gate and
a multiplier of one. The PMOS width comes from a short ngspice study on the schematic netlist, and the NMOS
width from the pipe benches of the extracted slices. They replace the first proposal of 0.50 um for every
NMOS and 0.30 um for every PMOS.

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 64

   * - Device
     - Model
     - W (um)
     - Reason
   * - MP1, MP2
     - sg13_lv_pmos
     - 0.15
     - The smallest width of the model. Energy per cycle fell with the PMOS width at every point of the
       sweep. From 0.30 to 0.15 um at tt and 13.56 MHz it fell by 25% with 0.50-um NMOS and by 32% with
       0.30-um NMOS, and the true rail still reached the PC crest at 100 MHz, at ss and with an estimate
       of the output wiring.
   * - MN1 to MN6
     - sg13_lv_nmos
     - 0.60
     - The study below chose 0.30 um, the narrowest active that holds one contact (Cnt.a and Cnt.c of the
       SG13G2 Layout Rules), because energy fell with the NMOS width at every point. The pipe benches of
       the extracted slices then showed one wrong output at ss, -40 C and 100 MHz, and more in
       js_ecrl_xor2_iso with VBN at -0.60 V, where the tree cannot hold the new false rail low against
       the PMOS that the old one drives. At 0.60 um every point of both slices that prints figures passes
       (doc/benches.rst, which gives the mechanism and the widths tried). Both js_ecrl_xor2 and
       js_ecrl_xor2_iso use 0.60 um, and both pass every spec row at every point that prints figures in the
       sign-off run of commit fe23a01's tree (doc/pipe_results.rst). The wider trees cost 0.19 fJ per cycle
       in js_ecrl_xor2_iso at tt, 27 C and 13.56 MHz (2.28 to 2.47 fJ) and 0.34 fJ at 100 MHz.

With the widths the study chose (0.30 um NMOS) the slice draws 0.686 fJ per cycle from PC at tt, 27 C and
13.56 MHz in the study's bench, against 1.280 fJ with the first proposal; 0.50 um NMOS drew 0.956 fJ. The figures are from the schematic and from ideal inputs, so the extracted slice
in the pipe bench will draw more (see the wiring check below).

Below 0.30 um the kit's PCell widens the active at the source and drain contacts to 0.30 um. The model's
default junction areas scale with the width, so part of the gain from the narrower PMOS that the schematic
shows may not appear in the extracted netlist. The gain in gate capacitance on the opposite output remains.

Bench
-----

The bench (benches/sizing_ecrl_xor2.sp) places two slices in a chain. The first one runs on PC1 and is the
slice under test. The second runs on PC2, takes the outputs of the first as its A and A_N, and so loads it
as a pipeline would. PC0, PC1 and PC2 are sinusoids from 0 V to the corner's supply, each lagging the one
before by 90 degrees.

The operands of the first slice come from ideal sources on PC0. In each cycle of PC0 one rail of a pair
follows PC0 and the other stays at 0 V, and the choice changes at the PC0 troughs, where both rails are at
0 V. The operands therefore rise during the wait quarter of PC1, hold while PC1 evaluates and fall back
during its hold quarter, as in the four-phase pipeline. The B operand of the second slice comes from ideal
sources on PC1 in the same way. The data visit every input state and flip Y in every cycle. The energy is
therefore a figure for comparing widths on this sequence. The published energy comes from the pipe bench,
with its own sequence and the well junctions on PC, which the schematic does not have.

The bench runs 10.25 cycles of PC1 with a time step of at most 1/1000 of a period and prints three
figures of the slice under test.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - Energy
     - Net energy delivered by the PC1 source from the trough of cycle 2 to the trough of cycle 10, divided
       by 8. Charge that flows back into the source counts against it.
   * - True rail
     - Lowest value of the true output at the PC1 crest over cycles 1 to 9, in percent of the supply.
   * - False rail
     - Highest value of the false output over the hold quarter (the middle quarter of the PC1 high half)
       over cycles 1 to 9, in percent of the supply.

The true rail can read slightly above 100% at 100 MHz. At the PC1 crest the second slice is evaluating,
and its rising output couples back into its A input, which is the output of the first slice.

Sweep
-----

The sweep covers NMOS widths of 0.30, 0.50 and 0.80 um and PMOS widths of 0.15, 0.30 and 0.50 um, each at
tt (1.20 V, 27 C) and ss (1.08 V, 125 C) and at 13.56 MHz and 100 MHz, which makes 36 ngspice runs. The
table is the output of ``python3 -m jouleslice.sizing --out build/sizing`` from the project's root, with
PDK_ROOT set, on the netlist made by ``python3 -m jouleslice.netlist --out build/netlist js_ecrl_xor2``.
The module writes one run folder for each point under build/sizing (the deck with the point's corner,
temperature and parameters, the netlist with the widths as parameters, the kit's .spiceinit and
ngspice.log) and runs two ngspice processes at a time, each on one thread. ngspice-45 and the kit's
PSP103 models were used.

======  ========  ========  =========  =========  =========  ===========  =============  ==============
Corner  Temp (C)  PC (MHz)  NMOS (um)  PMOS (um)  Wire (fF)  Energy (fJ)  True rail (%)  False rail (%)
======  ========  ========  =========  =========  =========  ===========  =============  ==============
tt      27        13.56     0.30       0.15       0          0.686        100.0          0.05
tt      27        13.56     0.30       0.30       0          1.003        100.0          0.04
tt      27        13.56     0.30       0.50       0          1.447        100.0          0.04
tt      27        13.56     0.50       0.15       0          0.956        100.0          0.03
tt      27        13.56     0.50       0.30       0          1.280        100.0          0.04
tt      27        13.56     0.50       0.50       0          1.638        100.0          0.04
tt      27        13.56     0.80       0.15       0          1.449        100.0          0.03
tt      27        13.56     0.80       0.30       0          1.708        100.0          0.03
tt      27        13.56     0.80       0.50       0          2.032        100.0          0.03
tt      27        100       0.30       0.15       0          1.002        100.2          0.54
tt      27        100       0.30       0.30       0          1.594        100.2          0.44
tt      27        100       0.30       0.50       0          2.355        100.1          0.37
tt      27        100       0.50       0.15       0          1.441        100.2          0.58
tt      27        100       0.50       0.30       0          1.943        100.2          0.59
tt      27        100       0.50       0.50       0          2.615        100.2          0.39
tt      27        100       0.80       0.15       0          2.263        100.2          0.78
tt      27        100       0.80       0.30       0          2.645        100.2          0.73
tt      27        100       0.80       0.50       0          3.119        100.2          0.47
ss      125       13.56     0.30       0.15       0          0.643        100.0          0.17
ss      125       13.56     0.30       0.30       0          0.835        100.0          0.11
ss      125       13.56     0.30       0.50       0          1.116        100.0          0.09
ss      125       13.56     0.50       0.15       0          0.958        100.1          0.18
ss      125       13.56     0.50       0.30       0          1.112        100.0          0.12
ss      125       13.56     0.50       0.50       0          1.330        100.0          0.09
ss      125       13.56     0.80       0.15       0          1.504        100.1          0.20
ss      125       13.56     0.80       0.30       0          1.574        100.0          0.11
ss      125       13.56     0.80       0.50       0          1.724        100.0          0.08
ss      125       100       0.30       0.15       0          0.945        100.1          1.74
ss      125       100       0.30       0.30       0          1.376        100.1          1.13
ss      125       100       0.30       0.50       0          2.024        100.2          0.87
ss      125       100       0.50       0.15       0          1.440        100.0          2.08
ss      125       100       0.50       0.30       0          1.730        100.1          1.52
ss      125       100       0.50       0.50       0          2.234        100.2          1.02
ss      125       100       0.80       0.15       0          2.332        99.9           2.51
ss      125       100       0.80       0.30       0          2.467        100.1          1.85
ss      125       100       0.80       0.50       0          2.742        100.2          1.34
======  ========  ========  =========  =========  =========  ===========  =============  ==============

Energy falls with both widths at every corner and frequency, and the smallest pair draws 42 to 48% less
than the first proposal. The rails do not limit the choice anywhere in the sweep. The lowest true rail is
99.9% of the supply and the highest false rail is 2.51%, both at ss and 100 MHz with the widest NMOS.

Wiring check
------------

The schematic has no wiring, and the drawn outputs of a slice run on Metal2 to its top edge and on into the
slice above. To see whether the choice holds with that load, the first proposal and the chosen widths were
run again with 2 fF on each output of the slice under test. The chosen widths were also run at ss and
-40 C, where the thresholds are highest. These five runs come from the following commands.

.. code-block:: none

   python3 -m jouleslice.sizing --out build/sizing_wire_tt --jobs 1 --corners tt --frequencies-mhz 13.56 \
       --sizes 0.5:0.3 0.3:0.15 --wire-ff 2
   python3 -m jouleslice.sizing --out build/sizing_wire_ss --jobs 1 --corners ss --frequencies-mhz 100 \
       --sizes 0.5:0.3 0.3:0.15 --wire-ff 2
   python3 -m jouleslice.sizing --out build/sizing_cold --jobs 1 --corners ss --temperature-c -40 \
       --frequencies-mhz 100 --sizes 0.3:0.15 --wire-ff 2

======  ========  ========  =========  =========  =========  ===========  =============  ==============
Corner  Temp (C)  PC (MHz)  NMOS (um)  PMOS (um)  Wire (fF)  Energy (fJ)  True rail (%)  False rail (%)
======  ========  ========  =========  =========  =========  ===========  =============  ==============
tt      27        13.56     0.50       0.30       2          1.783        100.0          0.04
tt      27        13.56     0.30       0.15       2          1.146        100.0          0.05
ss      125       100       0.50       0.30       2          2.724        100.1          0.93
ss      125       100       0.30       0.15       2          1.964        100.0          0.81
ss      -40       100       0.30       0.15       2          2.286        99.9           0.65
======  ========  ========  =========  =========  =========  ===========  =============  ==============

With the wiring load the chosen widths still draw 36% less energy than the first proposal at tt and
13.56 MHz, and 28% less at ss and 100 MHz. The true rail reaches the crest in every case.

Sizing of js_pfal_xor2
======================

js_pfal_xor2 has twelve devices. A latch of two cross-coupled inverters sits between PC and VSS (MP1 with
MN7 on Y, MP2 with MN8 on Y_N), and two NMOS trees from PC, in parallel with the PMOS, pull the true output
up (MN5 and MN6 at PC, MN1 to MN4 at the outputs). MN9 and MN10 tie the B-level node that is off PC to VSS,
so the new false output is discharged while the operands arrive (doc/benches.rst). Every device has a
channel length of 0.13 um, one gate and a multiplier of one. The tree, latch and PMOS widths below come from
a short ngspice study on the schematic netlist of the ten-device slice, and they replace the first proposal
of 0.50 um for the tree NMOS and 0.30 um for the latch NMOS and the PMOS. js_pfal_xor2_iso uses the same
widths.

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 64

   * - Device
     - Model
     - W (um)
     - Reason
   * - MN1 to MN6
     - sg13_lv_nmos
     - 0.30
     - The narrowest active that holds one contact, as in js_ecrl_xor2. Narrowing the trees from 0.50 um
       was the largest saving of the study. Energy fell by 33% at tt and 13.56 MHz (1.376 to 0.921 fJ) and
       by 28% at ss and 100 MHz, and the false rail at ss and 100 MHz fell from 1.53% to 0.29%.
   * - MN7, MN8
     - sg13_lv_nmos
     - 0.30
     - Kept. With 0.50-um trees a 0.15-um latch saved 5% of the energy at tt and 13.56 MHz. Together with
       0.15-um PMOS it saved 7% at tt and 13.56 MHz, but with 2 fF of wiring its false rail at ss and
       100 MHz was the worst of the sets tried (18.6% against 16.0%). These devices pull the losing output
       down, which is where the slice is weakest (see the limits below). At 0.30 um the latch also keeps a
       straight active strip.
   * - MN9, MN10
     - sg13_lv_nmos
     - 0.30
     - The narrowest active that holds one contact. They only have to take the residue of the old true
       output (0.3 to 0.46 V on a few fF) to VSS before PC rises, and with 0.30 um both PFAL slices pass
       every spec row at every point that prints figures in the sign-off run of commit fe23a01's tree.
   * - MP1, MP2
     - sg13_lv_pmos
     - 0.30
     - Kept. Unlike the ECRL slice, a narrower PMOS saved nothing here. With 0.50-um trees, 0.15-um PMOS
       drew 2% more at tt and 13.56 MHz, and the false rail at ss and 100 MHz rose from 1.53% to 3.46%.

With these widths the slice draws 0.921 fJ per cycle from PC at tt, 27 C and 13.56 MHz, against 1.376 fJ
with the first proposal. As for js_ecrl_xor2, the figures are from the schematic and from ideal inputs.
Magic's extraction of the drawn slice gives 2.2 fF of wiring on Y and 2.7 fF on Y_N, so the 2-fF wiring
runs below are the closer estimate.

PFAL bench
----------

The bench (benches/sizing_pfal_xor2.sp) is the ECRL bench with the PFAL slice and a third width parameter,
{wl}, for the latch NMOS. jouleslice.sizing gives the latch devices their own width with ``--latch MN7 MN8``
and takes sizes as tree:PMOS:latch in um. With PC held high a PFAL slice is a latch and does not follow its
inputs. In the bench the operands of the slice under test rise during the wait quarter of its PC, so they
are set while PC is low, as in the four-phase pipeline. The energy, true rail and false rail are defined
as for the ECRL bench.

The runs below come from these commands, from the project's root with PDK_ROOT set, on the netlist made by
``python3 -m jouleslice.netlist --out build/netlist js_pfal_xor2``. Each command writes its own folder under
build/, and its output is one part of the tables.

.. code-block:: none

   S="python3 -m jouleslice.sizing --netlist build/netlist/js_pfal_xor2.spice --deck benches/sizing_pfal_xor2.sp \
       --latch MN7 MN8"
   $S --out build/sizing_pfal_tt --corners tt --frequencies-mhz 13.56 \
       --sizes 0.5:0.3:0.3 0.3:0.3:0.3 0.5:0.15:0.3 0.5:0.3:0.15 0.3:0.15:0.15
   $S --out build/sizing_pfal_ss --corners ss --frequencies-mhz 100 \
       --sizes 0.5:0.3:0.3 0.3:0.3:0.3 0.5:0.15:0.3 0.5:0.3:0.15 0.3:0.15:0.15
   $S --out build/sizing_pfal_chosen_tt100 --jobs 1 --corners tt --frequencies-mhz 100 --sizes 0.3:0.3:0.3
   $S --out build/sizing_pfal_chosen_ss13 --jobs 1 --corners ss --frequencies-mhz 13.56 --sizes 0.3:0.3:0.3
   $S --out build/sizing_pfal_tt100 --jobs 1 --corners tt --frequencies-mhz 100 --sizes 0.3:0.15:0.15
   $S --out build/sizing_pfal_ss13 --jobs 1 --corners ss --frequencies-mhz 13.56 --sizes 0.3:0.15:0.15

======  ========  ========  =========  ==========  =========  =========  ===========  =============  ==============
Corner  Temp (C)  PC (MHz)  Tree (um)  Latch (um)  PMOS (um)  Wire (fF)  Energy (fJ)  True rail (%)  False rail (%)
======  ========  ========  =========  ==========  =========  =========  ===========  =============  ==============
tt      27        13.56     0.50       0.30        0.30       0          1.376        100.0          0.01
tt      27        13.56     0.30       0.30        0.30       0          0.921        100.0          0.01
tt      27        13.56     0.50       0.30        0.15       0          1.408        100.0          0.01
tt      27        13.56     0.50       0.15        0.30       0          1.306        100.0          0.01
tt      27        13.56     0.30       0.15        0.15       0          0.853        100.0          0.01
ss      125       100       0.50       0.30        0.30       0          1.646        100.0          1.53
ss      125       100       0.30       0.30        0.30       0          1.185        100.0          0.29
ss      125       100       0.50       0.30        0.15       0          1.655        99.9           3.46
ss      125       100       0.50       0.15        0.30       0          1.462        100.0          0.95
ss      125       100       0.30       0.15        0.15       0          0.949        99.9           0.10
tt      27        100       0.30       0.30        0.30       0          1.240        99.9           0.08
ss      125       13.56     0.30       0.30        0.30       0          0.748        100.0          0.02
tt      27        100       0.30       0.15        0.15       0          0.999        99.8           0.04
ss      125       13.56     0.30       0.15        0.15       0          0.692        100.0          0.01
======  ========  ========  =========  ==========  =========  =========  ===========  =============  ==============

Every run of this table evaluates correctly, and the highest false rail is 3.46%.

PFAL limits
-----------

The wiring runs and the runs at -40 C come from the commands below (the same ``$S`` as above).

.. code-block:: none

   $S --out build/sizing_pfal_wire_tt --jobs 1 --corners tt --frequencies-mhz 13.56 \
       --sizes 0.5:0.3:0.3 0.3:0.15:0.15 --wire-ff 2
   $S --out build/sizing_pfal_wire_ss_more --corners ss --frequencies-mhz 100 \
       --sizes 0.5:0.3:0.3 0.3:0.3:0.3 --wire-ff 2
   $S --out build/sizing_pfal_wire_ss --jobs 1 --corners ss --frequencies-mhz 100 --sizes 0.3:0.15:0.15 \
       --wire-ff 2
   $S --out build/sizing_pfal_cold_tt --jobs 1 --corners tt --temperature-c -40 --frequencies-mhz 100 \
       --sizes 0.5:0.3:0.3 --wire-ff 2
   $S --out build/sizing_pfal_cold_slow --jobs 1 --corners ss --temperature-c -40 --frequencies-mhz 13.56 \
       --sizes 0.5:0.3:0.3
   $S --out build/sizing_pfal_cold_start --jobs 1 --corners ss --temperature-c -40 --frequencies-mhz 100 \
       --sizes 0.5:0.3:0.3 --wire-ff 2
   $S --out build/sizing_pfal_cold --jobs 1 --corners ss --temperature-c -40 --frequencies-mhz 100 \
       --sizes 0.3:0.15:0.15 --wire-ff 2

======  ========  ========  =========  ==========  =========  =========  ===========  =============  ==============
Corner  Temp (C)  PC (MHz)  Tree (um)  Latch (um)  PMOS (um)  Wire (fF)  Energy (fJ)  True rail (%)  False rail (%)
======  ========  ========  =========  ==========  =========  =========  ===========  =============  ==============
tt      27        13.56     0.50       0.30        0.30       2          1.488        100.0          0.01
tt      27        13.56     0.30       0.15        0.15       2          0.956        100.0          0.01
ss      125       100       0.50       0.30        0.30       2          2.244        100.0          17.36
ss      125       100       0.30       0.30        0.30       2          1.769        100.0          16.01
ss      125       100       0.30       0.15        0.15       2          1.578        99.9           18.58
tt      -40       100       0.50       0.30        0.30       2          2.447        99.9           0.13
ss      -40       13.56     0.50       0.30        0.30       0          1.620        100.0          21.31
ss      -40       100       0.50       0.30        0.30       2          2.370        2.3            99.61
ss      -40       100       0.30       0.15        0.15       2          1.532        35.1           98.70
======  ========  ========  =========  ==========  =========  =========  ===========  =============  ==============

No set that was tried keeps the false rail below 10% at ss and 100 MHz with 2 fF of wiring, and at ss and
-40 C the slice fails with every set. At 100 MHz with wiring it evaluates wrongly (true rails of 2.3% and
35.1%), and at 13.56 MHz without wiring its false rail reaches 21.3%. At tt and -40 C it works. The widths
therefore do not decide these cases, and the choice above rests on energy and on the cases that pass.

The cause shows in the last run repeated with its waveforms written. An output that was true in the cycle
before discharges only through its PMOS as PC falls, so it starts the next evaluation at about abs(Vtp),
0.46 V here. The new true output is charged by its tree, whose NMOS work as source followers and stop a
threshold, raised by body effect, below their gate, at 0.48 V here. With 1.08 V at ss and -40 C neither
side is far enough above the other for the latch to resolve, and both outputs stay between 0.38 and
0.65 V at the PC crest in every cycle that must flip the latch. Wider trees do not raise the follower's
limit, and we expect the latch's trip point to move little with the width ratio while its devices work
near threshold. A remedy is a change of circuit, not of widths. The clamp NMOS MN9 and MN10 are that
change: with them both outputs start the evaluation at 0 V, and the extracted slices pass ss at -40 C and
100 MHz in the pipe benches (doc/benches.rst, which also gives the widths that the probe of the ten-device
slice tried and the forward bias on VBN).

Where the sizes are held
========================

The widths chosen above and the channel length are written once, in the sizing of the cell table, as a width
for each role of each kind: the PMOS pair, a tree device (gated by an input rail), a latch device (gated by an
output) and a PFAL clamp (gated by an input rail, with VSS on its source or drain). LVS only compares the
schematic with the layout, so a device drawn at another width in both views passes it, and js_ecrl_xor2_iso
with one tree device at 0.30 um still passes every pipe row. jouleslice.sizes therefore takes the role of
every schematic device from what it connects and holds its width, length, gates and multiplier to the table.
It then measures every drawn gate of the built layout (the channel runs between the two sides of the gate that
touch source and drain, and a gate under pSD is a PMOS) and requires the layout to hold exactly the sizes that
the schematic's roles ask for. The Makefile runs it on the built views before sign-off, and the unit tests run
it on every cell and on the narrow_tree fault, which draws MN2 of js_ecrl_xor2_iso at 0.30 um in both views.
