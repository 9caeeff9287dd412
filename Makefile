PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --tcl 'set undo_type memory; set lvs_netlist 0; set top_is_subckt 1' --rcfile $(XSCHEMRC)

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/spice/%.spice)

.PHONY: all netlists seq
all: build demo

netlists: $(NETLISTS)

build/spice/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $< >/dev/null
	@test -s $@

include synth/seq.mk

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: build demo test unit signoff
build: netlists seq

# Quarter-scale DC input at the typical corner, corrected mean printed by the bench
demo: build
	signoff sim signoff/tabis.toml mean --corner tt --samples 0

unit: seq
	$(PYTHON) -m pytest -q tests

signoff: build
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: unit signoff
