# Model warnings inside the noise summary

An rf run on a copy of the ss_hot run folder, with M5 edited to 2 um fingers and ngspice started with `set ngbehavior=hsa` alone, failed with "the noise contributions do not add up to the output noise". Its rf.log held the line `onoise_r.xdut.xcore.x180.x0.rbody = 3.` followed by "Checking parameters for BSIM 4.5 model ...", and the summed contributions came to 3.0 against 3.2e-9 printed.

bench::run_ngspice sends ngspice's output and its errors into one log, and the model checks of the new bins were written on stderr while the buffered noise summary was being printed, so a warning cut a value in two. `measure::noise_shares` caught it by its sum check. Runs under signoff are not affected, because signoff's start-up file sets `ng_nomodcheck`, which suppresses those checks. Runs of the bench by hand must take signoff's start-up lines (`set num_threads=1`, `set ng_nomodcheck`, `set norefvalue`, `set numdgt=10`, `set ngbehavior=hsa`) in a .spiceinit in the run folder. bench::run_ngspice now gives stderr a log of its own (STEM.err beside STEM.log) and looks for errors in both, so a warning can no longer land inside a printed value.
