ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
VENV := build/venv
PYTHON := $(VENV)/bin/python
FINCH := $(VENV)/bin/finch
INSTALLED := $(VENV)/installed
CELLS := replica_core
LIMITS := signoff/channel.limits.toml
MANIFEST := build/tables/manifest.json

export PDK_ROOT PDK

.PHONY: all venv tables corner-tables size netlist plots layout signoff test proof-mismatch clean FORCE

all: size netlist layout signoff

venv: $(INSTALLED)

$(INSTALLED): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --editable ".[test]"
	touch $@

# every device at every process corner and temperature, 45 tables;
# finch does nothing when build/tables/manifest.json lists them all current
tables: $(INSTALLED)
	$(FINCH) tables

# the 21 tables that the sizing reads: every device at the process and temperature of each corner of $(LIMITS)
corner-tables: $(MANIFEST)

# always run: finch leaves the manifest untouched, and so the sizing up to date, when it lists the 21 current
$(MANIFEST): $(INSTALLED) FORCE
	$(FINCH) tables --limits $(LIMITS)

FORCE:

plots: tables
	$(FINCH) plot

size: build/size/channel.json

build/size/channel.json: designs/channel.toml $(LIMITS) $(wildcard finch/*.py finch/sizing/*.py) $(MANIFEST)
	$(FINCH) size

# the Hdl21 netlist and the plain writer's, from one rule
netlist: build/netlist/channel.spice

build/netlist/channel.spice: build/size/channel.json $(wildcard finch/generators/*.py) finch/netlist.py
	$(FINCH) netlist

layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl $(wildcard layout/lib/*.tcl)
	mkdir -p build/gds build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1 || { tail -n 30 $*.log; exit 1; }
	@# magic exits 0 after a script error, so its log is read too
	@! grep -n -i "^error\|error parsing\|invalid command name" build/layout/$*.log
	test -s $@

signoff: layout netlist
	signoff run signoff/channel.toml

# the thirty-sample mismatch run of the replica bench takes about seven core-minutes, so CI leaves it to
# make proof-mismatch
test: size
	$(PYTHON) -m pytest -q -n auto --dist loadgroup -m "not mismatch"

proof-mismatch: size
	$(PYTHON) -m pytest -q -m mismatch

clean:
	rm -rf build
