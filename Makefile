BUILD := build
RTL_SOURCES := rtl/cal_fsm_cosim.sv rtl/cal_fsm.sv
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEMO_RUN := $(BUILD)/signoff/erdrive.sim.whole/spec/whole/tt

.PHONY: all rtl test pytest signoff demo clean

all: rtl

rtl: $(BUILD)/rtl/cal_fsm_cosim.vvp

$(BUILD)/rtl/cal_fsm_cosim.vvp: $(RTL_SOURCES)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL_SOURCES)

test: rtl pytest signoff

pytest:
	python3 -m pytest -q tests

# every configuration runs whole; the pending list follows the verdicts
signoff: rtl
	for configuration in $(CONFIGURATIONS); do signoff run $$configuration || exit 1; done
	cat signoff/pending

demo: rtl
	signoff sim signoff/erdrive.toml whole --corner tt
	python3 benches/plot_calibration.py $(DEMO_RUN) doc/calibration.png

# build/ also holds private run configurations, so only build outputs go
clean:
	rm -rf $(BUILD)/rtl $(BUILD)/signoff
