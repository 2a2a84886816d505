BUILD ?= build
CORNER ?= tt

.DEFAULT_GOAL := all

# what signoff/jolcg.toml loads: the cosimulation library, the compiled model and the drawn core
SIM_NEEDS := cosim model layout

-include $(wildcard mk/*.mk)

.PHONY: all whole check tcl-test signoff rdc-sweep crossings noise-shares route-loads

all: cosim

# the main job: calibrate from EN, then a 3.7 GHz tone
whole: $(SIM_NEEDS)
	signoff sim signoff/jolcg.toml whole --corner $(CORNER)

# tcltest cases of the tcl scripts
tcl-test:
	tclsh tests/all.tcl

# every configuration in signoff/, whole
signoff: $(SIM_NEEDS)
	set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config; done

check: cosim model tcl-test logic-test signoff

# dc resistance of l1 and l3 against the trimmed gm, kept in doc/
rdc-sweep: $(SIM_NEEDS)
	tclsh benches/rdc_sweep.tcl > $(BUILD)/rdc_sweep.txt
	mv $(BUILD)/rdc_sweep.txt doc/rdc_sweep.txt

# gm and rf at the crossings of the specification's ranges, kept in doc/
crossings: $(SIM_NEEDS)
	tclsh benches/crossings.tcl > $(BUILD)/crossings.txt
	mv $(BUILD)/crossings.txt doc/crossings.txt

# noise shares by device group, from the extracted core, kept in doc/
noise-shares: $(SIM_NEEDS)
	tclsh benches/noise_shares.tcl > $(BUILD)/noise_shares.txt
	mv $(BUILD)/noise_shares.txt doc/noise_shares.txt

# rf at ss_hot with the routes to the coils at half, once and twice their estimate, kept in doc/
route-loads: $(SIM_NEEDS)
	tclsh benches/route_loads_record.tcl > $(BUILD)/route_loads.txt
	mv $(BUILD)/route_loads.txt doc/route_loads.txt
