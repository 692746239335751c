# sawcol build
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON_EXE ?= python3
export PDK_ROOT PDK

BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(CELLS)))
SEQ_VVP := $(BUILD)/rtl/sawcol_seq.vvp
CELL_VERILOG := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/verilog
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_PARTS := sc cmfb ota

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
APT_PACKAGES := gnuplot-nox

.PHONY: all xschem rtl layout layout-parts layout-png deps signoff test check column readme datasheet crossings mismatch snr seq-flow seq-current seq-current-fast seq-current-slow clean
all: xschem rtl layout

xschem: $(NETLISTS)

# Netlist one leaf block as a subcircuit. xschem wants its own folder in HOME
# before parallel runs, and keeps undo in memory to avoid clashing temp files.
$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@

rtl: $(SEQ_VVP)

# The sequencer's clock gates are the kit's cells. Their functional models
# are read as libraries, so only the cells in use are compiled.
$(SEQ_VVP): $(wildcard rtl/*.sv)
	@mkdir -p $(@D)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s sawcol_seq -o $@ rtl/sawcol_seq.sv \
	  -l $(CELL_VERILOG)/primitives.v -l $(CELL_VERILOG)/sky130_fd_sc_hd.v

layout: $(BUILD)/layout/sawcol_core.gds

# The core's parts as cells of their own, to check each against its schematic
layout-parts: $(addprefix $(BUILD)/layout/sawcol_,$(addsuffix .gds,$(LAYOUT_PARTS)))

# Draw the core, or one part of it, in Magic. The script exits non-zero on
# any error, and a missing GDS fails too.
$(BUILD)/layout/sawcol_%.gds: $(wildcard layout/*.tcl) $(NETLISTS)
	@mkdir -p $(@D)
	@rm -f $@
	SAWCOL_PART=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/sawcol_core.tcl \
	  < /dev/null > $(@D)/sawcol_$*.log 2>&1 || { tail -20 $(@D)/sawcol_$*.log; exit 1; }
	@test -s $@

# Picture of the core for the documents, drawn by KLayout
layout-png: $(BUILD)/layout/sawcol_core.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/core_layout.png 500

# Install what the benches and plots need, only where it is missing.
deps:
	@missing=""; for package in $(APT_PACKAGES); do \
	  dpkg -s $$package >/dev/null 2>&1 || missing="$$missing $$package"; done; \
	if [ -n "$$missing" ]; then \
	  echo "installing$$missing"; \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	fi
	@for tool in xschem ngspice iverilog vvp tclsh signoff gnuplot; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

# Run every sign-off configuration whole. OPEN passes here, because every
# open item is on signoff/pending; FAIL and ERROR stop the build.
signoff: all
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test:
	tclsh tests/all.tcl

check: signoff test

# Main job: the column bench at the typical corner, with its waveform
column: all
	signoff sim signoff/sawcol.toml column --corner tt_27C_1v80
	tclsh doc/scripts/plot_column.tcl build/signoff/sawcol.sim.column/spec/column/tt_27C_1v80 $(BUILD)/column_tt.png

# CPU time of every bench at the typical corner, into the README
# README tables from the last sign-off run of the column, which RUN names
# (make readme RUN="...")
readme:
	@test -n "$(RUN)" || { echo "name the run with RUN=..."; exit 1; }
	tclsh doc/scripts/readme_tables.tcl results "$(RUN)" $(BUILD)/signoff/sawcol/spec/table.md
	tclsh doc/scripts/run_times.tcl $(BUILD)/signoff/sawcol/spec $(BUILD)/run_times.tsv
	tclsh doc/scripts/readme_tables.tcl benches "$(RUN)" $(BUILD)/run_times.tsv

# Datasheet tables and plots from the sign-off run under $(BUILD)/signoff,
# which RUN names (make datasheet RUN="..."), and the phase diagram from the
# sequencer RTL. Working files go to build/datasheet, because BUILD may name
# a run that is only read.
datasheet:
	@test -n "$(RUN)" || { echo "name the run with RUN=..."; exit 1; }
	tclsh doc/scripts/datasheet_tables.tcl "$(RUN)" $(BUILD)/signoff
	tclsh doc/scripts/plot_inl.tcl $(BUILD)/signoff/sawcol/spec doc/inl_slow.png
	tclsh doc/scripts/plot_settling.tcl $(BUILD)/signoff/sawcol/spec doc/settling_fast.png
	tclsh doc/scripts/plot_noise.tcl $(BUILD)/signoff/sawcol/spec doc/noise_terms.png
	tclsh doc/scripts/plot_phases.tcl build/datasheet/phases doc/phases.png

# Shortest bench of each block at the crossings of the specification's
# ranges, outside CI. Each bench runs its corners one after another, because
# signoff sim keeps one folder a bench; run with -j to take benches together.
CROSSING_CORNERS := ss_m10C_1v62_rclow ff_85C_1v62 ff_m10C_1v98 tt_27C_1v80_rclow ss_85C_1v62_rclow ff_85C_1v98_rchigh
CROSSING_BENCHES := switch ota_op ota_ac column startup modes
crossings: $(addprefix $(BUILD)/crossings/,$(addsuffix .log,$(CROSSING_BENCHES)))
	@grep -h '^row ' $^ | sort | tee $(BUILD)/crossings/rows.txt

$(BUILD)/crossings/%.log: all
	@mkdir -p $(@D)
	@rm -f $@
	@for corner in $(CROSSING_CORNERS); do \
	  echo "== $* at $$corner" | tee -a $@; \
	  signoff sim crossings/crossings.toml $* --corner $$corner >> $@ 2>&1; \
	  echo "exit status $$?" >> $@; \
	done

# Rows over mismatch that CI leaves out for its CPU budget, run outside CI
# (mismatch/mismatch.toml, which names the rows and through their figures
# the benches). Each bench runs its nominal settings and 30
# samples at ss, -10 C and 1.62 V. Every row line of both benches goes to
# build/mismatch/rows.txt, and the target fails when a bench exits non-zero
# (a row missed or a run failed) or prints no line for its row.
MISMATCH_ROWS := $(shell sed -n 's/^name = "\(.*_mismatch\)"$$/\1/p' mismatch/mismatch.toml)
MISMATCH_BENCHES := $(sort $(shell sed -n 's/^figure = "\([a-z_]*\)\..*"$$/\1/p' mismatch/mismatch.toml))
mismatch: all
	@mkdir -p $(BUILD)/mismatch
	@rm -f $(BUILD)/mismatch/rows.txt
	@status=0; for bench in $(MISMATCH_BENCHES); do \
	  signoff sim mismatch/mismatch.toml $$bench --corner ss_m10C_1v62 \
	    --out $(BUILD)/mismatch/$$bench > $(BUILD)/mismatch/$$bench.log 2>&1 || status=1; \
	  grep '^row ' $(BUILD)/mismatch/$$bench.log >> $(BUILD)/mismatch/rows.txt; \
	done; \
	for row in $(MISMATCH_ROWS); do \
	  grep -q "^row $$row, " $(BUILD)/mismatch/rows.txt || { echo "no figure for $$row"; status=1; }; \
	done; \
	cat $(BUILD)/mismatch/rows.txt; exit $$status

# SNR of the model against swing, outside CI. The model bench runs first at
# the typical corner for the parameters. signoff sim exits 1 when a row
# misses, as the model's noise row does, so its status is not used; the
# sweep fails by itself when that run did not finish.
SNR_RUN := $(BUILD)/signoff/snr
snr: all
	-signoff sim signoff/sawcol.toml model --corner tt_27C_1v80 --out $(SNR_RUN)
	tclsh model/model_snr.tcl $(SNR_RUN)/spec/model/tt_27C_1v80 doc/snr.md doc/snr.png

# Sequencer through the sky130hd flow, timed at the slow and fast corners
seq-flow: rtl
	tclsh flow/seq_flow.tcl

# Sequencer supply current from the routed netlist, one row in each mode,
# outside CI. The slow row runs as segments, SEQ_JOBS of them at once; run
# with -j2 to simulate the fast row beside them. FLOW_WORK names another
# flow run, for example of other RTL.
FLOW_WORK ?= $(BUILD)/flow
CURRENT := $(BUILD)/seq_current
SEQ_JOBS ?= 4
seq-current: seq-current-fast seq-current-slow

$(CURRENT)/sawcol_seq.spice: $(FLOW_WORK)/results/sky130hd/sawcol_seq/base/6_final.v flow/seq_spice.tcl
	tclsh flow/seq_current.tcl netlist $(CURRENT) $(FLOW_WORK)

$(FLOW_WORK)/results/sky130hd/sawcol_seq/base/6_final.v:
	tclsh flow/seq_flow.tcl

seq-current-fast: $(CURRENT)/sawcol_seq.spice
	tclsh flow/seq_current.tcl fast $(CURRENT)

seq-current-slow: $(CURRENT)/sawcol_seq.spice
	tclsh flow/seq_current.tcl slow $(CURRENT) $(SEQ_JOBS)

clean:
	rm -rf $(BUILD)
