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

# Every configuration runs at once. The supply-ramp runs of the main one take
# most of its time on two cores, so the others run at low priority on the
# cores that it leaves idle.
MAIN_CONFIG := signoff/shadrv.toml
RTL      := rtl/shadrv_ctrl.sv
BUILD    := build
SYNTH_SCRIPT := read_slang $(RTL); synth -top shadrv_ctrl; check -assert; \
  select -assert-none t:$$*latch* t:$$*dlatch* t:$$*sr* %u; tee -o $(BUILD)/rtl/shadrv_ctrl.stat stat

.PHONY: all rtl sim test unit rtltest logicbench synth signoff plots pdpeak crossings rampfull dampstep hv clean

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

# control logic around the model, with its parameter file at tt
logicbench:
	bash tests/rtl/logicbench.sh

synth: $(RTL)
	@mkdir -p $(BUILD)/rtl
	$(YOSYS) -q -l $(BUILD)/rtl/synth.log -p '$(SYNTH_SCRIPT)'


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

.PHONY: layout

layout: $(BUILD)/gds/core.gds $(BUILD)/gds/halfbridge.gds $(BUILD)/layout/halfbridge.spice \
  $(BUILD)/gds/predriver.gds $(BUILD)/layout/predriver.spice $(BUILD)/gds/sense.gds $(BUILD)/gds/lsctl.gds

$(BUILD)/gds/core.gds: layout/core.py layout/canvas.py
	@mkdir -p $(@D)
	$(PYTHON) layout/core.py $@

$(BUILD)/gds/halfbridge.gds: layout/halfbridge.py layout/canvas.py
	@mkdir -p $(@D)
	$(PYTHON) layout/halfbridge.py $@

# Magic's extraction of the leg with its parallel fingers merged, 5 transistors
# a leg in place of 71, for simulation
$(BUILD)/layout/halfbridge.spice: $(BUILD)/gds/halfbridge.gds spice/halfbridge.spice layout/merge.py
	@mkdir -p $(@D)
	$(SIGNOFF) extract -D merged= --to $(@D)/magic --out $(@D)/extract signoff/halfbridge.toml halfbridge
	$(PYTHON) layout/merge.py $(@D)/magic/halfbridge.spice $@

# small blocks on the predriver's rows and channel
$(BUILD)/gds/predriver.gds: layout/predriver.py layout/halfbridge.py layout/canvas.py
	@mkdir -p $(@D)
	$(PYTHON) layout/predriver.py $@

$(BUILD)/gds/sense.gds $(BUILD)/gds/lsctl.gds: $(BUILD)/gds/%.gds: layout/%.py layout/predriver.py layout/halfbridge.py layout/canvas.py
	@mkdir -p $(@D)
	$(PYTHON) layout/$*.py $@

# the predriver's extraction with its fingers merged, 30 transistors in place of 58
$(BUILD)/layout/predriver.spice: $(BUILD)/gds/predriver.gds spice/predriver.spice layout/merge.py
	@mkdir -p $(@D)
	$(SIGNOFF) extract -D merged= --to $(@D)/magic --out $(@D)/extract-predriver signoff/predriver.toml predriver
	$(PYTHON) layout/merge.py $(@D)/magic/predriver.spice $@

# ----------------------------------------------------------------------------
# Main job: the 8-cycle burst at 40 and 300 kHz, typical corner
# ----------------------------------------------------------------------------

sim: rtl layout
	$(SIGNOFF) sim signoff/shadrv.toml burst --corner tt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

test: rtl rtltest synth unit signoff

signoff: rtl layout
	@echo "pending rows:"; grep -v '^\s*\(#\|$$\)' signoff/pending || true
	@mkdir -p $(BUILD)
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  priority=15; [ $$config = $(MAIN_CONFIG) ] && priority=0; \
	  nice -n $$priority $(SIGNOFF) run $$config > $(BUILD)/signoff-$$name.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/signoff-$$(basename $$config .toml).log; done; \
	exit $$status

clean:
	rm -rf $(BUILD)

# power-down at the motional current's peak, in the middle of the eighth 40 kHz cycle
pdpeak: rtl layout
	$(SIGNOFF) sim signoff/shadrv.toml pdpeak --corner tt --at fburst=40e3 --out $(BUILD)/pdpeak

# kit passives against the opposite transistor corner, run once outside CI; the
# edge bench prints every figure of the drive deck (swing, edge, supply, over_v)
crossings: PASSIVE_CORNERS := ss_rlow_cold_lv,ss_rlow_hot_lv,ff_rhigh_cold_lv,ff_rhigh_hot_lv,ss_rlow_cold_hv,ss_rlow_hot_hv,ff_rhigh_cold_hv,ff_rhigh_hot_hv
crossings: CROSSINGS_JOBS ?= 3
crossings: rtl layout
	$(SIGNOFF) sim sweeps/passives.toml edge --corner $(PASSIVE_CORNERS) -j $(CROSSINGS_JOBS) --out $(BUILD)/crossings/drive
	$(SIGNOFF) sim sweeps/passives.toml skew --corner $(PASSIVE_CORNERS) --samples 0 --at fburst=40e3,300e3 -j $(CROSSINGS_JOBS) --out $(BUILD)/crossings/skew
	$(SIGNOFF) sim sweeps/passives.toml burst --corner $(PASSIVE_CORNERS) --at fburst=40e3,300e3 -j $(CROSSINGS_JOBS) --out $(BUILD)/crossings/burst
	$(SIGNOFF) sim sweeps/passives.toml sense --corner $(PASSIVE_CORNERS) -j $(CROSSINGS_JOBS) --out $(BUILD)/crossings/sense
	$(SIGNOFF) sim sweeps/passives.toml deadtime --corner $(PASSIVE_CORNERS) -j $(CROSSINGS_JOBS) --out $(BUILD)/crossings/deadtime

# the supply-ramp bench's full records (cut = 0) beside the cut ones that CI
# judges, at the two corners of its row; each full record takes 10 to 25 minutes
rampfull: RAMP_JOBS ?= 4
rampfull: rtl layout
	$(SIGNOFF) sim signoff/shadrv.toml ramp --corner ss_cold,ff_cold --at part=1,2 --at cut=0 -j $(RAMP_JOBS) --out $(BUILD)/rampfull/full
	$(SIGNOFF) sim signoff/shadrv.toml ramp --corner ss_cold,ff_cold --at part=1,2 -j $(RAMP_JOBS) --out $(BUILD)/rampfull/cut

# the damp bench at its maximum step and at half of it (refine = 2), every
# corner and both frequencies; the motional current after the stop edge must
# move by under 10 %. The runs print their rows, which may miss.
dampstep: DAMP_JOBS ?= 8
dampstep: rtl layout
	-$(SIGNOFF) sim signoff/shadrv.toml damp --corner tt,ss_cold,ss_hot,ff_cold --at fburst=40e3,300e3 \
	  --at refine=1,2 -j $(DAMP_JOBS) --out $(BUILD)/dampstep
	$(PYTHON) -m meas.stepcheck $(BUILD)/dampstep/spec/damp

# shadrv_hv, the stage on vddh, as first-cut schematics: burst and dead-time
# benches of the whole stage at every corner and both ends of vddh
hv: HV_JOBS ?= 4
hv: rtl layout
	$(SIGNOFF) sim sweeps/shadrv_hv.toml burst_hv deadtime_hv --corner tt,ss_cold,ss_hot,ff_cold --at vddh=8,10 -j $(HV_JOBS) --out $(BUILD)/hv

# datasheet plots from the last sign-off run (needs matplotlib)
plots:
	$(PYTHON) doc/plots.py

# ----------------------------------------------------------------------------
# Logic: stock OpenROAD flow and reset test
# ----------------------------------------------------------------------------

.PHONY: flow resettest

# routed control logic, slack at the slow and fast corners (build/logicflow)
flow:
	bash flow/logicflow.sh

resettest:
	bash tests/rtl/reset.sh

# ----------------------------------------------------------------------------
# Model: parameters at tt and long bursts
# ----------------------------------------------------------------------------

.PHONY: params longburst

MODEL_PARAMS_TT := tests/cases/model_params_tt.txt

# the model bench at tt, whose parameter file the benches with no corner use
params: layout
	$(SIGNOFF) sim signoff/shadrv.toml model --corner tt --out $(BUILD)/params
	@mkdir -p $(dir $(MODEL_PARAMS_TT))
	{ echo "# Generated by make params (signoff sim signoff/shadrv.toml model --corner tt), do not edit"; \
	  tail -n +2 $(BUILD)/params/spec/model/tt/model_params.txt; } > $(MODEL_PARAMS_TT)

# 200-cycle bursts at 40 and 300 kHz through the model at each corner, with the
# skew and core channel difference of the last sign-off reports (or LONGBURST_ARGS),
# and the blind time in listen after a braked and a damped 8-cycle burst
longburst: LONGBURST_JOBS ?= 2
longburst: LONGBURST_OUT ?= $(BUILD)/longburst
longburst: layout
	$(SIGNOFF) sim signoff/shadrv.toml model --corner tt,ss_cold,ss_hot,ff_cold -j $(LONGBURST_JOBS) --out $(LONGBURST_OUT)/characterised
	$(PYTHON) -m model.longburst --params $(LONGBURST_OUT)/characterised/spec/model --out $(LONGBURST_OUT) --jobs $(LONGBURST_JOBS) $(LONGBURST_ARGS)
