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

export PDK_ROOT PDK

.PHONY: all venv tables size plots layout signoff test clean

all: tables size layout signoff

venv: $(INSTALLED)

$(INSTALLED): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --editable ".[test]"
	touch $@

# finch does nothing when build/tables/manifest.json matches
tables: $(INSTALLED)
	$(FINCH) tables

plots: tables
	$(FINCH) plot

size: tables build/size/channel.json

build/size/channel.json: designs/channel.toml signoff/channel.limits.toml $(wildcard finch/*.py finch/sizing/*.py) build/tables/manifest.json
	$(FINCH) size

layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl $(wildcard layout/lib/*.tcl)
	mkdir -p build/gds build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1 || { tail -n 30 $*.log; exit 1; }
	@# magic exits 0 after a script error, so its log is read too
	@! grep -n -i "^error\|error parsing\|invalid command name" build/layout/$*.log
	test -s $@

signoff: layout
	signoff run signoff/channel.toml

test: size
	$(PYTHON) -m pytest -q -n auto

clean:
	rm -rf build
