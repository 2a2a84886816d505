.PHONY: plots

# typical curves of the datasheet from the signoff run, named by RUN (its revision)
plots:
	@test -n "$(RUN)" || { echo "plots: name the run, as in make plots RUN=f1daf94" >&2; exit 1; }
	tclsh tools/plots.tcl -run $(RUN) -work $(BUILD)/plots $(BUILD)/signoff/jolcg
