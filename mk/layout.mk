LAYOUT_DIR := $(BUILD)/layout
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
EXTRACTED  := $(BUILD)/extracted/core.spice

.PHONY: layout layout-picture coupling rc-record

# the core, drawn from the kit's device generators
layout: $(LAYOUT_DIR)/core.gds

$(LAYOUT_DIR)/core.gds: layout/core.tcl
	mkdir -p $(LAYOUT_DIR)
	LAYOUT_DIR=$(abspath $(LAYOUT_DIR)) magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl \
	  < /dev/null > $(LAYOUT_DIR)/magic.log 2>&1 || { tail -n 20 $(LAYOUT_DIR)/magic.log; exit 1; }
	test -f $@ || { tail -n 20 $(LAYOUT_DIR)/magic.log; exit 1; }

# the committed picture, drawn by Magic on a virtual display (xvfb), since its plot is blank without one
layout-picture: $(LAYOUT_DIR)/core.gds
	LAYOUT_GDS=$(abspath $<) LAYOUT_PLACES=$(abspath $(LAYOUT_DIR)/core.places) LAYOUT_PICTURE=$(abspath doc/core_layout.png) xvfb-run -a -s "-screen 0 1280x1024x24" \
	  magic -d XR -noconsole -rcfile $(MAGICRC) tools/layout_picture.tcl < /dev/null > $(LAYOUT_DIR)/picture.log 2>&1 \
	  || { tail -n 20 $(LAYOUT_DIR)/picture.log; exit 1; }

# drain-source coupling of the pair on the extracted core
$(EXTRACTED): $(LAYOUT_DIR)/core.gds
	signoff extract signoff/core.toml core

coupling: $(EXTRACTED)
	tclsh tools/coupling.tcl $(EXTRACTED) d1 s1
	tclsh tools/coupling.tcl $(EXTRACTED) d2 s2

# the core's configuration judges the drawn layout
signoff: layout

# core_s21, the rf rows and the gm ratio on the core extracted with wire resistance, kept in doc/
rc-record: $(SIM_NEEDS)
	tclsh benches/rc_record.tcl > $(BUILD)/rc_record.txt
	mv $(BUILD)/rc_record.txt doc/rc_record.txt
