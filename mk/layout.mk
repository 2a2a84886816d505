LAYOUT_DIR := $(BUILD)/layout
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

# the core, drawn from the kit's device generators
layout: $(LAYOUT_DIR)/core.gds

$(LAYOUT_DIR)/core.gds: layout/core.tcl
	mkdir -p $(LAYOUT_DIR)
	LAYOUT_DIR=$(abspath $(LAYOUT_DIR)) magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl \
	  < /dev/null > $(LAYOUT_DIR)/magic.log 2>&1 || { tail -n 20 $(LAYOUT_DIR)/magic.log; exit 1; }
	test -f $@ || { tail -n 20 $(LAYOUT_DIR)/magic.log; exit 1; }
