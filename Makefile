# ==============================================================================
# Makefile : netlists, sequencer build and project tests
# ==============================================================================

PDK        := ihp-sg13g2
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD      := build

CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(patsubst %,$(BUILD)/spice/%.spice,$(CELLS))
RTL        := $(wildcard rtl/*.sv)
TB         := tb/adaplex_seq_tb.sv

export PDK PDK_ROOT

.DELETE_ON_ERROR:

.PHONY: all netlists rtl seq-bench seq-reset sim floor test signoff check clean

all: netlists rtl

# ------------------------------------------------------------------------------
# Leaf netlists from xschem
# ------------------------------------------------------------------------------
netlists: $(NETLISTS)

# Each leaf is netlisted as a subcircuit. Undo is kept in memory because
# parallel xschem runs that share ~/.xschem otherwise exit without a netlist.
$(BUILD)/spice/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -n -s -q -x -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "unresolved symbols in $@"; exit 1; }

# ------------------------------------------------------------------------------
# Sequencer for d_cosim
# ------------------------------------------------------------------------------
rtl: $(BUILD)/seq.vvp

$(BUILD)/seq.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s adaplex_seq_cosim $(RTL)

seq-bench: $(BUILD)/seq_tb.vvp
	vvp -n $<

# The reset figure alone. The testbench's other checks belong to the bench
# around the model, so only a run that never reached its summary fails here.
seq-reset: $(BUILD)/seq_tb.vvp
	@vvp -n $< > $(BUILD)/seq_tb.log; grep '^unknown_outputs = ' $(BUILD)/seq_tb.log

$(BUILD)/seq_tb.vvp: rtl/adaplex_seq.sv $(TB)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s adaplex_seq_tb rtl/adaplex_seq.sv $(TB)

# ------------------------------------------------------------------------------
# Whole circuit
# ------------------------------------------------------------------------------
# Use case 1 at tt, 64 frames from reset on the schematic netlists
sim: all
	signoff sim signoff/adaplex.toml modulator --corner tt

# Time points that the sequencer, bridges and drivers cost with the analog
# core replaced by its gate loads, at tt over 8 frames. d_cosim lowers the
# case of its path, so the run folder holds its own copies of the deck, the
# top level and the vvp file.
FLOOR := $(BUILD)/floor

floor: rtl
	@rm -rf $(FLOOR) && mkdir -p $(FLOOR)/spice $(FLOOR)/build
	cp $(BUILD)/seq.vvp $(FLOOR)/build/seq.vvp
	sed -e 's|\$$PDK_ROOT|$(PDK_ROOT)|g' -e 's|\$$ROOT|.|g' benches/floor.sp > $(FLOOR)/floor.sp
	for file in drive adaplex; do \
	    sed 's|\$$ROOT|.|g' spice/$$file.spice > $(FLOOR)/spice/$$file.spice; \
	done
	for model in psp103 psp103_nqs r3_cmc mosvar; do \
	    echo "osdi '$(PDK_ROOT)/$(PDK)/libs.tech/ngspice/osdi/$$model.osdi'"; \
	done > $(FLOOR)/.spiceinit
	cd $(FLOOR) && ngspice -b floor.sp > floor.log 2>&1
	@awk '/^(Accepted|Rejected) timepoints/ { points += $$4; found++ } \
	     /^simulated_us = / { span = $$3 } \
	     END { if (found != 2 || span <= 0) { print "floor: no statistics in the log"; exit 1 } \
	           printf "points_per_us = %.0f\n", points / span }' $(FLOOR)/floor.log

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: all
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/adaplex.toml

# Every check of a landing: netlists and RTL from source, the project's own
# tests, then each sign-off configuration whole, then the open items.
check: all
	python3 -m pytest -q tests
	status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
