# Rdc sweep without the sign-off start-up file

The first `make rdc-sweep` gave code 9 and a gm error of +2.1% at 0 ohm, where the gm bench under `signoff sim` gives code 10 and +1.2% at tt on the same netlists. The sweep reused the header and cells that signoff wrote, but ran ngspice without signoff's start-up file, so ngspice ran without `set ngbehavior=hsa` and treated the kit's model cards differently.

benches/rdc_sweep.py now points SPICE_USERINIT_DIR at the start-up file of the same `signoff sim` run and stops if that file is missing. The 0 ohm point then matches the gm bench (code 10, +1.24%), as doc/rdc_sweep.txt shows.
