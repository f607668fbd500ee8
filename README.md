# jouleslice

jouleslice is a library of charge-recovery (adiabatic) datapath slices for IHP SG13G2. A slice is one bit of
one stage of a 4-bit, four-phase pipeline, clocked and powered by its power-clock PC. The library holds ECRL
and PFAL XOR2, INV and AND2 slices, each with ordinary NMOS and with isolated NMOS whose body is the bias line
VBN, plus tap, end and fill slices. Every figure it publishes comes from ngspice on the extracted layout, side
by side with the kit's sg13g2_xor2_1 in the same run.

The five central slices (js_ecrl_xor2, js_ecrl_xor2_iso, js_pfal_xor2, js_pfal_xor2_iso and js_tap) are
drawn, pass signoff's drawn checks, and are characterised at tt (1.20 V, 27 C) and ss (1.08 V, 125 C) into
lib/. signoff/pending lists every cell, bench, fault and study figure that is not built yet, and every check
that signoff cannot serve for a slice powered by its clock.

## Set-up on a fresh machine

    make          # builds every view from source and runs the whole sign-off
    make test     # runs the unit tests, then the same build and sign-off

Both commands create their own environments on first use (`make setup`): a Python 3.11 virtual environment
for the flow and tests in build/py311, and a Python 3.12 one in build/venv with gdsfactory 9.51,
gplugins[sax] 2.1, pdk-schema, scikit-rf and ihp-gdsfactory 2.0.1 (installed with --no-deps) for layout.
Both are made with uv, which the Makefile installs with pip if it is missing.

## Tools the project needs

The kit IHP SG13G2 under $PDK_ROOT (ihp-sg13g2), xschem, KLayout, Magic, netgen, ngspice, Icarus Verilog,
Verilator, Python 3.11 and 3.12, GNU make, and `signoff`, the sign-off command. `signoff run
signoff/jouleslice.toml` judges what the flow has built, and its last line decides. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, and CI prints that
list after each run.

## Flow

| Target | Does |
|---|---|
| setup | the two virtual environments in build/ |
| gds | every slice layout into build/gds (layout/build.py) |
| netlists | xschem netlists of every schematic into build/netlist |
| lef | LEF of every slice into build/lef (layout/lef.py) |
| extract | `signoff extract` for every cell and for sg13g2_xor2_1, into build/extracted |
| lib | characterisation of the extracted slices at tt and ss (jouleslice.characterise), its cross-checks (jouleslice.crosscheck), and Liberty into build/lib (jouleslice.liberty) |
| views | copies the rebuilt LEF and Liberty to lef/ and lib/, and writes the Verilog models with the delays of the typical library |
| signoff | `signoff run signoff/jouleslice.toml`, whole |
| test | the unit tests, then the build and sign-off above |

## Repository

| Path | Holds |
|---|---|
| cells/NAME/ | schematic, symbol and Verilog model of one slice |
| layout/ | template.py (the template's numbers), devices.py (the kit's SG13_dev PCells), slices/, lef.py |
| jouleslice/ | the flow's Python package |
| signoff/ | jouleslice.toml, jouleslice.limits.toml, pending |
| lef/, lib/ | committed LEF and Liberty views, which signoff holds equal to the rebuilt ones |
| doc/ | template, sizing, design review and CI budget |
| tests/ | pytest; tests/cases/ for inputs we write, tests/fixtures/ for files from elsewhere, tests/faults/ for patches |
