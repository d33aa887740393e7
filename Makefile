# Hescap build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

BUILD := build
CELLS := ota_fc bias_cgm vref_filter comparator level_shifter phase_gen \
         reset_switch exc_driver bit_driver fine_array coarse_array
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
SAR_VVP := $(BUILD)/sar/hescap_sar.vvp
LAYOUTS := $(BUILD)/layout/fine_array.gds

# Keep each xschem run's undo buffer in memory, so that parallel runs do not clash
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: all netlists sar layout test crossings clean

all: netlists sar model layout

netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

sar: $(SAR_VVP)

$(SAR_VVP): rtl/hescap_sar.sv sim/hescap_sar_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s hescap_sar_cosim $^

# Real-number model of the converter, and the records that run through it
MODEL_VVP := $(BUILD)/model/hescap_model.vvp
PARAMETERS ?= $(BUILD)/model/tt/parameters.txt

.PHONY: model transfer temperature

model: $(MODEL_VVP)

$(MODEL_VVP): rtl/hescap_sar.sv rtl/hescap_model.sv sim/hescap_model_run.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s hescap_model_run $^

transfer: model $(PARAMETERS)
	python3 -m hescap.transfer $(PARAMETERS) --out $(BUILD)/model

temperature: model $(PARAMETERS)
	python3 -m hescap.temperature $(PARAMETERS) --out $(BUILD)/model

# Fit the model at tt from the block runs of the model bench, about 9 minutes of CPU
$(BUILD)/model/tt/parameters.txt:
	rm -rf $(BUILD)/model/tt_run
	signoff sim signoff/hescap.toml model --corner tt --out $(BUILD)/model/tt_run
	@mkdir -p $(@D)
	cp $(BUILD)/model/tt_run/spec/model/tt/parameters.txt $@

# Plots of the datasheet, from a sign-off run folder and the model's records
SPEC ?= $(BUILD)/signoff/hescap/spec
TRANSFER_CSV ?= $(BUILD)/model/transfer.csv
TEMPERATURE_CSV ?= $(BUILD)/model/temperature.csv

.PHONY: plots

plots:
	python3 -m hescap.plots --spec $(SPEC) --transfer $(TRANSFER_CSV) --temperature $(TEMPERATURE_CSV) --out doc

layout: $(LAYOUTS)

# Magic exits with status 0 when its script stops on an error, so the old GDS is removed first and the new one must exist
$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	LAYOUT_GDS=$@ $(MAGIC) $< </dev/null >$(@D)/$*.log 2>&1 || true
	@grep -E '^(placed|wrote) ' $(@D)/$*.log || true
	@test -s $@ || { tail -20 $(@D)/$*.log; false; }

test: all
	python3 -m pytest -q tests

# Block benches at the crossed corners, outside CI, each run's log left in build/crossings
CROSSINGS := ff_hot_low ff_wcs_cold_low ff_wcs_cold_high ss_bcs_hot_low ss_bcs_hot_high
CROSSED_BENCHES := drivers cmfb margin range comparator level_shifter phase_gen stability startup \
                   vref_filter dnl noise
crossings: all
	@for corner in $(CROSSINGS); do for bench in $(CROSSED_BENCHES); do \
	    signoff sim signoff/crossings/hescap_crossings.toml $$bench --corner $$corner --samples 0 \
	        --out $(BUILD)/crossings/$$bench.$$corner || exit 1; \
	done; done

clean:
	rm -rf $(BUILD)

# SAR logic through the stock OpenROAD flow into build/flow, and the routed netlist co-simulated in
# the convert bench at tt (about 7 minutes of CPU). Both run outside CI, which runs the flow as the
# sar_flow bench.
FLOW_NETLIST := $(BUILD)/flow/orfs/results/ihp-sg13g2/hescap_sar/base/6_final.v

.PHONY: flow gate_cosim

flow:
	python3 -m hescap.sar_flow --out $(BUILD)/flow

$(FLOW_NETLIST): rtl/hescap_sar.sv $(wildcard flow/*)
	python3 -m hescap.sar_flow --out $(BUILD)/flow

gate_cosim: all $(FLOW_NETLIST)
	python3 -m hescap.gate_cosim --flow $(BUILD)/flow --out $(BUILD)/gate_cosim
