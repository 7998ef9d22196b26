# HOSIC build and test

LEAVES := hosic_amp hosic_bias hosic_switch hosic_ladder hosic_comparator
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DESIGN := runs/hosic_design.toml
CROSSED := ss_cold_hv,ff_hot_lv,ff_cold_lv,tt_rc_high,tt_rc_low,ss_cold_rc_low,ff_hot_rc_high
JOBS ?= 2
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory'
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/gds/hosic_integrator.gds
EXTRACTED := build/extracted/hosic_integrator.spice
MERGED := build/extracted/hosic_integrator_merged.spice
DECISION := build/gds/hosic_decision.gds
COSIM := build/cosim/hosic_seq.vvp
HOME ?= /tmp

.PHONY: all netlists layout extracted layout-plot plots model-plots test unit signoff convert pilot switch-ron crossed input-cm sequencer flow cosim clean

all: netlists layout extracted

netlists: $(NETLISTS)

layout: $(LAYOUT) $(DECISION)

extracted: $(MERGED)

# Netlist each leaf schematic
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) $<
	@grep -q '^\*\*\.subckt $*\b' $@

# Draw a block, with Magic's messages in a log
build/gds/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	$(MAGIC) $< < /dev/null > build/gds/$*.log 2>&1 || true
	@grep '^layout:' build/gds/$*.log || true
	@test -f $@ || (tail -20 build/gds/$*.log; exit 1)

# Extract the drawn core, then merge its parallel fingers into the netlist that every configuration simulates
# Extract with a copy of the core's configuration that lacks its extracted key, because signoff refuses a
# configuration whose extracted netlist is not there yet. `make layout` leaves the merged netlist as it was,
# so a planted layout fault aimed at a simulated row needs `make layout extracted` as its build.
$(EXTRACTED): $(LAYOUT) $(NETLISTS) spice/hosic_integrator.spice signoff/hosic_integrator.toml
	@mkdir -p $(@D)
	sed '/^extracted = /d' signoff/hosic_integrator.toml > build/extracted/hosic_integrator.toml
	signoff extract build/extracted/hosic_integrator.toml hosic_integrator --out build/extracted/log

$(MERGED): $(EXTRACTED) tools/merge_fingers.tcl
	tclsh tools/merge_fingers.tcl $< $@

# Redraw the pictures of the drawn blocks
layout-plot: doc/plots/hosic_integrator_layout.png doc/plots/hosic_decision_layout.png

doc/plots/hosic_integrator_layout.png: $(LAYOUT) layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=$(LAYOUT) -rd png=$@

doc/plots/hosic_decision_layout.png: $(DECISION) layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=$(DECISION) -rd png=$@

# Compile the sequencer for the transistor run under d_cosim
$(COSIM): rtl/hosic_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# Unit tests of the project's own scripts
unit:
	tclsh tests/all.tcl

# Every sign-off configuration, then the open items; a failed configuration fails the target
# only after the others have run and the list is printed
signoff: netlists layout extracted $(COSIM)
	@failed=""; \
	for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || failed="$$failed $$config"; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi

test: unit signoff

# One transistor conversion at typical
convert: netlists layout extracted
	signoff sim signoff/hosic.toml convert --corner tt

# Ten-cycle pilot of the whole converter, for CPU time
pilot: netlists layout extracted
	signoff sim $(DESIGN) pilot --corner tt

# Switch on-resistance sweep at ss_cold and tt
switch-ron: netlists layout extracted
	signoff sim $(DESIGN) switch_ron --corner ss_cold,tt

# Shortest bench of every block at the crossed corners
crossed: netlists layout extracted
	signoff sim $(DESIGN) amp_gain stability offset noise settling switch_ron comparator convert \
	    --corner $(CROSSED) --samples 0 -j $(JOBS) --out build/signoff/crossed

# Conversion with the input common mode 10 mV above VCM
input-cm: netlists layout extracted
	signoff sim $(DESIGN) input_cm --corner tt --out build/signoff/input_cm

# Integrator outputs of one +0.7 V conversion at tt, from the extracted core
plots: doc/plots/conversion.png

TRACE := build/signoff/trace/spec/trace/tt/trace.txt

doc/plots/conversion.png: netlists layout extracted benches/trace.sp tools/plot_conversion.gp
	signoff sim $(DESIGN) trace --corner tt --out build/signoff/trace
	test -s $(TRACE)
	gnuplot -e "trace='$(TRACE)'; output='$@'" tools/plot_conversion.gp

# One +0.35 V transistor conversion at tt driven by hosic_seq through d_cosim
cosim: netlists layout extracted $(COSIM)
	signoff sim signoff/hosic.toml cosim --corner tt

# Sequencer benches in Icarus
sequencer:
	signoff sim signoff/hosic.toml sequencer

# Sequencer through the stock OpenROAD flow, in build/flow
flow:
	signoff sim signoff/hosic.toml flow

# Model INL and DNL at typical and at the worst corner, and its spectrum at typical
MODEL_WORST ?= ff_hot
MODEL_RUNS := build/signoff/model_plots/spec/model

model-plots: netlists layout extracted tools/plot_model.gp
	signoff sim signoff/hosic.toml model --corner tt,$(MODEL_WORST) -j 2 --out build/signoff/model_plots
	test -s $(MODEL_RUNS)/tt/inl.txt && test -s $(MODEL_RUNS)/$(MODEL_WORST)/inl.txt
	gnuplot -e "typical='$(MODEL_RUNS)/tt/inl.txt'; worst='$(MODEL_RUNS)/$(MODEL_WORST)/inl.txt'; \
	    worst_name='$(MODEL_WORST)'; spectrum='$(MODEL_RUNS)/tt/spectrum.txt'; \
	    linearity='doc/plots/model_linearity.png'; output_spectrum='doc/plots/model_spectrum.png'" tools/plot_model.gp

clean:
	rm -rf build
