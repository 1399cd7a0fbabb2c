PYTHON ?= python3
JOBS ?= 8
PRIMITIVES := prim_hvpmos prim_hvnmos prim_rppd prim_cmim
GDS := $(PRIMITIVES:%=build/gds/%.gds)

.PHONY: all layout test pytest signoff tables figures lock clean

all: layout

layout: $(GDS)

build/gds/%.gds: binsize/layout/*.py
	$(PYTHON) -m binsize.layout.build build/gds $*

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/alpf.toml

# the whole characterisation (reports/characterisation.md); not part of all or test
tables:
	$(PYTHON) -m binsize.cli characterise -j $(JOBS)

figures:
	$(PYTHON) -m binsize.figures --tables data/gmid --out doc/figures

lock:
	rsync -rl --exclude pending ../shared/lock/ ./

clean:
	rm -rf build
