BUILD := build
VENV := $(BUILD)/venv
RTL_SOURCES := rtl/cal_fsm_cosim.sv rtl/cal_fsm.sv
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEMO_RUN := $(BUILD)/signoff/erdrive.sim.whole/spec/whole/tt

# the benches run "python3", which must find the project's packages
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all rtl venv test pytest signoff demo clean

all: rtl

rtl: $(BUILD)/rtl/cal_fsm_cosim.vvp

$(BUILD)/rtl/cal_fsm_cosim.vvp: $(RTL_SOURCES)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL_SOURCES)

# python packages that the benches, plots and tests import
venv: $(VENV)/installed

$(VENV)/installed: python/requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -r python/requirements.txt
	touch $@

test: rtl venv pytest signoff

pytest: venv
	$(VENV)/bin/python -m pytest -q tests

# every configuration runs whole; the pending list follows the verdicts
signoff: rtl venv
	for configuration in $(CONFIGURATIONS); do signoff run $$configuration || exit 1; done
	cat signoff/pending

demo: rtl venv
	signoff sim signoff/erdrive.toml whole --corner tt
	$(VENV)/bin/python benches/plot_calibration.py $(DEMO_RUN) doc/calibration.png

# build/ also holds private run configurations, so only build outputs go
clean:
	rm -rf $(BUILD)/rtl $(BUILD)/signoff
