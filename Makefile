# ============================================================================
# Makefile                     shadrv build, simulation and sign-off
# ============================================================================

SIGNOFF  ?= signoff
PYTHON   ?= python3
IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys
export TMPDIR ?= /tmp

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL      := rtl/shadrv_ctrl.sv
BUILD    := build
SYNTH_SCRIPT := read_slang $(RTL); synth -top shadrv_ctrl; check -assert; \
  select -assert-none t:$$*latch* t:$$*dlatch* t:$$*sr* %u; tee -o $(BUILD)/rtl/shadrv_ctrl.stat stat

.PHONY: all rtl sim test unit rtltest synth signoff plots pdpeak clean

all: rtl

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

rtl: $(BUILD)/rtl/shadrv_ctrl.vvp

$(BUILD)/rtl/shadrv_ctrl.vvp: $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $(RTL)

$(BUILD)/rtl/tb_shadrv_ctrl.vvp: $(RTL) tests/rtl/tb_shadrv_ctrl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $(RTL) tests/rtl/tb_shadrv_ctrl.sv

rtltest: $(BUILD)/rtl/tb_shadrv_ctrl.vvp
	$(VVP) -n $<

synth: $(RTL)
	@mkdir -p $(BUILD)/rtl
	$(YOSYS) -q -l $(BUILD)/rtl/synth.log -p '$(SYNTH_SCRIPT)'


# ----------------------------------------------------------------------------
# Main job: the 8-cycle burst at 40 and 300 kHz, typical corner
# ----------------------------------------------------------------------------

sim: rtl
	$(SIGNOFF) sim signoff/shadrv.toml burst --corner tt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

test: rtl rtltest synth unit signoff

signoff: rtl
	@echo "pending rows:"; grep -v '^\s*\(#\|$$\)' signoff/pending || true
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf $(BUILD)

# power-down at the motional current's peak, in the middle of the eighth 40 kHz cycle;
# the burst rows are expected to miss here, since pd cuts the burst short
pdpeak: rtl
	$(SIGNOFF) sim signoff/shadrv.toml burst --corner tt --at fburst=40e3 --at pd_at=11.25 --out $(BUILD)/pdpeak

# datasheet plots from the last sign-off run (needs matplotlib)
plots:
	$(PYTHON) doc/plots.py
