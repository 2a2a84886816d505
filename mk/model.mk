MODEL_DIR := $(BUILD)/model

.PHONY: model fault-record

# the behavioural model, compiled for ngspice's osdi
model: $(MODEL_DIR)/jolcg.osdi

$(MODEL_DIR)/jolcg.osdi: model/jolcg.va
	mkdir -p $(MODEL_DIR)
	openvaf $< -o $@ > $(MODEL_DIR)/openvaf.log 2>&1 || { cat $(MODEL_DIR)/openvaf.log; exit 1; }

# the model bench with the gain-stage capacitor slip beside the project's own, kept in doc/
fault-record: $(SIM_NEEDS)
	tclsh benches/fault_record.tcl > $(BUILD)/fault_gain_stage_cap_unit.txt
	mv $(BUILD)/fault_gain_stage_cap_unit.txt doc/fault_gain_stage_cap_unit.txt
