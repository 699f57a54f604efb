# pontune work targets
CONFIG  := signoff/pontune.toml
BUILD   := build
RTL     := rtl/pontune_cal.sv
PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
BENCHES := cal range thd noise stab startup
CORNERS := tt slow_cold fast_hot
PARAMS  := $(CORNERS:%=model/params/%.json)

.PHONY: all setup rtl logic-bench tables-logic cal sim tables test model layout flow datasheet signoff crossings clean

all: rtl layout

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

rtl: $(BUILD)/rtl/pontune_cal_cosim.vvp

$(BUILD)/rtl/pontune_cal_cosim.vvp: $(RTL) rtl/pontune_cal_cosim.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ $^

$(BUILD)/rtl/logic_tb.vvp: $(RTL) benches/logic_tb.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $^

# prints failures and unknown_outputs for the sign-off rows
# The tables are checked by the hash of their parameter files, not by date, because a clone or a
# signoff copy of the project does not keep file times.
logic-bench: $(BUILD)/rtl/logic_tb.vvp
	$(PYTHON) tools/decision_tables.py --check $(PARAMS)
	vvp -n $<

# comparator tables of the logic bench, from the model at each corner
tables-logic:
	$(PYTHON) tools/decision_tables.py $(PARAMS)

# calibration at typical, then the code and corner it found
cal: setup rtl layout
	signoff sim $(CONFIG) cal --corner tt --samples 0 | tee $(BUILD)/cal.log
	@grep -h -E '^(code|corner_khz|cycles) = ' $(BUILD)/signoff/pontune.sim.cal/spec/cal/tt/command.log

sim: setup rtl layout
	signoff sim $(CONFIG) $(BENCHES) logic --corner tt --samples 0

signoff: setup rtl layout
	signoff run $(CONFIG)
	signoff run signoff/integrator1.toml

tables:
	$(PYTHON) tools/tables.py README.md $(BUILD)/signoff/pontune/report.json $(BUILD)/signoff/integrator1/report.json

test: setup
	$(PYTHON) -m pytest -q tests

# integrator 1, drawn by Magic's device generators, and its picture for the documents
layout: $(BUILD)/gds/integrator1.gds doc/integrator1_layout.png

# Magic exits 0 after a script error, so the GDS is removed first and must exist after.
$(BUILD)/gds/integrator1.gds: layout/integrator1.tcl
	@mkdir -p $(BUILD)/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< \
		< /dev/null > $(BUILD)/gds/integrator1.log 2>&1
	@test -s $@ || { tail -5 $(BUILD)/gds/integrator1.log >&2; exit 1; }

doc/integrator1_layout.png: $(BUILD)/gds/integrator1.gds layout/snapshot.py
	klayout -zz -r layout/snapshot.py -rd gds=$< -rd png=$@

# pontune_cal through the stock OpenROAD flow, to the filled layout under build/flow
flow:
	flow/run.sh $(BUILD)/flow

# tables and plots of doc/datasheet.rst from the last whole run and the model's records in doc/model
datasheet: setup
	$(PYTHON) tools/datasheet.py $(BUILD)/signoff/pontune

# the model bench at each corner, its parameters, THD sweeps and trim yield into doc/model, then
# the logic bench's tables from the new parameters
model: setup rtl layout
	$(PYTHON) tools/model_records.py
	$(MAKE) tables-logic

# the stab_codes bench at all 20 crossings of process, passives, supply and temperature, too long
# for CI, into doc/records/stab_crossings.rst
crossings: setup rtl layout
	$(PYTHON) tools/crossings.py -j 8

clean:
	rm -rf $(BUILD)
