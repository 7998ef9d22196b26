# HOSIC build and test

LEAVES := hosic_amp hosic_bias hosic_switch hosic_ladder hosic_comparator
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory'
HOME ?= /tmp

.PHONY: all netlists test unit signoff convert pilot switch-ron clean

all: netlists

netlists: $(NETLISTS)

# Netlist each leaf schematic
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) $<
	@grep -q '^\*\*\.subckt $*\b' $@

# Unit tests of the project's own scripts
unit:
	tclsh tests/all.tcl

# Every sign-off configuration, then the open items
signoff: netlists
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit signoff

# One transistor conversion at typical
convert: netlists
	signoff sim signoff/hosic.toml convert --corner tt

# Ten-cycle pilot of the whole converter, for CPU time
pilot: netlists
	signoff sim signoff/hosic.toml pilot --corner tt

# Switch on-resistance sweep at ss_cold and tt
switch-ron: netlists
	signoff sim signoff/hosic.toml switch_ron --corner ss_cold,tt

clean:
	rm -rf build
