.PHONY: comparator-offset hold-edge

# offset of the strobed comparator over 20 fixed-seed mismatch samples, kept in doc/
comparator-offset:
	tclsh benches/comparator_offset.tcl -corner $(CORNER) -samples 20 -out $(BUILD)/comparator_offset \
	  -record doc/comparator_offset.txt

# x_r around the hold edge at ff_hot, kept in doc/
hold-edge: cosim
	tclsh benches/hold_edge.tcl -corner ff_hot -out $(BUILD)/hold_edge -record doc/hold_edge_ff_hot.txt
