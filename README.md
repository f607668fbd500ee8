# jouleslice

jouleslice is a library of charge-recovery (adiabatic) datapath slices for IHP SG13G2. A slice is one bit of
one stage of a 4-bit, four-phase pipeline, clocked and powered by its power-clock PC. Every figure the library
publishes comes from ngspice on the extracted layout, side by side with the kit's sg13g2_xor2_1 in the same run.

Five slices are built. They are drawn, pass signoff's drawn checks, and are characterised at tt (1.20 V, 27 C)
and ss (1.08 V, 125 C) into lib/.

| Cell | Logic (dual rail) | Circuit |
|---|---|---|
| js_ecrl_xor2 | Y = A xor B, Y_N = not Y | ECRL, NMOS body on the substrate (VSS) |
| js_ecrl_xor2_iso | as above | ECRL, NMOS in an isolated PWell whose body is VBN |
| js_pfal_xor2 | as above | PFAL, NMOS body on the substrate |
| js_pfal_xor2_iso | as above | PFAL, NMOS in an isolated PWell on VBN |
| js_tap | none | substrate ties, the power-clock trunks PC0 to PC3 and the VBN trunk |

The pipe benches (doc/benches.rst) run each XOR2 slice in a four-phase chain on its extracted netlist at
both corners, at -40, 27 and 125 C, at 13.56 and 100 MHz, and for the _iso slices at VBN -0.60, 0 and +0.30 V,
beside four sg13g2_xor2_1 in the same chain. js_ecrl_xor2 and js_pfal_xor2 meet every spec row at every point,
and the two _iso slices at every point but 125 C with VBN +0.30 V, where the kit's isolbox junction model
stops ngspice (signoff/pending). Energy per cycle at tt and 27 C (VBN 0), from the run named in
doc/pipe_results.rst:

| Cell | 13.56 MHz (fJ) | 100 MHz (fJ) |
|---|---|---|
| js_ecrl_xor2 | 2.13 | 3.04 |
| js_ecrl_xor2_iso | 2.47 | 6.11 |
| js_pfal_xor2 | 0.84 | 1.32 |
| js_pfal_xor2_iso | 1.32 | 4.57 |
| sg13g2_xor2_1 (aligned inputs, leakage included) | 5.74 | 5.82 |

The Liberty describes each slice as the clocked, three-state cell it is: a flip-flop clocked by PC rising,
whose outputs are driven only while PC is high (three_state "!PC"), with an enable arc from PC rising and a
disable arc from PC falling for every legal state. The enable arcs and rise transitions are characterised with
the inputs held through each cycle and the same load on both outputs, entering each state from the one before it
in the cell table's Gray order, so the true output flips in every cycle. For the ECRL slices the tables hold for
that sequence only: a state that repeats the cycle before's starts from its leftover and rises markedly sooner,
and another preceding state moves the delay and transition too. The PFAL slices and every disable arc do not
depend on the history. Each input rail has a setup and a hold to PC rising at the
ends of the PC transition index and at the transitions of a 13.56 MHz and a 100 MHz sinusoidal PC, searched
from the pipeline's own timing, so that two stages on neighbouring phases time cleanly in OpenSTA at both
frequencies (tests/test_stapath.py, jouleslice.stapath). The
energy per PC cycle is characterised with the inputs timed as in the pipeline, arriving with the phase
before and withdrawn during the slice's hold (doc/crosscheck.rst).

Two generated arrays show that the slices tile. array_demo is the demonstrator, eight stages of four bits on
PC0 to PC3 in turn, cycling the four XOR2 kinds, which folds an input word and eight operand words on Metal5
buses into their checksum. array_abut places every cell beside every other in both orders and above every
other. Both pass signoff's drc, lvs, pex and lef, and the array bench runs the extracted array_demo on four
phases at 13.56 MHz (doc/array.rst).

The ECRL and PFAL INV and AND2 slices, the end and fill slices and the study are planned and not built yet. signoff/pending lists each of them, every bench and fault that is not built,
and every check that signoff cannot serve for a slice powered by its clock.

Each cell has one entry in cells/cells.toml (its kind, ports, dual-rail pairs, legal input states, function
and layout function), and the table's sizing gives every device's width by kind and role. The layout, the views, the characteriser, the tests and the Makefile read the cells
from there through jouleslice/cells.py, and signoff/jouleslice.toml is held equal to it by a test.

## Set-up on a fresh machine

    make          # builds every view from source and runs the whole sign-off
    make test     # runs the unit tests, then the same build and sign-off

Both commands create their own environments on first use (`make setup`): a Python 3.11 virtual environment
for the flow and tests in build/py311, and a Python 3.12 one in build/venv with gdsfactory 9.51,
gplugins[sax] 2.1, pdk-schema, scikit-rf and ihp-gdsfactory 2.0.1 (installed with --no-deps) for layout.
Both are made with uv, which the Makefile installs with pip if it is missing.

## Tools the project needs

The kit IHP SG13G2 under $PDK_ROOT (ihp-sg13g2), xschem, KLayout, Magic, netgen, ngspice, OpenSTA, Icarus Verilog,
Verilator, Python 3.11 and 3.12, GNU make, and `signoff`, the sign-off command. `signoff run
signoff/jouleslice.toml` judges what the flow has built, and its last line decides. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, and CI prints that
list after each run.

## Flow

| Target | Does |
|---|---|
| setup | the two virtual environments in build/ |
| gds | every slice and array layout into build/gds (layout/build.py) |
| netlists | xschem netlists of every schematic into build/netlist, with the ports of the cell table, and the arrays' netlists from their descriptions (jouleslice.array) |
| lef | LEF of every slice into build/lef, and of every array into build/lef/arrays (layout/lef.py) |
| extract | `signoff extract` for every cell and array and for sg13g2_xor2_1, into build/extracted |
| lib | characterisation of the extracted slices at tt and ss (jouleslice.characterise), setup and hold of their input pairs (jouleslice.constraints), the cross-checks (jouleslice.crosscheck, jouleslice.constraints --check, and jouleslice.outputcap for the output capacitances against the extracted nets), and Liberty into build/lib (jouleslice.liberty) |
| benches | writes the pipe and kit_xor2 decks (jouleslice.pipe) and the array bench (jouleslice.arraybench) into benches/ |
| views | copies the rebuilt LEF and Liberty of the slices to lef/ and lib/, writes the Verilog models with the delays, setups and holds of the typical library (jouleslice.specify), and the arrays' structural Verilog (jouleslice.array) |
| picture | draws build/gds/array_demo.gds into doc/array_demo.png (layout/picture.py) |
| signoff | every figure of pipe_ecrl_xor2, kit_xor2 and the array bench at one point against a second simulation (`python3 -m jouleslice.pipe check`, `python3 -m jouleslice.arraybench check`), every transistor of the cells against the cell table's sizing (`python3 -m jouleslice.sizes`) and their substrate-tie contacts against the template (`python3 -m jouleslice.ties`), then `signoff run signoff/jouleslice.toml`, whole |
| test | the unit tests, then the build and sign-off above |

## Repository

| Path | Holds |
|---|---|
| cells/cells.toml | the cell table, one entry for each cell |
| cells/NAME/ | schematic, symbol and generated Verilog model of one slice, or the generated structural Verilog of one array |
| layout/ | rules.py (rule values from the kit's technology file), template.py (the template's numbers), devices.py (the kit's SG13_dev PCells), parts.py (the frame and wiring pieces every slice shares), isolation.py (the isolated PWell), slices/ (one generator for each cell), arrays.py (the arrays from their descriptions), build.py (writes the GDS), lef.py (writes the LEF), picture.py (draws a cell into a PNG), samegds.py (compares two folders of GDS cell by cell, shape by shape and instance by instance) |
| jouleslice/ | the flow's Python package, one module for each job (below); array.py holds the array descriptions |
| benches/ | the pipe benches of the XOR2 slices and the kit_xor2 chain (generated by jouleslice.pipe, doc/benches.rst), the array bench (generated by jouleslice.arraybench, doc/array.rst), and the decks of the sizing sweeps and of the tap's and the abutment array's benches |
| signoff/ | jouleslice.toml, jouleslice.limits.toml (the specification's locked part), pending |
| lef/, lib/ | committed LEF and Liberty views, which signoff holds equal to the rebuilt ones |
| doc/ | template, sizing, cross-checks, pipe benches and their results, arrays, design review and CI budget |
| tests/ | pytest; tests/cases/ for inputs we write, tests/faults/ for the planted faults |

## The flow's Python package

Each module of jouleslice/ does one job, and a module with a command line runs as `python3 -m jouleslice.MODULE`.

| Module | Holds |
|---|---|
| cells | the reader of the cell table, with the grid of the characterisation and the two operating frequencies |
| config | the reader of signoff/jouleslice.toml, with each cell's fixture |
| numeric | the finite-number test that every reader of a TOML or JSON value uses |
| spice | ngspice runs with the kit's models, and the corners |
| netlist | the xschem netlists of the schematics |
| wells | the well junctions on PC of a slice, sized from its GDS |
| benchnetlist | the characteriser's arc, pipeline and capacitance benches |
| measurement | the parsing and checking of the characteriser's measurements, and the delay and slew thresholds |
| characterise | the characterisation run of each cell and corner, which writes its data file |
| datafile | the one reader of a data file, which checks its cell, corner and numbers |
| constraints | the setup and hold search, and its second simulation |
| crosscheck | the energy, output capacitance and delays against calculations and simulations of our own |
| outputcap | the output capacitances against the extracted output nets |
| liberty | the Liberty writer |
| libertyreader | the Liberty reader |
| verilog | the Verilog models from the cell table |
| specify | the Verilog models with the delays, setups and holds of the typical library |
| stapath | two stages on neighbouring phases timed by OpenSTA |
| pipe | the command line of the pipe benches (write, figures, check, table) |
| pipedeck | the pipe and kit_xor2 decks |
| pipefigures | the figures of a pipe or kit bench from its log, as signoff's post prints them |
| pipecheck | the pipe and kit benches against second simulations and the characteriser's pipeline bench |
| pipetable | the results table of a sign-off run, doc/pipe_results.rst |
| sequence | the input sequences that the benches and the abutment array share |
| array | the array descriptions, and the arrays' netlists and structural Verilog |
| arraybench | the array bench, its figures and its second simulation |
| gds | the reading of one cell of a GDS file |
| sizes | every transistor of the slices against the cell table's sizing |
| ties | the substrate-tie contacts against the template |
| sizing | the sizing sweeps of doc/sizing.rst |
