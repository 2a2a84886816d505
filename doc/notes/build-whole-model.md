# make whole on a fresh clone

`make whole` on a fresh clone with an empty HOME stopped in signoff with "spice.osdi: there is no file build/model/jolcg.osdi". signoff/jolcg.toml loads the compiled model for every bench, but the target built only the cosimulation library and the layout, and CI ran `make check`, which builds the model first, so the gap never showed there.

Every target that runs signoff on signoff/jolcg.toml (whole, signoff, crossings, noise-shares, rdc-sweep, route-loads, rc-record, fault-record) now depends on SIM_NEEDS in the Makefile (cosim, model and layout), and .ci/run runs `make whole` on its clean checkout before `make check`. On a fresh clone of 2d2e44d with an empty HOME, `make whole` built the three and ended with every row of the whole bench met at tt in 49 s.
