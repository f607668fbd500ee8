CI budget
=========

CI runs ``bash .ci/run``, which installs what the flow uses and then runs ``make test``. It must end within
60 minutes on a machine that may have only two cores. The table gives the time of each make target, run one
after the other in a fresh clone with an empty HOME on an 8-core machine, each target after the ones above
it, so every row counts only its own work. The characterisation ran with two workers (``WORKERS=2``), as on
a two-core machine, while another CI run shared the machine. CPU-minutes are user plus system time.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Target
     - Wall (s)
     - CPU-minutes
     - Main cost
   * - setup
     - 13.7
     - 0.37
     - uv creating both environments and fetching their packages
   * - netlists
     - 1.9
     - 0.02
     - five xschem runs
   * - gds
     - 50.5
     - 0.67
     - one run of the layout environment for all five slices, most of it in loading gdsfactory
   * - lef
     - 1.7
     - 0.03
     - five KLayout scripts
   * - extract
     - 2.3
     - 0.11
     - signoff extract of the five slices and sg13g2_xor2_1
   * - lib
     - 189.0
     - 5.39
     - the characterisation in ten ngspice processes (five cells at two corners), then the cross-checks
       and the two libraries
   * - unit
     - 121.1
     - 2.05
     - one build of every slice shared by the tests, the well and isolation checks, the Verilog tests and
       the cross-check tests
   * - signoff
     - 48.4
     - 1.54
     - the kit's KLayout DRC of five slices, the re-simulation of the models, and the bias_short fault,
       which repeats lvs in a copy

The whole of ``.ci/run`` on a fresh clone of the commit that added the characterisation, with an empty HOME,
took 317 s of wall time on this 8-core machine (586 s user and 30 s system time), of which ``make test`` took
309 s. On two cores the characterisation takes about 3.5 minutes of wall time instead of about one, so CI
stays near 8 minutes, well inside its 60.

The cell table and the review repairs that followed moved the cost only a little. The cross-checks now take
about 25 s of one thread for both corners together (commit a9772a5), because they simulate the PC load and the
data pins of the two PFAL slices and the delays of js_ecrl_xor2 and js_pfal_xor2, and no longer the PC load of
the ECRL slices. The unit tests grew to 757. The whole of ``.ci/run`` on a fresh clone of commit 1ff2748, with
an empty HOME, took 343 s of wall time on the same 8-core machine (690 s user and 35 s system time) while
other runs shared it, and ``make test`` took 335 s of that.

The pipe benches
----------------

The pipe benches made signoff's spec and faults checks the largest part of CI. signoff runs every pipe bench
at every point of the locked rows: 6 points for each plain slice and 18 for each _iso slice, 48 in all,
and the kit_xor2 bench at 6 points for its stretch rows. Each run simulates two transients of 6,908 time
points and takes 15 to 25 s of one thread. The four _iso points at 125 C with VBN +0.30 V stop at their
limit of 10,000 time points after about 4.3 minutes each, and print no figure (doc/benches.rst). The faults
check repeats the row ecrl_xor2_errors_13m56 (6 points) in a copy for each of the three bench faults.
``python3 -m jouleslice.pipe check`` runs four simulations before the sign-off, in 139 s of one thread.

Two clean-clone runs of ``.ci/run`` with an empty HOME on this 8-core machine, each held to some of its
cores with taskset, give the time on a small machine directly.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Run
     - Cores
     - Wall (min)
     - CPU-minutes
     - spec check (s)
     - faults check (s)
   * - commit 589cfc0
     - 2
     - 30.9
     - 53.7
     - 1120
     - 196
   * - commit bf2f440
     - 6
     - 19.0
     - 55.1
     - 549
     - 150

The two commits run the same benches and faults (bf2f440 only removes a repeated copy of the deck code and
changes documents). On two cores CI ends in about 31 minutes, inside its 60. Should it head past the limit,
the cut by count that eases no row is the kit_xor2 stretch rows to 27 C alone (four runs fewer, about two
CPU-minutes) and then a limit of 8,000 time points (the stalled _iso points would stop about a fifth
sooner). Neither is needed now.

Pipeline-input energy and setup and hold
----------------------------------------

The characterisation now runs a second bench at every grid point (the pipeline bench, nine cycles where the
arc bench has five), and jouleslice.constraints then searches the setup and hold of every input pair: 16
searches for each logic cell and corner, in at most eight ngspice runs of up to 32 transients each. The
clamp NMOS of the PFAL slices made the spec check shorter, because no PFAL bench now spends its time in a
latch that resolves late. Two clean-clone runs of ``.ci/run`` with an empty HOME, each held to some of the
cores of this 8-core machine with taskset, gave:

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15 15 15

   * - Run
     - Cores
     - Wall (min)
     - characterise (s)
     - constraints (s)
     - spec check (s)
     - faults check (s)
   * - commit fe23a01
     - 2
     - 33.7
     - 387
     - 484
     - 714
     - 162
   * - commit 7c682c3
     - 6
     - 18.3
     - 201
     - 237
     - 300
     - 89

The characterisation took 732 CPU-seconds and the constraint search 879 on two cores (762 and 942 on six),
against 261 CPU-seconds for the arc bench alone before. Of the 33.7 minutes on two cores, 14.5 go to the
characterisation and the search, and CI ends well inside its 60. The search is cut by count to the four PC
transitions of its index, 16 pieces an edge and seven bisections. Should CI head past its limit, the cuts
named above for the pipe benches still come first.

The arrays
----------

The arrays add two cells to signoff's drc, lvs, pex and lef, the array bench at its six points (signoff's
logic check runs it for array_demo and its spec check takes the same runs), the abutment bench at two
points, and the two array faults, each of which rebuilds the demonstrator's layout, netlist and deck in
signoff's copy of the project, extracts it again and runs array_errors_typical at one point. Before the
sign-off, ``python3 -m jouleslice.arraybench check`` runs the bench and its second simulation side by side.
The unit tests draw both arrays with the slices and simulate the array's Verilog.

Four clean-clone runs of ``.ci/run`` with an empty HOME, each held to two cores of this 8-core machine
with ``taskset -c 0,1``, gave:

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 12 12 12 12 14

   * - Run
     - Wall (min)
     - characterise (s)
     - constraints (s)
     - pipe check (s)
     - array check (s)
     - spec check (s)
     - faults check (s)
   * - commit 4a96823
     - 52.6
     - 589
     - 690
     - not read
     - none
     - 1142
     - 382
   * - commit 244cec3
     - 64.1
     - 657
     - 765
     - 163
     - 153
     - 1436
     - 404
   * - commit bc56eaa
     - 55.4
     - 718
     - 842
     - 95
     - 40
     - 1045
     - 285
   * - commit 04a9139
     - 51.1
     - 616
     - 704
     - 95
     - 33
     - 1019
     - 328

Other runs shared the machine during the first, whose abutment bench also stopped at a configuration error
before it ran. The second ran alone and went four minutes past the hour. There the array bench judged eight
words at 400 steps a cycle, about 62 s of one thread a point, and its check ran the second simulation at a
quarter of the step. The characterisation and the constraint search alone took 1422 s there, against 871 s
at commit fe23a01.

bc56eaa cuts by count, easing no row. The array bench judges four words, each slice still seeing its four
input states, at 200 steps a cycle (about 29 s a point), and its check runs the second simulation at 400
steps a cycle. The pipe check runs its five simulations two at a time. The pipe benches stop a transient
after 8,000 time points instead of 10,000, which only the four points at 125 C with VBN +0.30 V reach. On
that commit the arrays cost about five minutes of the 55.4 (their drc, lvs and pex, the six bench points,
the two faults and the check), and the characterisation and the constraint search 26 minutes. From
04a9139 a pipe run whose 13.56 MHz transient stopped at its limit quits before its 100 MHz one, which takes
the second stalled transient of the two pipe_ecrl_xor2_iso points out of the spec check. That run ended in
51.1 minutes, and the same work took from 616 to 718 s of characterisation and from 704 to 842 s of
constraint search in the last three runs, so the margin to the hour is a few minutes.

Should CI head past its limit again, the kit_xor2 stretch rows can drop to 27 C alone (four runs fewer),
and beyond that the characterisation and the constraint search are where the time is.

Review repairs after the second landing
---------------------------------------

The repairs add little to CI. The characteriser measures each output at three small-signal points in place
of one transient ramp. ``python3 -m jouleslice.constraints --check`` simulates the largest constraint of each
logic slice besides its one point, 18 runs in five batches (14.5 s on two threads). ``python3 -m
jouleslice.outputcap`` runs one operating point for each logic slice and corner and four triangle transients
(7 s of one thread). The layout check of the device sizes and tie contacts, the OpenSTA paths and the tests
of the new checks take about a minute together. One clean-clone run of ``.ci/run`` with an empty HOME, held to
two cores of this 8-core machine with ``taskset -c 0,1``, gave:

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 12 12 12

   * - Run
     - Wall (min)
     - characterise (s)
     - constraints (s)
     - spec check (s)
     - faults check (s)
   * - commit 44b0fd2
     - 47.4
     - 618
     - 577
     - 888
     - 254
   * - commit f0abf54
     - 55.9
     - 737
     - 712
     - 1089
     - 337

Other runs shared the rest of the machine for the first quarter of an hour of the first run. The second ran
alone an hour later, with the module split of the next section and the same simulations, and every step
took about a fifth longer. The host's speed moves that much between runs, so at the slow end the margin to
the hour on two cores is about four minutes. The locked limits now run the
kit chain at tt and 27 C for their study rows, beside our own rows at -40, 27 and 125 C, and signoff runs the
chain once for each point. Should CI head past its hour, our kit rows can still drop to -40 and 125 C.

Cost per logic slice
--------------------

On two cores (the run on commit 44b0fd2 above) the characterisation took 1168 CPU-seconds and the setup and
hold search 1063 for the four logic slices at both corners, about 4.9 and 4.4 CPU-minutes for each logic
slice. Most of the characterisation is the pipeline bench: a deck of one cell and corner split by bench took
2.3 s of one thread for the capacitance runs, 38 s for the arc bench and 75 s for the pipeline bench
(js_ecrl_xor2 at tt, the three parts of the deck of commit 44b0fd2 run side by side with ngspice). Each edge is drawn in 32
straight pieces, and every corner of a piece is a breakpoint that cuts ngspice's step, so the edges, not the
holds, set the count of time points.

We measured what looser settings would move before changing any. Each trial characterised js_ecrl_xor2 at tt
on the full grid with one setting changed in the run, and compared every figure of its data file with the
data file of commit 8bf9b68, whose characterisation is the committed libraries'. Other runs shared the
machine, so the CPU times compare only among the runs made together, the three reltol rows and the two rows
of pieces.

.. list-table::
   :header-rows: 1
   :widths: 34 14 52

   * - Setting
     - CPU (s)
     - Largest move of a figure of the library
   * - reltol 1e-6, 32 pieces an edge (as committed)
     - 107.2
     - none (the figures came out equal)
   * - reltol 1e-5
     - 85.8
     - enable delay 7.8%, held-input cycle energy 5.7%, pipeline cycle energy 1.3%
   * - reltol 1e-4
     - 86.6
     - enable delay 10.9%, rise transition 2.4%, disable delay 1.4%
   * - 16 pieces an edge in both benches
     - 70.8
     - enable delay 2.3%, disable delay 0.7%, held-input cycle energy 5.2%
   * - 8 pieces an edge in both benches
     - 55.2
     - enable delay 4.1%, rise transition 3.6%, pipeline cycle energy 1.6%

The enable delay of a slow PC edge is a small difference between two late crossings, so every change of the
time steps moves it by more than the 1% that signoff's rebuilt check allows. The pipeline bench alone at 16
pieces an edge (the arc bench kept at 32) left the rising and falling energies of every logic slice at both
corners within 0.16% of the committed ones, and its cycle energy within 2.6%, but took only 8 to 14% off each
cell and corner's characterisation. The setup and hold search already runs at reltol 1e-4 with 16 pieces an
edge, and a figure sits on a grid of 1/64 edge (3.9% of the PFAL setup of 14.69 ns at 13.56 MHz), so any
change to its numerics can move a figure by a whole grid step. None of these settings halves the cost within
1%, so the characteriser and the search run as before, and halving the cost per logic slice stays open.
