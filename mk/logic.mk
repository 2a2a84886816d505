BUILD ?= build

LOGIC_RTL   := rtl/cal_fsm.sv
COSIM_RTL   := rtl/cal_fsm.sv rtl/cal_cosim.sv
LOGIC_DIR   := $(BUILD)/logic
COSIM_DIR   := $(BUILD)/cosim
COSIM_LIB   := $(COSIM_DIR)/cal_cosim.so

.PHONY: cosim logic-test logic-lint logic-synth

# cosimulation library for d_cosim
# vlnggen names its output after the first .v file it is given, so with .sv
# sources alone it writes a file named ".so", which is renamed here.
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(COSIM_RTL)
	rm -rf $(COSIM_DIR)/work
	mkdir -p $(COSIM_DIR)/work
	cd $(COSIM_DIR)/work && ngspice vlnggen -- --top-module cal_cosim \
	  $(abspath $(COSIM_RTL)) < /dev/null > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $(COSIM_DIR)/work/.so || { cat $(COSIM_DIR)/work/vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/work/.so $@

# self-checking bench and reset test, as signoff runs them for the logic bench
# The logs of both runs stay in $(LOGIC_DIR).
logic-test: logic-lint
	mkdir -p $(LOGIC_DIR)
	tclsh benches/logic.tcl -out $(LOGIC_DIR) > $(LOGIC_DIR)/figures.txt
	cat $(LOGIC_DIR)/figures.txt
	grep -qx 'failures = 0' $(LOGIC_DIR)/figures.txt
	grep -qx 'reset_unknowns = 0' $(LOGIC_DIR)/figures.txt

logic-lint:
	verilator --lint-only -Wall --top-module cal_cosim $(COSIM_RTL)

# synthesis check
# abc hangs where TERM is unset or dumb and TMPDIR is long.
logic-synth:
	mkdir -p $(LOGIC_DIR)
	TMPDIR=/tmp TERM=xterm yosys -q -l $(LOGIC_DIR)/synth.log -p \
	  'read_slang $(LOGIC_RTL); synth -top cal_fsm; select -assert-none t:$$_DLATCH* t:$$dlatch t:$$adlatch; stat'
