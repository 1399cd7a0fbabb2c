VENV ?= .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/.installed
JOBS ?= 8
PRIMITIVES := prim_hvpmos prim_hvnmos prim_rppd prim_cmim
GDS := $(PRIMITIVES:%=build/gds/%.gds)
SIZING := blocks/alpf/sizing.toml
# a second sizing drawn and extracted beside the stage, so the generator and its wiring estimate are
# held on a stage that the sizer did not make
CHECK := alpf_first_cut
CHECK_SIZING := tests/cases/first_cut.toml

.PHONY: all layout schematic test pytest signoff tables figures size verify crossings benchmark lock clean

all: layout schematic

# the environment is made on first use, with the test and plot extras
$(INSTALLED): pyproject.toml
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e ".[test,plot]"
	touch $@

layout: $(GDS) build/gds/alpf.gds build/gds/$(CHECK).gds

build/gds/%.gds: binsize/layout/*.py | $(INSTALLED)
	$(PYTHON) -m binsize.layout.build build/gds $*

build/gds/alpf.gds: $(SIZING) binsize/layout/*.py binsize/sizing.py binsize/xschem.py | $(INSTALLED)
	$(PYTHON) -m binsize.cli layout alpf $(SIZING) --out $@

build/gds/$(CHECK).gds: $(CHECK_SIZING) binsize/layout/*.py binsize/sizing.py binsize/xschem.py | $(INSTALLED)
	$(PYTHON) -m binsize.cli layout alpf $(CHECK_SIZING) --cell $(CHECK) --out $@

# xschem writes no netlist and no message without its folder in HOME
schematic: build/netlist/alpf.spice build/netlist/$(CHECK).spice

build/netlist/alpf.spice build/xschem/alpf.sch build/xschem/sizing.inc &: $(SIZING) binsize/xschem.py binsize/sizing.py | $(INSTALLED)
	mkdir -p "$(HOME)/.xschem"
	$(PYTHON) -m binsize.cli schematic alpf $(SIZING) --sch build/xschem/alpf.sch \
		--include build/xschem/sizing.inc --netlist build/netlist/alpf.spice

build/netlist/$(CHECK).spice: $(CHECK_SIZING) binsize/xschem.py binsize/sizing.py | $(INSTALLED)
	mkdir -p "$(HOME)/.xschem"
	$(PYTHON) -m binsize.cli schematic alpf $(CHECK_SIZING) --cell $(CHECK) --sch build/xschem/$(CHECK).sch \
		--include build/xschem/$(CHECK).inc --netlist $@

test: all pytest signoff

pytest: | $(INSTALLED)
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/alpf.toml

# the whole characterisation (reports/characterisation.md); not part of all or test
tables: | $(INSTALLED)
	$(PYTHON) -m binsize.cli characterise -j $(JOBS)

# the sizing of the stage and the model's check against ngspice, neither part of all or test
size: | $(INSTALLED)
	$(PYTHON) -m binsize.cli size alpf
	$(PYTHON) -m binsize.cli schematic alpf

verify: | $(INSTALLED)
	$(PYTHON) -m binsize.cli verify alpf --report reports/alpf/prediction.md

crossings: | $(INSTALLED)
	$(PYTHON) -m binsize.cli crossings alpf -j $(JOBS)

# the model's speed against ngspice on one core (reports/performance.md); not part of all or test
benchmark: | $(INSTALLED)
	$(PYTHON) -m binsize.cli benchmark alpf

figures: | $(INSTALLED)
	$(PYTHON) -m binsize.figures --tables data/gmid --out doc/figures

lock:
	rsync -rl --exclude pending ../shared/lock/ ./

clean:
	rm -rf build
