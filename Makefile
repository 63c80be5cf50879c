# Nepramp build and checks

PYTHON ?= python3
BUILD := build
LIB_TT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONFIG := signoff/nepramp.toml
# every configuration, the channel first
CONFIGS := $(CONFIG) $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup tables extracted views ctrl ctrl-check ctrl-flow ic test signoff demo clean ci restart convergence crossed sigma-split sigma-split-drawn datasheet pictures mismatch-long spread

all: tables ctrl ic layout views

# Python packages that the scripts and tests import
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy matplotlib pytest

# sizing tables
tables: $(BUILD)/tables/headroom.txt $(BUILD)/tables/delay_sky130_fd_sc_hd.csv

$(BUILD)/tables/headroom.txt: sizing/gmid.py sizing/kit.py
	$(PYTHON) sizing/gmid.py $(BUILD)/tables

$(BUILD)/tables/delay_sky130_fd_sc_hd.csv: sizing/delay.py sizing/kit.py
	$(PYTHON) sizing/delay.py $(BUILD)/tables

# control logic in kit cells
ctrl: $(BUILD)/ctrl/nepramp_ctrl.spice

$(BUILD)/ctrl/tt.lib:
	mkdir -p $(BUILD)/ctrl
	cp $(LIB_TT) $@

$(BUILD)/ctrl/nepramp_ctrl.v: rtl/nepramp_ctrl.sv flow/synth.ys $(BUILD)/ctrl/tt.lib
	yosys -q -l $(BUILD)/ctrl/synth.log -s flow/synth.ys

$(BUILD)/ctrl/nepramp_ctrl.spice: $(BUILD)/ctrl/nepramp_ctrl.v flow/netlist2spice.py
	$(PYTHON) flow/netlist2spice.py $< $@

# every cell with a layout, the kit cells included, extracted (capacitance only)
EXTRACTED := $(BUILD)/extracted/.done
extracted: $(EXTRACTED)

$(EXTRACTED): $(CONFIG) $(BUILD)/layout/nepramp_ramp.gds $(BUILD)/layout/nepramp_comp.gds
	signoff extract $(CONFIG) --to $(BUILD)/extracted --out $(BUILD)/extract > $(BUILD)/extract.log 2>&1 || { cat $(BUILD)/extract.log; exit 1; }
	touch $@

# blocks of kit cells ahead of their cells' extracted netlists, as the channel's benches simulate them
VIEWS := $(BUILD)/views/nepramp_clkgen.spice $(BUILD)/views/nepramp_dac.spice $(BUILD)/views/nepramp_ctrl.spice
views: $(VIEWS)

$(BUILD)/views/nepramp_%.spice: circuits/nepramp_%.spice flow/kit_views.py $(EXTRACTED)
	$(PYTHON) flow/kit_views.py $< $@

$(BUILD)/views/nepramp_ctrl.spice: $(BUILD)/ctrl/nepramp_ctrl.spice flow/kit_views.py $(EXTRACTED)
	$(PYTHON) flow/kit_views.py $< $@

# settled loop state for whole-channel benches
ic: $(BUILD)/ic/nepramp_ic.spice

$(BUILD)/ic/nepramp_ic.spice: sizing/make_ic.py sizing/kit.py benches/settle.sp benches/dac_load.sp $(EXTRACTED) $(BUILD)/ctrl/nepramp_ctrl.spice circuits/nepramp_ota.spice circuits/nepramp_isrc.spice circuits/nepramp_ramp.spice circuits/nepramp_comp.spice circuits/nepramp_dac.spice circuits/nepramp_clkgen.spice
	$(PYTHON) sizing/make_ic.py $@

# drawn cells
.PHONY: layout
layout: $(BUILD)/layout/nepramp_ramp.gds $(BUILD)/layout/nepramp_comp.gds

$(BUILD)/layout/%.gds: layout/%.tcl layout/cell.tcl
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $(CURDIR)/$< < /dev/null > $*.log 2>&1
	grep '^$*' $(BUILD)/layout/$*.log
	grep -q '^$*: wrote' $(BUILD)/layout/$*.log

# logic bench and reset test on the RTL and the gate netlist
ctrl-check: ctrl
	$(PYTHON) flow/ctrl_bench.py --out $(BUILD)/ctrl/bench
	$(PYTHON) flow/ctrl_reset.py --out $(BUILD)/ctrl/reset

# logic through the stock ORFS flow, about 3 minutes
ctrl-flow:
	$(PYTHON) flow/ctrl_flow.py

# known-answer tests of the measurement scripts
test:
	$(PYTHON) -m pytest -q tests

# sign-off of every configuration
signoff: all
	for config in $(CONFIGS); do \
	  signoff run $$config || exit 1; \
	done

# channel at tt: delays for a few codes
demo: setup all
	signoff sim $(CONFIG) func --corner tt

clean:
	rm -rf $(BUILD)

# everything that CI runs
# The configurations are signed off side by side, because the channel's dnl run alone sets CI's length.
# The drawn blocks' configurations run at a lower priority, so that they take the cores that the
# channel's benches leave idle and do not hold back the start of its dnl run.
ci: setup
	$(MAKE) clean
	$(MAKE) -j4 all
	$(MAKE) test
	status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  priority=10; [ "$$config" = "$(CONFIG)" ] && priority=0; \
	  echo "ci: signoff run $$config at nice $$priority, log in $(BUILD)/signoff-$$name.log"; \
	  nice -n $$priority signoff run $$config > $(BUILD)/signoff-$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  cat $(BUILD)/signoff-$$(basename $$config .toml).log; \
	done; \
	$(PYTHON) flow/ci_report.py || status=1; \
	exit $$status

# zero bias and a 10 us clock stop, at tt (40 us of the whole channel)
restart: setup ctrl extracted
	$(PYTHON) flow/longrun.py benches/restart.sp --corner tt --post $(PYTHON) benches/delays.py restart --stop 12.02e-6 --restart 22.02e-6

# func at tt and ff_cold with the chosen solver settings against a four times finer step (about an hour on four cores)
convergence: setup ctrl ic extracted
	$(PYTHON) flow/convergence.py --reference 0.0625n --candidate chosen:0.25n

# each block's shortest bench where process, supply, temperature and passives cross
crossed: setup
	$(PYTHON) flow/crossed.py

# delay sigma at code 96 split into its block parts, 30 seeds at tt
sigma-split: setup extracted
	$(PYTHON) flow/sigma_split.py

# the same split with the drawn ramp and comparator, from their extracted netlists
sigma-split-drawn: setup views
	$(PYTHON) flow/sigma_split.py --drawn $(BUILD)/extracted --out $(BUILD)/sigma-drawn

# datasheet tables and plots from a finished sign-off run of every configuration (committed)
DATASHEET_PLOTS := delay_code dnl_inl drift_64 supply_64 mismatch_96
datasheet:
	$(PYTHON) doc/make_datasheet.py "$(RUN_NAME)" --signoff $(BUILD)/signoff
	$(PYTHON) doc/plots.py $(BUILD)/plots --run $(BUILD)/signoff/nepramp
	for name in $(DATASHEET_PLOTS); do cp $(BUILD)/plots/$$name.png doc/datasheet_$$name.png; done

# pictures of the drawn cells for the docs (committed)
pictures: layout
	$(PYTHON_EXE) layout/picture.py $(BUILD)/layout/nepramp_ramp.gds doc/nepramp_ramp_layout.png
	$(PYTHON_EXE) layout/picture.py $(BUILD)/layout/nepramp_comp.gds doc/nepramp_comp_layout.png 800 760

# delay sigma across channels at every code: the model fitted at tt with the block sigmas of the split, drawn cells extracted
spread: setup views ic
	$(PYTHON) flow/spread.py --extracted $(BUILD)/extracted

# one mismatch sample at code 96 for 3.5 us: how far the delay moves after the third period as the loop settles
mismatch-long: setup ctrl ic extracted
	$(PYTHON) flow/longrun.py benches/mismatch.sp --corner tt --seed 7 --set mismatch_stop=3.47u --out build/long/mismatch-long --post $(PYTHON) benches/delays.py long

# code 111 through a 4% step on Vref, drawn ramp and comparator, at tt and ss_hot side by side
.PHONY: vref-step
VREF_STEP_CORNERS := tt ss_hot
vref-step: setup ic views
	status=0; pids=""; \
	for corner in $(VREF_STEP_CORNERS); do \
	  mkdir -p $(BUILD)/long/vref_step; \
	  echo "vref-step: $$corner, log in $(BUILD)/long/vref_step/$$corner.log"; \
	  $(PYTHON) flow/longrun.py benches/vref_step.sp --corner $$corner --drawn $(BUILD)/extracted --out $(BUILD)/long \
	    --post $(PYTHON) benches/delays.py vref_step > $(BUILD)/long/vref_step/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(VREF_STEP_CORNERS); do cat $(BUILD)/long/vref_step/$$corner.log; done; \
	exit $$status

# func at tt on the routed logic with its clock tree and wires, the ramp and comparator extracted
ROUTED := $(BUILD)/flow/results/sky130hd/nepramp_ctrl/base/6_final.v
.PHONY: func-routed
func-routed: setup ic views $(ROUTED)
	$(PYTHON) flow/func_routed.py --extracted $(BUILD)/extracted

$(ROUTED):
	$(PYTHON) flow/ctrl_flow.py
