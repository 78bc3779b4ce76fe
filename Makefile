BUILD := build
VENV := $(BUILD)/venv
RTL_SOURCES := rtl/cal_fsm_cosim.sv rtl/cal_fsm.sv
# signoff/erdrive.toml runs once a band, and signoff/erdrive_BAND.toml are its included files
BANDS := 915 433
BLOCK_CONFIGURATIONS := $(filter-out %.limits.toml signoff/erdrive.toml signoff/erdrive_%.toml,\
	$(wildcard signoff/*.toml))
DEMO_RUN := $(BUILD)/signoff/erdrive-915.sim.whole/spec/whole/tt

# the benches run "python3", which must find the project's packages
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all rtl venv layout extracted layout-png test pytest signoff demo clean

all: rtl extracted

rtl: $(BUILD)/rtl/cal_fsm_cosim.vvp

$(BUILD)/rtl/cal_fsm_cosim.vvp: $(RTL_SOURCES)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL_SOURCES)

# drawn blocks: each script places the kit's generators and writes build/layout/BLOCK.gds
LAYOUT_BLOCKS := driver bias_dac output_stack
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_BLOCKS:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl
	mkdir -p $(dir $@)
	rm -f $@
	$(MAGIC) $< > $(BUILD)/layout/$*.log 2>&1 || { tail -20 $(BUILD)/layout/$*.log; exit 1; }
	test -s $@ || { tail -20 $(BUILD)/layout/$*.log; echo "$@ was not written"; exit 1; }

# Each block's own configuration extracts it, and the whole circuit simulates that netlist with
# its parallel fingers merged, which is the same circuit in a tenth of the devices.
extracted: $(LAYOUT_BLOCKS:%=$(BUILD)/extracted/%.reduced.spice)

$(BUILD)/extracted/%.reduced.spice: $(BUILD)/layout/%.gds python/erdrive_layout/reduce.py
	signoff extract signoff/$*.toml $*
	PYTHONPATH=python python3 -m erdrive_layout.reduce $(BUILD)/extracted/$*.spice $@

# pictures of the layouts for the documents, made with KLayout
layout-png: layout
	for block in $(LAYOUT_BLOCKS); do \
		$(PYTHON_EXE) layout/render.py $(BUILD)/layout/$$block.gds doc/$${block}_layout.png --cell $$block || exit 1; \
	done

# the calibration logic through the stock OpenROAD flow on sky130hd, timed at the slow and fast corners
FLOW_GDS := $(BUILD)/flow/results/sky130hd/cal_fsm/base/6_final.gds

.PHONY: flow flow-png
flow:
	bash flow/run.sh

$(FLOW_GDS):
	bash flow/run.sh

flow-png: $(FLOW_GDS)
	$(PYTHON_EXE) layout/render.py $(FLOW_GDS) doc/cal_fsm_routed.png --cell cal_fsm

# cal_fsm around the real-number model at the four corners, and its reset test, as signoff runs them
LOGIC_FOLDER := $(BUILD)/logic

.PHONY: logic
logic:
	rm -rf $(LOGIC_FOLDER)
	mkdir -p $(LOGIC_FOLDER)
	SIGNOFF_DIR=$(LOGIC_FOLDER) python3 benches/logic.py

# python packages that the benches, plots and tests import
venv: $(VENV)/installed

$(VENV)/installed: python/requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -r python/requirements.txt
	touch $@

test: rtl venv extracted pytest signoff

pytest: venv
	$(VENV)/bin/python -m pytest -q tests

# Every configuration runs whole, the drawn blocks first and then signoff/erdrive.toml once for
# each band on all cores. The bands run one after the other rather than side by side on half the
# cores each, because the 433 MHz run ends well before the 915 MHz one and its cores would then sit
# idle. Each band's whole log is kept in build/, and the pending list follows the verdicts.
CORES := $(shell nproc)

signoff: rtl venv extracted
	for configuration in $(BLOCK_CONFIGURATIONS); do signoff run $$configuration || exit 1; done
	status=0; for band in $(BANDS); do \
		( set -o pipefail; signoff run signoff/erdrive.toml -D band=$$band -j $(CORES) 2>&1 \
			| tee $(BUILD)/signoff_$$band.log | sed -u "s/^/[$$band] /" ) || status=1; \
	done; \
	for band in $(BANDS); do echo "band $$band: $$(tail -n 1 $(BUILD)/signoff_$$band.log)"; done; \
	cat signoff/pending; exit $$status

# signoff keeps a command bench's output in its run folder until the bench ends, so the demo
# follows that log while the whole circuit runs, which takes about ten minutes
demo: rtl venv extracted
	@echo "progress in $(DEMO_RUN)/command.log"
	rm -f $(DEMO_RUN)/command.log; signoff sim signoff/erdrive.toml whole --corner tt & run=$$!; \
	tail -n +1 -F --pid=$$run $(DEMO_RUN)/command.log 2>/dev/null; wait $$run
	$(VENV)/bin/python doc/plot_calibration.py $(DEMO_RUN) doc/calibration.png --corner tt --band 915 \
		--view "driver, bias_dac and output_stack extracted, other blocks schematic" \
		--run "make demo at commit $$(git describe --always --dirty)"

# The sweep is not part of make test. Each corner runs one simulation at a time, for about
# 65 CPU minutes. It simulates the schematic netlists, and the sign-off run covers the extracted
# core at the calibrated code. The CSV and plot are written even when a code fails, and the target
# then fails.
SWEEP_CORNERS := tt ss_cold ss_hot ff_cold
SWEEP_CODES := 0-31
SWEEP_FOLDER := $(BUILD)/signoff/erdrive-915.sim.sweep
SWEEP_LOG := $(BUILD)/sweep.log
comma := ,
empty :=
space := $(empty) $(empty)
SWEEP_COMMAND = signoff sim signoff/erdrive.toml sweep --schematic --corner $(subst $(space),$(comma),$(strip $(SWEEP_CORNERS))) -j 4 -D sweep_codes=$(SWEEP_CODES)

.PHONY: sweep
sweep:
	mkdir -p $(BUILD)
	commit=$$(git describe --always --dirty); status=0; \
	$(SWEEP_COMMAND) > $(SWEEP_LOG) 2>&1 || status=$$?; cat $(SWEEP_LOG); \
	python3 doc/sweep_report.py --codes $(SWEEP_CODES) --command "$(SWEEP_COMMAND)" \
		--commit "$$commit" \
		--views "$$(grep '^Not a sign-off' $(SWEEP_LOG))" --csv doc/sweep.csv --plot doc/sweep.png \
		$(addprefix $(SWEEP_FOLDER)/spec/sweep/,$(SWEEP_CORNERS)) && exit $$status

# The whole circuit from a tone source of 15 dB return loss, resistive on either side of
# 50 ohm (71.6 and 34.9 ohm a side), at the typical corner and at ss_hot. Not part of make test.
SOURCE_MATCH_OHMS := 71.6 34.9
SOURCE_MATCH_CORNERS := tt,ss_hot

.PHONY: source-match
source-match: rtl venv
	mkdir -p $(BUILD)
	for ohm in $(SOURCE_MATCH_OHMS); do \
		signoff sim signoff/erdrive.toml whole_source --corner $(SOURCE_MATCH_CORNERS) -j 2 \
			-D source_ohm=$$ohm > $(BUILD)/source_match_$$ohm.log 2>&1; \
		status=$$?; echo "source $$ohm ohm a side:"; cat $(BUILD)/source_match_$$ohm.log; \
		[ $$status -eq 0 ] || exit $$status; \
	done

# The whole circuit with the driver's ground held 10 mV above or below the bias DAC's, which
# stands for a ground offset or a threshold gradient between the replica and the driver, at the
# typical corner and at ss_hot. Not part of make test.
REPLICA_OFFSETS_MV := 10 -10
REPLICA_CORNERS := tt,ss_hot

.PHONY: replica-offset
replica-offset: rtl venv extracted
	mkdir -p $(BUILD)
	for offset in $(REPLICA_OFFSETS_MV); do \
		signoff sim signoff/erdrive.toml whole_ground --corner $(REPLICA_CORNERS) -j 2 \
			-D driver_ground_mv=$$offset > $(BUILD)/replica_offset_$$offset.log 2>&1; \
		status=$$?; echo "driver ground $$offset mV above the bias DAC's:"; \
		cat $(BUILD)/replica_offset_$$offset.log; [ $$status -eq 0 ] || exit $$status; \
	done

# The whole circuit calibrating with no tone at the input, as at bring-up, at the typical corner
# in both bands. Not part of make test.
.PHONY: no-tone
no-tone: rtl venv extracted
	mkdir -p $(BUILD)
	for band in $(BANDS); do \
		signoff sim signoff/erdrive.toml whole_no_tone --corner tt -D band=$$band \
			> $(BUILD)/no_tone_$$band.log 2>&1; \
		status=$$?; echo "$$band MHz band, no tone at the input:"; cat $(BUILD)/no_tone_$$band.log; \
		[ $$status -eq 0 ] || exit $$status; \
	done

# The model's parameters at each corner, as the model bench fits them from block simulations on
# the extracted core. They are committed for the logic bench and the model's records, which run
# on the model alone.
MODEL_CORNERS := tt ss_cold ss_hot ff_cold
MODEL_FOLDER := $(BUILD)/signoff/erdrive-915.sim.model/spec/model

.PHONY: model-parameters
model-parameters: rtl venv extracted
	signoff sim signoff/erdrive.toml model --corner $(subst $(space),$(comma),$(strip $(MODEL_CORNERS))) -j 4
	mkdir -p model/parameters
	commit=$$(git describe --always --dirty); for corner in $(MODEL_CORNERS); do \
		{ echo "# generated by make model-parameters at commit $$commit"; \
		  cat $(MODEL_FOLDER)/$$corner/erdrive_parameters.txt; } > model/parameters/$$corner.txt || exit 1; \
	done

# The model's long records, which run on the model alone and never in CI: the compression
# curves of every code, the calibrated figures, and calibrations over tone and comparator offset
# at each corner, two simulations at a time. The CSV files and doc/model_records.rst are written
# even when a corner's tone setting does not calibrate, and the target then fails.
RECORDS_FOLDER := $(BUILD)/records

.PHONY: model-records datasheet-plots
model-records: venv
	python3 model/model_records.py --commit "$$(git describe --always --dirty)" --jobs 2 \
		--folder $(RECORDS_FOLDER) --doc doc $(MODEL_CORNERS)

# plots of the recorded CSV files only, nothing simulated
datasheet-plots: venv
	python3 doc/datasheet_plots.py --doc doc

# The datasheet's tables, from the sign-off run of erdrive left in build/signoff/erdrive-915 and
# from the model's records in doc/. SIGNOFF_RUN names that run in the tables.
SIGNOFF_RUN ?= the last signoff run of signoff/erdrive.toml

.PHONY: datasheet-tables
datasheet-tables: venv
	python3 doc/datasheet_tables.py --values $(BUILD)/signoff/erdrive-915/spec/values.csv \
		--run "$(SIGNOFF_RUN)"

# build/ also holds private run configurations, so only build outputs go
clean:
	rm -rf $(BUILD)/rtl $(BUILD)/signoff $(BUILD)/flow $(BUILD)/logic $(RECORDS_FOLDER)
