# Nepramp build and checks

PYTHON ?= python3
BUILD := build
LIB_TT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONFIG := signoff/nepramp.toml

.PHONY: all setup tables ctrl ic test signoff demo clean ci restart

all: tables ctrl ic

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

# settled loop state for whole-channel benches
ic: $(BUILD)/ic/nepramp_ic.spice

$(BUILD)/ic/nepramp_ic.spice: sizing/make_ic.py sizing/kit.py benches/settle.sp circuits/nepramp_ota.spice circuits/nepramp_isrc.spice circuits/nepramp_ramp.spice circuits/nepramp_comp.spice
	$(PYTHON) sizing/make_ic.py $@

# known-answer tests of the measurement scripts
test:
	$(PYTHON) -m pytest -q tests

# sign-off of every configuration
signoff: all
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# channel at tt: delays for a few codes
demo: setup all
	signoff sim $(CONFIG) func --corner tt

clean:
	rm -rf $(BUILD)

# everything that CI runs
ci: setup
	$(MAKE) clean
	$(MAKE) all
	$(MAKE) test
	status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; \
	$(PYTHON) flow/ci_report.py || status=1; \
	exit $$status

# zero bias and a 10 us clock stop, at tt (40 us of the whole channel)
restart: setup ctrl
	$(PYTHON) flow/longrun.py benches/restart.sp --corner tt --post $(PYTHON) benches/delays.py restart --stop 12.02e-6 --restart 22.02e-6
