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

.PHONY: sequencer test-sequencer test-cosim icarus
sequencer: $(SEQUENCER)/sequencer_cosim.vvp

icarus:
	@for tool in iverilog vvp; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not installed; Icarus Verilog 12 or later is needed for the sequencer" >&2; exit 1; }; done

# votes of the co-simulated sequencer, rewritten only when they change
$(SEQUENCER)/cosim_votes: FORCE
	@mkdir -p $(@D)
	@echo $(COSIM_VOTES) | cmp -s - $@ || echo $(COSIM_VOTES) > $@

$(SEQUENCER)/sequencer_cosim.vvp: rtl/sequencer_cosim.sv rtl/sequencer.sv $(SEQUENCER)/cosim_votes | icarus
	iverilog -g2012 -Wall -s sequencer_cosim -Psequencer_cosim.VOTES=$(COSIM_VOTES) \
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
# measurement tests
# ----------------------------------------------------------------------

.PHONY: test-loop test-figures test signoff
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

# ----------------------------------------------------------------------
# everything CI runs
# ----------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all test-sequencer test-cosim test-loop test-figures signoff

signoff: all
	@command -v signoff >/dev/null || { echo "error: the signoff command is not installed" >&2; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; done

clean:
	rm -rf $(BUILD)
