# jouleslice flow: build every view from source, then sign off.

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := all

export PDK := ihp-sg13g2
export PDK_ROOT

KIT_CELLS := sg13g2_xor2_1
CONFIG := signoff/jouleslice.toml

# the flow's Python 3.11 and the layout environment's Python 3.12
PY := build/py311/bin/python
VENV_PY := build/venv/bin/python
PYTHON311 ?= $(shell command -v python3.11 || command -v python3)

# the cells, from the cell table, which the standard library reads before any environment exists
CELL_TABLE := cells/cells.toml
CELLS := $(shell $(PYTHON311) -m jouleslice.cells names --table $(CELL_TABLE))
ifneq ($(.SHELLSTATUS),0)
$(error the cell table $(CELL_TABLE) cannot be read)
endif
# the arrays, from their descriptions, which need the kit's rule values through the template
ARRAYS := $(shell $(PYTHON311) -m jouleslice.array names)
ifneq ($(.SHELLSTATUS),0)
$(error the array descriptions in jouleslice/array.py cannot be read)
endif
PYTHON312 ?= $(firstword $(shell for v in $$(pyenv versions --bare 2>/dev/null | grep '^3\.12'); do PYENV_VERSION=$$v pyenv which python3.12 && break; done; command -v python3.12 2>/dev/null || true))
UV := $(PYTHON311) -m uv

.PHONY: all setup gds netlists lef views benches extract lib signoff picture array-fault-views test unit clean

all: extract lib signoff

# environments
setup: build/py311/.done build/venv/.done

build/py311/.done: pyproject.toml
	$(PYTHON311) -m uv --version >/dev/null 2>&1 || $(PYTHON311) -m pip install --quiet uv
	$(UV) venv --quiet --allow-existing --python $(PYTHON311) build/py311
	$(UV) pip install --python build/py311/bin/python --quiet -e '.[test]'
	touch $@

build/venv/.done:
	$(PYTHON311) -m uv --version >/dev/null 2>&1 || $(PYTHON311) -m pip install --quiet uv
	@test -n "$(PYTHON312)" || { echo "setup: no Python 3.12 found (set PYTHON312=...)" >&2; exit 1; }
	$(UV) venv --quiet --allow-existing --python $(PYTHON312) build/venv
	$(UV) pip install --python build/venv/bin/python --quiet 'gdsfactory~=9.51.0' 'gplugins[sax]~=2.1.0' pdk-schema scikit-rf
	$(UV) pip install --python build/venv/bin/python --quiet --no-deps ihp-gdsfactory==2.0.1
	touch $@

# views
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LEFS := $(CELLS:%=build/lef/%.lef)
ARRAY_GDS := $(ARRAYS:%=build/gds/%.gds)
ARRAY_NETLISTS := $(ARRAYS:%=build/netlist/%.spice)
ARRAY_LEFS := $(ARRAYS:%=build/lef/arrays/%.lef)
ARRAY_SOURCES := jouleslice/array.py jouleslice/sequence.py
LAYOUT_SOURCES := $(CELL_TABLE) jouleslice/cells.py jouleslice/numeric.py $(ARRAY_SOURCES) $(filter-out layout/lef.py,$(wildcard layout/*.py)) layout/slices/__init__.py

gds: $(GDS) $(ARRAY_GDS)
netlists: $(NETLISTS) $(ARRAY_NETLISTS)
lef: $(LEFS) $(ARRAY_LEFS)

# one run draws every slice and array, because loading gdsfactory takes most of its time
$(GDS) $(ARRAY_GDS) &: $(CELLS:%=layout/slices/%.py) $(LAYOUT_SOURCES) | build/venv/.done
	$(VENV_PY) layout/build.py --out build/gds $(CELLS) $(ARRAYS)

.SECONDEXPANSION:
build/netlist/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym $(CELL_TABLE) jouleslice/netlist.py | build/py311/.done
	$(PY) -m jouleslice.netlist --table $(CELL_TABLE) --out build/netlist $*

# an array's netlist comes from its description and the slices' schematics, never from its layout
$(ARRAY_NETLISTS): build/netlist/%.spice: $(NETLISTS) $(ARRAY_SOURCES) $(CELL_TABLE) | build/py311/.done
	$(PY) -m jouleslice.array netlist $* --netlists build/netlist --out $@

$(LEFS): build/lef/%.lef: build/gds/%.gds layout/lef.py layout/rules.py | build/venv/.done
	mkdir -p build/lef
	$(VENV_PY) layout/lef.py --gds $< --cell $* --out $@

$(ARRAY_LEFS): build/lef/arrays/%.lef: build/gds/%.gds layout/lef.py layout/rules.py $(ARRAY_SOURCES) | build/venv/.done build/py311/.done
	mkdir -p build/lef/arrays
	$(VENV_PY) layout/lef.py --gds $< --cell $* --out $@ --ports "$$($(PY) -m jouleslice.array ports $*)" \
		--directions "$$($(PY) -m jouleslice.array directions $*)"

# extraction, characterisation and Liberty
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
ARRAY_EXTRACTED := $(ARRAYS:%=build/extracted/%.spice)
CORNERS := tt ss
CHARACTERISED := $(foreach corner,$(CORNERS),$(CELLS:%=build/char/$(corner)/%.json))
CHARACTERISER := jouleslice/cells.py jouleslice/numeric.py jouleslice/spice.py jouleslice/benchnetlist.py \
	jouleslice/measurement.py jouleslice/characterise.py jouleslice/datafile.py
LIB_tt := jouleslice_tt_1p20V_27C
LIB_ss := jouleslice_ss_1p08V_125C
LIBS := build/lib/$(LIB_tt).lib build/lib/$(LIB_ss).lib
WORKERS ?= $(shell nproc)

extract: $(EXTRACTED) $(ARRAY_EXTRACTED)

$(EXTRACTED) &: $(GDS) $(NETLISTS)
	signoff extract $(CONFIG) $(CELLS) $(KIT_CELLS)

$(ARRAY_EXTRACTED) &: $(ARRAY_GDS) $(ARRAY_NETLISTS)
	signoff extract $(CONFIG) $(ARRAYS)

# the benches take each slice's well fixture from the configuration; setup and hold join each data file
$(CHARACTERISED) &: $(EXTRACTED) $(CONFIG) $(CELL_TABLE) $(CHARACTERISER) jouleslice/constraints.py jouleslice/crosscheck.py jouleslice/outputcap.py | build/py311/.done
	$(PY) -m jouleslice.characterise $(CORNERS:%=--corner %) --out build/char --workers $(WORKERS) $(CELLS)
	$(PY) -m jouleslice.constraints $(CORNERS:%=--corner %) --out build/char --workers $(WORKERS) $(CELLS)
	$(PY) -m jouleslice.constraints --check --out build/char --workers $(WORKERS)
	$(PY) -m jouleslice.outputcap --char build/char
	$(PY) -m jouleslice.crosscheck --corner tt
	$(PY) -m jouleslice.crosscheck --corner ss

build/lib/jouleslice_%.lib: $(CHARACTERISED) $(CELLS:%=lef/%.lef) $(CELL_TABLE) jouleslice/liberty.py jouleslice/constraints.py jouleslice/datafile.py jouleslice/measurement.py jouleslice/numeric.py
	mkdir -p build/lib
	$(PY) -m jouleslice.liberty --corner $(firstword $(subst _, ,$*)) --char build/char --lef lef --out $@ $(CELLS)

lib: $(LIBS)

# the pipe and kit benches; every figure of pipe_ecrl_xor2 and kit_xor2 at one point against a second simulation,
# and the energy of pipe_ecrl_xor2 against the characteriser's pipeline bench at its transition and load
BENCH_DECKS := $(wildcard benches/pipe_*.sp) benches/kit_xor2.sp
PIPE_CHECK := build/pipe/check.txt
PIPE_SOURCES := jouleslice/pipe.py jouleslice/pipedeck.py jouleslice/pipefigures.py jouleslice/pipecheck.py

benches: | build/py311/.done
	$(PY) -m jouleslice.pipe write
	$(PY) -m jouleslice.arraybench write

$(PIPE_CHECK): $(EXTRACTED) $(CHARACTERISED) $(BENCH_DECKS) $(CONFIG) $(PIPE_SOURCES) $(CHARACTERISER) | build/py311/.done
	mkdir -p build/pipe
	$(PY) -m jouleslice.pipe check --out build/pipe | tee $@.part
	mv $@.part $@

# the picture of the demonstrator in doc/array.rst, drawn from its GDS with the kit's layer colours
picture: build/gds/array_demo.gds | build/venv/.done
	$(VENV_PY) layout/picture.py --gds build/gds/array_demo.gds --cell array_demo --out doc/array_demo.png

# every figure of the array bench at one point against a second simulation
ARRAY_CHECK := build/arraybench/check.txt

$(ARRAY_CHECK): $(ARRAY_EXTRACTED) benches/array.sp $(CONFIG) jouleslice/arraybench.py $(PIPE_SOURCES) | build/py311/.done
	mkdir -p build/arraybench
	$(PY) -m jouleslice.arraybench check --out build/arraybench/check | tee $@.part
	mv $@.part $@

# what a planted fault of the array description rebuilds in signoff's copy of the project
array-fault-views: | build/venv/.done build/py311/.done
	$(VENV_PY) layout/build.py --out build/gds array_demo
	$(PY) -m jouleslice.array netlist array_demo --netlists build/netlist --out build/netlist/array_demo.spice
	$(PY) -m jouleslice.arraybench write

# every transistor of the slices against the cell table's sizing, and the substrate-tie contacts under the
# VSS rails against the template; both run before either stops the flow
LAYOUT_CHECK := build/checks/layout.txt

$(LAYOUT_CHECK): $(GDS) $(NETLISTS) $(CELL_TABLE) jouleslice/sizes.py jouleslice/ties.py layout/template.py | build/py311/.done
	mkdir -p build/checks
	status=0; \
	$(PY) -m jouleslice.sizes --netlists build/netlist --gds build/gds $(CELLS) > $@.part || status=1; \
	$(PY) -m jouleslice.ties --gds build/gds $(CELLS) >> $@.part || status=1; \
	cat $@.part; test $$status = 0
	mv $@.part $@

# copies the rebuilt views over the committed ones, which [[rebuilt]] then holds equal, writes the Verilog
# models with the delays of the committed typical library, and the arrays' structural Verilog
views: $(LEFS) $(LIBS)
	cp $(LEFS) lef/
	cp $(LIBS) lib/
	$(PY) -m jouleslice.specify --lib lib/$(LIB_tt).lib
	for array in $(ARRAYS); do $(PY) -m jouleslice.array verilog $$array --out cells/$$array/$$array.v; done

signoff: $(GDS) $(NETLISTS) $(LEFS) $(ARRAY_GDS) $(ARRAY_NETLISTS) $(ARRAY_LEFS) $(LIBS) $(PIPE_CHECK) $(ARRAY_CHECK) $(LAYOUT_CHECK)
	signoff run $(CONFIG)

# tests
unit: setup
	$(PY) -m pytest -q tests

test: unit signoff

clean:
	rm -rf build
