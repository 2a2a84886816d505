MODEL_DIR := $(BUILD)/model

.PHONY: model

# the behavioural model, compiled for ngspice's osdi
model: $(MODEL_DIR)/jolcg.osdi

$(MODEL_DIR)/jolcg.osdi: model/jolcg.va
	mkdir -p $(MODEL_DIR)
	openvaf $< -o $@ > $(MODEL_DIR)/openvaf.log 2>&1 || { cat $(MODEL_DIR)/openvaf.log; exit 1; }
