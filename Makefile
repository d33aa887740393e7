# Hescap build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

BUILD := build
CELLS := ota_fc bias_cgm vref_filter comparator level_shifter phase_gen \
         reset_switch exc_driver bit_driver fine_array coarse_array
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
SAR_VVP := $(BUILD)/sar/hescap_sar.vvp

# Keep each xschem run's undo buffer in memory, so that parallel runs do not clash
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlists sar test clean

all: netlists sar

netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

sar: $(SAR_VVP)

$(SAR_VVP): rtl/hescap_sar.sv sim/hescap_sar_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s hescap_sar_cosim $^

test: all
	python3 -m pytest -q tests

clean:
	rm -rf $(BUILD)
