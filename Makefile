# ==============================================================================
# Makefile : netlists, layouts, sequencer, model and project tests
# ==============================================================================

PDK        := ihp-sg13g2
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD      := build

CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(patsubst %,$(BUILD)/spice/%.spice,$(CELLS))
LEAVES     := $(filter-out kit int1_core,$(basename $(notdir $(wildcard layout/*.py))))
GDS        := $(patsubst %,$(BUILD)/gds/%.gds,$(LEAVES))
RAW        := $(patsubst %,$(BUILD)/extracted/%.spice,$(LEAVES))
MERGED     := $(patsubst %,$(BUILD)/extracted/%.merged.spice,$(LEAVES))
RTL        := $(wildcard rtl/*.sv)
TB         := tb/adaplex_seq_tb.sv tb/adaplex_tb.svh
MODEL      := $(wildcard model/*.sv) tb/adaplex_model_tb.sv

export PDK PDK_ROOT

.DELETE_ON_ERROR:

.PHONY: offsets finger-op all netlists layout extracted core centroids pictures rtl seq-bench seq-sim flow model plots sim floor test signoff check crossings switch-ron-mc overload model-budget clean

all: netlists rtl model extracted core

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
# Leaf layouts and their extracted netlists
# ------------------------------------------------------------------------------
layout: $(GDS)

extracted: $(MERGED)

# KLayout in batch mode exits 0 when a script stops on SystemExit, so the old
# GDS is removed first and a missing one stops make.
$(BUILD)/gds/%.gds: layout/%.py layout/kit.py $(BUILD)/spice/%.spice
	@mkdir -p $(@D)
	@rm -f $@
	klayout -b -r $<
	@test -s $@ || { echo "layout/$*.py wrote no $@"; exit 1; }

# signoff extract matches the layout to its schematic and writes Magic's
# netlist, one device a finger. The merge folds the fingers back into the
# schematic's devices and keeps every capacitor.
$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds $(BUILD)/spice/%.spice layout/leaves.toml
	@rm -f $@
	signoff extract layout/leaves.toml $*
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

$(BUILD)/extracted/%.merged.spice: $(BUILD)/extracted/%.spice scripts/merge_fingers.py
	python3 scripts/merge_fingers.py $< $@

.SECONDARY: $(RAW)

# The assembly runs each leaf's script again and reads its GDS back, so it
# waits for the leaves' extractions, which read the same files.
core: $(BUILD)/gds/int1_core.gds

$(BUILD)/gds/int1_core.gds: layout/int1_core.py layout/kit.py $(MERGED)
	@rm -f $@
	klayout -b -r $<
	@test -s $@ || { echo "layout/int1_core.py wrote no $@"; exit 1; }

# Centroid offset of every matched group in the leaves' GDS, 0.1 um at most.
# The leaves' scripts tag each finger with its device's name on layer 250/0.
centroids: layout
	python3 scripts/centroid.py

# Layout pictures for the documents, remade from the built GDS
pictures: layout core
	for cell in $(LEAVES) int1_core; do \
	    klayout -b -r scripts/layout_picture.py -rd gds=$(BUILD)/gds/$$cell.gds \
	        -rd png=doc/$${cell}_layout.png || exit 1; \
	done

# ------------------------------------------------------------------------------
# Datasheet curves
# ------------------------------------------------------------------------------
# Each curve is drawn at tt from a bench run or from the model with the
# parameters that the model bench characterised. signoff sim exits non-zero
# while a row it prints is open, so each run is judged by the table it wrote.
PLOTS     := $(BUILD)/plots
PLOT_RUNS := $(PLOTS)/runs

plots: all
	@rm -rf $(PLOTS) && mkdir -p $(PLOTS)
	for bench in int1_step ota1_loop model; do \
	    signoff sim signoff/adaplex.toml $$bench --corner tt --out $(PLOT_RUNS)/$$bench \
	        > $(PLOTS)/$$bench.log 2>&1; \
	done
	python3 scripts/plot_curves.py step --data $(PLOT_RUNS)/int1_step/spec/int1_step/tt/int1_step.dat \
	    --out doc/int1_step.png --title "Integrator 1 full-scale step, tt, extracted core"
	python3 scripts/plot_curves.py loop --data $(PLOT_RUNS)/ota1_loop/spec/ota1_loop/tt/ota1_loop_gain.dat \
	    --out doc/ota1_loop_gain.png --title "OTA1 loop gain in the transfer state, tt, extracted core"
	python3 scripts/model_curves.py spectrum --params $(PLOT_RUNS)/model/spec/model/tt/model_params.txt \
	    --folder $(PLOTS)/model --table $(PLOTS)/spectrum.dat
	python3 scripts/plot_curves.py spectrum --data $(PLOTS)/spectrum.dat \
	    --out doc/model_spectrum.png --title "Model at -6 dBFS, 2^18 samples, Hann window, tt"
	python3 scripts/model_curves.py levels --params $(PLOT_RUNS)/model/spec/model/tt/model_params.txt \
	    --folder $(PLOTS)/model --table $(PLOTS)/levels.dat --workers 4
	python3 scripts/plot_curves.py levels --data $(PLOTS)/levels.dat \
	    --out doc/model_sndr_levels.png --title "Model SNDR against input level, worst channel, tt"

# ------------------------------------------------------------------------------
# Sequencer for d_cosim
# ------------------------------------------------------------------------------
rtl: $(BUILD)/seq.vvp

$(BUILD)/seq.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s adaplex_seq_cosim $(RTL)

seq-bench: $(BUILD)/seq_tb.vvp
	vvp -n $<

$(BUILD)/seq_tb.vvp: $(RTL) $(TB)
	@mkdir -p $(@D)
	iverilog -g2012 -I tb -o $@ -s adaplex_seq_tb $(RTL) tb/adaplex_seq_tb.sv

# The sequencer in the loop with the model, which takes the test-case
# parameters with its noise off. failures adds both testbenches' failures,
# and a testbench that stops before its summary line fails the target.
LOOP_TB     := tb/adaplex_loop_tb.sv
LOOP_PARAMS := tests/cases/model_params_tt.txt

seq-sim: $(BUILD)/seq_tb.vvp $(BUILD)/loop_tb.vvp
	@vvp -n $(BUILD)/seq_tb.vvp > $(BUILD)/seq_tb.log || true
	@vvp -n $(BUILD)/loop_tb.vvp +noise=0 \
	    $$(sed -n 's/^\([a-z0-9_]*\) *= *\([^ ]*\).*/+\1=\2/p' $(LOOP_PARAMS)) \
	    > $(BUILD)/loop_tb.log || true
	@awk -F' = ' 'FILENAME ~ /seq_tb/ && ($$1 == "failures" || $$1 == "unknown_outputs") { schedule[$$1] = $$2; seen[$$1]++ } \
	     FILENAME ~ /loop_tb/ && $$1 ~ /^loop_/ { print; loop[$$1] = $$2; seen[$$1]++ } \
	     END { if (seen["failures"] != 1 || seen["unknown_outputs"] != 1 || \
	               seen["loop_failures"] != 1 || seen["loop_unknown_outputs"] != 1) { \
	               print "seq-sim: a testbench stopped before its summary line" > "/dev/stderr"; exit 1 } \
	           printf "schedule_failures = %d\nunknown_outputs = %d\nfailures = %d\n", schedule["failures"], \
	               schedule["unknown_outputs"], schedule["failures"] + loop["loop_failures"] + loop["loop_unknown_outputs"] }' \
	     $(BUILD)/seq_tb.log $(BUILD)/loop_tb.log

$(BUILD)/loop_tb.vvp: $(RTL) $(wildcard model/*.sv) $(LOOP_TB) tb/adaplex_tb.svh
	@mkdir -p $(@D)
	iverilog -g2012 -I tb -o $@ -s adaplex_loop_tb $(RTL) $(wildcard model/*.sv) $(LOOP_TB)

# ------------------------------------------------------------------------------
# Sequencer place and route
# ------------------------------------------------------------------------------
# ORFS on two cores in build/flow, then the worst slack of the slow and fast
# corners with the 5% derate and the detailed route's violations
flow:
	flow/run.sh

# ------------------------------------------------------------------------------
# Real-number model and its slot-level testbench
# ------------------------------------------------------------------------------
model: $(BUILD)/model.vvp

$(BUILD)/model.vvp: $(MODEL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s adaplex_model_tb $(MODEL)

# ------------------------------------------------------------------------------
# Whole circuit
# ------------------------------------------------------------------------------
# Use case 1 at tt, 64 frames from reset, drawn leaves extracted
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

# OTA1's operating point in the loop deck from the merged and the per-finger
# extraction at tt. Every state's output common mode and offset must agree
# within 1 mV, so the merge and the deck's DC paths add no leakage of their own.
FINGERS := $(BUILD)/fingers

finger-op: extracted
	@rm -rf $(FINGERS) && mkdir -p $(FINGERS)
	sed 's|build/extracted/ota.merged.spice|build/extracted/ota.spice|' signoff/adaplex.toml > $(FINGERS)/fingers.toml
	signoff sim signoff/adaplex.toml ota1_loop --corner tt --out $(FINGERS)/merged > $(FINGERS)/merged.log 2>&1 || true
	signoff sim $(FINGERS)/fingers.toml ota1_loop --corner tt --out $(FINGERS)/fingers > $(FINGERS)/fingers.log 2>&1 || true
	@awk '/^state [0-9] mode 0 / { key = $$2; \
	         if (FILENAME ~ /merged/) { ocm[key] = $$8; offset[key] = $$10; seen[key]++ } \
	         else { docm = $$8 - ocm[key]; doff = $$10 - offset[key]; seen[key]++; \
	                worst = (docm < 0 ? -docm : docm) > worst ? (docm < 0 ? -docm : docm) : worst; \
	                worst = (doff < 0 ? -doff : doff) > worst ? (doff < 0 ? -doff : doff) : worst } } \
	     END { if (seen[0] != 2 || seen[1] != 2 || seen[2] != 2) { print "finger-op: a state is missing"; exit 1 } \
	           printf "finger_op_mv = %.4f\n", 1000 * worst; if (worst > 1e-3) exit 1 }' \
	     $(FINGERS)/merged/spec/ota1_loop/tt/run.log $(FINGERS)/fingers/spec/ota1_loop/tt/run.log

# Each channel's input-referred offset, untrimmed, over 20 fixed-seed
# mismatch samples at every corner (offset bench, six frames from reset with
# every input at zero), outside CI. The last lines give the mean and the worst
# sample of each corner.
OFFSETS := $(BUILD)/offsets

offsets: all
	@rm -rf $(OFFSETS) && mkdir -p $(OFFSETS)
	signoff sim signoff/adaplex.toml offset --corner tt,slow,fast --samples 20 -j 4 \
	    --out $(OFFSETS)/runs > $(OFFSETS)/offsets.log 2>&1 || true
	python3 scripts/offset_table.py $(OFFSETS)/runs/spec/offset --samples 20 > $(OFFSETS)/offsets.txt
	@cat $(OFFSETS)/offsets.txt

# ------------------------------------------------------------------------------
# Stepped overload, outside CI
# ------------------------------------------------------------------------------
# Channel 1 at 1.2 FS for 24 frames, then 0.5 FS, beside the unmodified use
# case 1 at the same corner, at slow and then at fast. Each run takes about
# 25 minutes on one thread, so the two runs of a corner go side by side and
# one corner is taken at a time. signoff sim's status is not used, because
# the script fails on a missing or short table.
OVERLOAD         := $(BUILD)/overload
OVERLOAD_CORNERS := slow fast

overload: all
	status=0; \
	for corner in $(OVERLOAD_CORNERS); do \
	    case $$corner in slow) supply=1.08 ;; fast) supply=1.32 ;; *) supply=1.2 ;; esac; \
	    runs=$(OVERLOAD)/$$corner; rm -rf $$runs; mkdir -p $$runs; \
	    for bench in overload reference; do \
	        signoff sim overload/overload.toml $$bench --corner $$corner \
	            --out $$runs/$$bench > $$runs/$$bench.log 2>&1 & \
	    done; \
	    wait; \
	    python3 scripts/overload.py --supply $$supply \
	        --overload $$runs/overload/spec/overload/$$corner \
	        --reference $$runs/reference/spec/reference/$$corner > $$runs/figures.txt || status=1; \
	    echo "=== $$corner"; cat $$runs/figures.txt; \
	done; \
	exit $$status

# ------------------------------------------------------------------------------
# Model noise budget, outside CI
# ------------------------------------------------------------------------------
# The model bench at every corner for its parameters, two corners at a time,
# then the model on the same tones with its noise on and off and OTA1's
# chopper off and on. signoff sim exits non-zero while a row it prints is
# open, so each corner is judged by the parameter file it wrote. A corner
# takes some 2.5 minutes in signoff sim and each model run some 75 s.
BUDGET         := $(BUILD)/model_budget
BUDGET_CORNERS := tt slow fast

model-budget: all
	@rm -rf $(BUDGET) && mkdir -p $(BUDGET)
	signoff sim signoff/adaplex.toml model --corner $$(echo $(BUDGET_CORNERS) | tr ' ' ',') -j 2 \
	    --out $(BUDGET)/bench > $(BUDGET)/bench.log 2>&1 || true
	python3 scripts/model_budget.py --out $(BUDGET)/model --workers 2 \
	    $(foreach corner,$(BUDGET_CORNERS),--params $(corner)=$(BUDGET)/bench/spec/model/$(corner)/model_params.txt) \
	    > $(BUDGET)/budget.txt; status=$$?; cat $(BUDGET)/budget.txt; exit $$status

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: all
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/adaplex.toml

# Every check of a landing: netlists and RTL from source, the project's own
# tests, then the sign-off configurations side by side, each into its own log
# that is printed whole once both have ended, then the open items.
check: all
	python3 -m pytest -q tests
	@mkdir -p $(BUILD)/check
	status=0; pids=""; configs=""; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    name=$$(basename $$config .toml); \
	    signoff run $$config > $(BUILD)/check/$$name.log 2>&1 & \
	    pids="$$pids $$!"; configs="$$configs $$name"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for name in $$configs; do echo "=== signoff run signoff/$$name.toml"; cat $(BUILD)/check/$$name.log; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# ------------------------------------------------------------------------------
# Crossings of the ranges, outside CI
# ------------------------------------------------------------------------------
CROSSINGS        := ss_cold,ff_hot_low,ss_bcs,ff_wcs
CROSSING_BENCHES := int1_step ota1_loop ota2_loop comparator_char

# Each bench runs at the four crossing corners. A miss is kept in the log and
# does not stop the others.
crossings: all
	@mkdir -p $(BUILD)/crossings
	for bench in $(CROSSING_BENCHES); do \
	    signoff sim crossings/crossings.toml $$bench --corner $(CROSSINGS) -j 2 \
	        --out $(BUILD)/crossings/$$bench > $(BUILD)/crossings/$$bench.log 2>&1; \
	    tail -n 20 $(BUILD)/crossings/$$bench.log; \
	done
	signoff sim crossings/crossings.toml bias_start --corner $(CROSSINGS) -j 2 --at ramp_us=1,100,1000,10000 \
	    --out $(BUILD)/crossings/bias_start > $(BUILD)/crossings/bias_start.log 2>&1; \
	    tail -n 20 $(BUILD)/crossings/bias_start.log

# ------------------------------------------------------------------------------
# Switch on-resistance under mismatch, outside CI
# ------------------------------------------------------------------------------
# switch_ron at slow over 20 mismatch samples of signoff's fixed seed, then the
# worst sample of each switch class in ohm
switch-ron-mc: all
	signoff sim signoff/adaplex.toml switch_ron --corner slow --samples 20 -j 2 \
	    --out $(BUILD)/switch_ron_mc > $(BUILD)/switch_ron_mc.log 2>&1 \
	    || { tail -n 20 $(BUILD)/switch_ron_mc.log; exit 1; }
	@sed -n 's/^switch_ron slow mismatch: //p' $(BUILD)/switch_ron_mc.log | tr ',' '\n' | \
	    sed -n 's/^ *\([a-z0-9_]*\)=[0-9.e+-]*\.\.\([0-9.e+-]*\)(.*/\1 = \2/p' > $(BUILD)/switch_ron_mc.txt
	@test -s $(BUILD)/switch_ron_mc.txt || { echo "switch-ron-mc: no mismatch summary in the log"; exit 1; }
	@cat $(BUILD)/switch_ron_mc.txt

clean:

clean:
	rm -rf $(BUILD)
