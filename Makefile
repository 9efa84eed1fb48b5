# ----------------------------------------------------------------------
# Makefile    netlists, sequencer build and tests
# ----------------------------------------------------------------------

SHELL      := /bin/bash
BUILD      := build
CELLS      := csa inj_switch disc dac bias cinj_ref
XSCHEMRC    = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS   := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlist kit tools clean
all: netlist sequencer

# ----------------------------------------------------------------------
# kit and tools
# ----------------------------------------------------------------------

kit:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set; the sky130A kit is needed" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A/libs.tech/xschem" || { echo "error: no sky130A kit under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }

tools:
	@for tool in xschem ngspice iverilog vvp; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not installed" >&2; exit 1; }; done

# ----------------------------------------------------------------------
# netlists of the leaf cells
# ----------------------------------------------------------------------

netlist: $(NETLISTS)

# HOME may be empty in CI: xschem needs its own folder there, and a run
# that starts beside others needs its undo buffer in memory.
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym | kit tools
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $< > $(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ holds no .subckt $*" >&2; exit 1; }

# ----------------------------------------------------------------------
# sequencer
# ----------------------------------------------------------------------

SEQUENCER  := $(BUILD)/sequencer
COSIM_VOTES ?= 1
# longest wait for a settled channel after start, in 20 MHz cycles
COSIM_SETTLE_LIMIT ?= 1000

.PHONY: sequencer test-sequencer test-cosim icarus
sequencer: $(SEQUENCER)/sequencer_cosim.vvp

icarus:
	@for tool in iverilog vvp; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not installed; Icarus Verilog 12 or later is needed for the sequencer" >&2; exit 1; }; done

# votes and settle limit of the co-simulated sequencer, rewritten only
# when they change; the channel bench reads the limit
$(SEQUENCER)/cosim_votes: FORCE
	@mkdir -p $(@D)
	@echo $(COSIM_VOTES) | cmp -s - $@ || echo $(COSIM_VOTES) > $@

$(SEQUENCER)/cosim_settle_limit: FORCE
	@mkdir -p $(@D)
	@echo $(COSIM_SETTLE_LIMIT) | cmp -s - $@ || echo $(COSIM_SETTLE_LIMIT) > $@

$(SEQUENCER)/sequencer_cosim.vvp: rtl/sequencer_cosim.sv rtl/sequencer.sv $(SEQUENCER)/cosim_votes \
  $(SEQUENCER)/cosim_settle_limit | icarus
	iverilog -g2012 -Wall -s sequencer_cosim -Psequencer_cosim.VOTES=$(COSIM_VOTES) \
	  -Psequencer_cosim.SETTLE_LIMIT_CYCLES=$(COSIM_SETTLE_LIMIT) \
	  -o $@ rtl/sequencer_cosim.sv rtl/sequencer.sv

$(SEQUENCER)/sequencer_tb.vvp: tests/sequencer_tb.sv rtl/sequencer.sv | icarus
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s sequencer_tb -o $@ rtl/sequencer.sv tests/sequencer_tb.sv

# the last line must report no failures, whatever vvp returns
test-sequencer: $(SEQUENCER)/sequencer_tb.vvp
	cd $(SEQUENCER) && vvp -n sequencer_tb.vvp | tee sequencer_tb.log; \
	  status=$${PIPESTATUS[0]}; \
	  tail -n 1 sequencer_tb.log | grep -qx 'sequencer.failures = 0' && test $$status -eq 0 || \
	  { echo "error: sequencer test failed (log in $(SEQUENCER)/sequencer_tb.log)" >&2; exit 1; }

# ngspice expands $ROOT in an .include path but not in the d_cosim model
# string, and it lowers that string's case, so the run gets copies with
# a relative root written in.
test-cosim: $(SEQUENCER)/sequencer_cosim.vvp
	@command -v ngspice >/dev/null || { echo "error: ngspice is not installed" >&2; exit 1; }
	@mkdir -p $(SEQUENCER)/cosim
	sed 's|\$$ROOT|../../..|g' spice/sequencer_cosim.spice > $(SEQUENCER)/cosim/sequencer_cosim.spice
	sed -e 's|\$$ROOT/spice/sequencer_cosim.spice|sequencer_cosim.spice|' -e 's|\$$ROOT|../../..|g' \
	  tests/cases/sequencer_cosim.sp > $(SEQUENCER)/cosim/sequencer_cosim.sp
	cd $(SEQUENCER)/cosim && ngspice -b sequencer_cosim.sp > sequencer_cosim.log 2>&1; \
	  status=$$?; grep -E '^[a-z_]+ = ' sequencer_cosim.log; \
	  grep -qx 'pass = 1' sequencer_cosim.log && test $$status -eq 0 || \
	  { echo "error: co-simulated search failed (log in $(SEQUENCER)/cosim/sequencer_cosim.log)" >&2; exit 1; }

.PHONY: FORCE
FORCE:

# ----------------------------------------------------------------------
# layout
# ----------------------------------------------------------------------

MAGICRC     = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT     := $(BUILD)/layout

.PHONY: layout layout-png
layout: $(LAYOUT)/csa.gds

# CI builds the layout with everything else: signoff/csa.toml reads it.
all: layout

# Magic exits with 0 after a Tcl error in a script, so its log is read.
$(LAYOUT)/csa.gds: layout/csa.tcl | kit
	@command -v magic >/dev/null || { echo "error: magic is not installed" >&2; exit 1; }
	@rm -rf $(LAYOUT) && mkdir -p $(LAYOUT)
	@echo "magic layout/csa.tcl > $@"
	@cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/csa.tcl < /dev/null > csa.log 2>&1; \
	  status=$$?; test $$status -eq 0 -a -s csa.gds && ! grep -qiE 'error|invalid command|can.t read|must be at least' csa.log || \
	  { cat csa.log; rm -f csa.gds; echo "error: layout of csa failed (log in $(LAYOUT)/csa.log)" >&2; exit 1; }

layout-png: doc/csa_layout.png

doc/csa_layout.png: $(LAYOUT)/csa.gds layout/png.py
	@command -v klayout >/dev/null || { echo "error: klayout is not installed" >&2; exit 1; }
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@

# ----------------------------------------------------------------------
# measurement tests
# ----------------------------------------------------------------------

.PHONY: test-loop test-figures test-records test-noise-shares test-recovery-probe test signoff
test-figures:
	bash tests/figures_test.sh

# The return-ratio commands are pasted in, since plain ngspice runs the
# .control lines of an included file out of order.
test-loop:
	@command -v ngspice >/dev/null || { echo "error: ngspice is not installed" >&2; exit 1; }
	@mkdir -p $(BUILD)/tests
	sed -e '/^\.include ..\/..\/benches\/tian.spice/{r benches/tian.spice' -e 'd}' \
	  tests/cases/loop_known.sp > $(BUILD)/tests/loop_known.sp
	cd $(BUILD)/tests && ngspice -b loop_known.sp > loop_known.log 2>&1; status=$$?; \
	  grep -E '^(phase_margin_deg|expected_deg|pass) = ' loop_known.log; \
	  grep -qE '^pass = 1' loop_known.log && test $$status -eq 0 || \
	  { echo "error: return-ratio test failed (log in $(BUILD)/tests/loop_known.log)" >&2; exit 1; }

test-records:
	bash tests/trim_record_test.sh

test-noise-shares:
	bash tests/noise_shares_test.sh

test-recovery-probe:
	bash tests/recovery_probe_test.sh

# ----------------------------------------------------------------------
# records too long for CI
# ----------------------------------------------------------------------

.PHONY: trim-record crossings

# record DOC TABLE TARGET: the record's written head up to its table
# mark, then the table that the command prints. A record whose command
# fails is still written, with its failures, and the target fails.
define record
	( sed -n '1,/^<!-- table -->/p' $(1); $(2); status=$$?; \
	  echo; echo "Made by \`make $(3)\` on commit $$(git rev-parse --short HEAD)."; exit $$status ) \
	  > $(BUILD)/$(3).md; status=$$?; cp $(BUILD)/$(3).md $(1); exit $$status
endef

# Every mismatch sample at tt is trimmed at 27 C and measured at -20 C and
# 70 C, and the thresholds at the two codes on each side of the trimmed
# one are scanned. The record keeps samples that fail, and then fails.
TRIM_RUNS := $(BUILD)/signoff/channel.sim.channel/spec/channel
trim-record: all
	CHANNEL_DRIFT=1 CHANNEL_SCAN=2 signoff sim signoff/channel.toml channel --corner tt --samples 8 \
	  > $(BUILD)/trim_record.log 2>&1 || true
	$(call record,doc/trim_record.md,python3 benches/trim_record.py $(TRIM_RUNS)/tt_sample_*,trim-record)

# Each block's shortest bench at the crossing corners: the amplifier's
# own bench, the discriminator's, the DAC's, start-up for the bias and
# the injection for the switch. Benches run side by side, corners one
# after another, since a bench's run folder is shared by its corners.
CROSSING_CORNERS := ss_cap_low ff_low_supply ff_passives_high ss_high_supply
CROSSING_BENCHES := disc dac startup injection
CROSSINGS        := $(BUILD)/crossings
crossings: all
	@mkdir -p $(CROSSINGS)
	cat signoff/channel.toml benches/crossings.toml > $(CROSSINGS)/channel.toml
	printf '\n[[bench]]\nname = "injection"\ndeck = "benches/injection.sp"\n' >> $(CROSSINGS)/channel.toml
	{ cat signoff/csa.toml benches/crossings.toml; sed -n '/^\[\[corner\]\]/,/^cap/p' signoff/channel.toml; } \
	  > $(CROSSINGS)/csa.toml
	@rm -f $(CROSSINGS)/*.out
	for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim $(CROSSINGS)/channel.toml $$bench --corner $$corner > $(CROSSINGS)/$$corner.$$bench.out 2>&1 & \
	  done; \
	  signoff sim $(CROSSINGS)/csa.toml csa --corner $$corner > $(CROSSINGS)/$$corner.csa.out 2>&1; wait; \
	done
	cat $(CROSSINGS)/*.out > $(CROSSINGS)/output.txt
	$(call record,doc/crossings.md,python3 benches/crossing_table.py $(CROSSINGS)/output.txt,crossings)

# The datasheet's table of rows, from the whole signoff runs of the two
# configurations, between its rows marks.
CSA_RUN ?= $(BUILD)/signoff/csa
.PHONY: datasheet-table
datasheet-table:
	python3 benches/datasheet_table.py signoff/channel.toml=$(RUN) signoff/csa.toml=$(CSA_RUN) > $(BUILD)/rows.md
	awk -v rows=$(BUILD)/rows.md -v run="$(RUN)" '/^<!-- end rows -->/ { skip = 0 } !skip { print } \
	  /^<!-- rows -->/ { print ""; print "The next table is generated by `make datasheet-table` from the whole signoff runs of signoff/channel.toml and signoff/csa.toml."; \
	  print ""; while ((getline line < rows) > 0) print line; print ""; skip = 1 }' doc/datasheet.md > $(BUILD)/datasheet.md
	cp $(BUILD)/datasheet.md doc/datasheet.md

# ----------------------------------------------------------------------
# trim yield on the model
# ----------------------------------------------------------------------

.PHONY: trim-yield mismatch-sigmas test-mismatch-sigmas test-yield

# The record keeps failing parts, and then fails.
YIELD_CHANNELS   ?= 1000
YIELD_PARAMETERS ?= tests/cases/channel_model_tt.par
YIELD_MISMATCH   ?= benches/model_mismatch.par
trim-yield: | icarus
	$(call record,doc/trim_yield.md,bash benches/yield.sh -r -n $(YIELD_CHANNELS) -p $(YIELD_PARAMETERS) -m $(YIELD_MISMATCH) -o $(BUILD)/yield && grep -qx 'failures = 0' $(BUILD)/yield/yield_$(YIELD_CHANNELS).log,trim-yield)

# mismatch sigmas from a whole signoff run of the channel
MISMATCH_VALUES ?= $(BUILD)/signoff/channel/spec/values.csv
mismatch-sigmas:
	python3 benches/mismatch_sigmas.py $(MISMATCH_VALUES) -o benches/model_mismatch.par

test-mismatch-sigmas:
	bash tests/mismatch_sigmas_test.sh

test-yield: | icarus
	bash tests/yield_test.sh

# ----------------------------------------------------------------------
# sequencer through the stock OpenROAD flow
# ----------------------------------------------------------------------

# make flow and the signoff bench share build/flow: run one at a time
.PHONY: flow test-flow-figures
flow:
	bash benches/flow.sh

test-flow-figures:
	bash tests/flow_figures_test.sh

# ----------------------------------------------------------------------
# datasheet plots
# ----------------------------------------------------------------------

# matplotlib goes into a venv under build, with its cache, so that the
# plots need nothing from HOME. RUN is a signoff run folder.
VENV        := $(BUILD)/venv
PYTHON_PLOT  = PYTHONDONTWRITEBYTECODE=1 MPLCONFIGDIR=$(abspath $(VENV))/mplconfig $(VENV)/bin/python
RUN         ?= $(BUILD)/signoff/channel
THRESHOLDS  ?= $(RUN)
PLOTS_DIR   ?= doc/plots

.PHONY: plots test-plots
$(VENV)/matplotlib.stamp:
	@rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --disable-pip-version-check --no-cache-dir --quiet matplotlib==3.10.9
	@touch $@

plots: $(VENV)/matplotlib.stamp
	@mkdir -p $(PLOTS_DIR)
	$(PYTHON_PLOT) plots/csa_pulse.py $(RUN) $(PLOTS_DIR)/csa_pulse.png
	$(PYTHON_PLOT) plots/noise_spectrum.py $(RUN) $(PLOTS_DIR)/noise_spectrum.png
	$(PYTHON_PLOT) plots/loop_gain.py $(RUN) $(PLOTS_DIR)/loop_gain.png
	$(PYTHON_PLOT) plots/threshold_code.py $(THRESHOLDS) $(PLOTS_DIR)/threshold_code.png

test-plots: $(VENV)/matplotlib.stamp
	PYTHON=$(VENV)/bin/python PYTHONDONTWRITEBYTECODE=1 MPLCONFIGDIR=$(abspath $(VENV))/mplconfig bash tests/plots_test.sh

# ----------------------------------------------------------------------
# everything CI runs
# ----------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all test-sequencer test-cosim test-loop test-figures test-records test-noise-shares test-recovery-probe \
  test-flow-figures test-mismatch-sigmas test-yield test-plots signoff

signoff: all
	@command -v signoff >/dev/null || { echo "error: the signoff command is not installed" >&2; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; done

clean:
	rm -rf $(BUILD)
