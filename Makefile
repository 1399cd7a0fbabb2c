PYTHON ?= python3
PRIMITIVES := prim_hvpmos prim_hvnmos prim_rppd prim_cmim
GDS := $(PRIMITIVES:%=build/gds/%.gds)

.PHONY: all layout test pytest signoff lock clean

all: layout

layout: $(GDS)

build/gds/%.gds: binsize/layout/*.py
	$(PYTHON) -m binsize.layout.build build/gds $*

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/alpf.toml

lock:
	rsync -rl --exclude pending ../shared/lock/ ./

clean:
	rm -rf build
