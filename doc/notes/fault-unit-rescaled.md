# A unit slip that signoff rescales

The gain-stage capacitor fault was first written as C7 with an SI suffix (w=27.24u l=27.24u), which in a plain ngspice run with the kit's scale of 1e-6 makes C7 about 0.05 fF. Under signoff the model bench on the patched copy gave exactly the figures of the project (`make fault-record`), because the netlist that signoff writes held w=27.24 l=27.24 again: it takes a suffixed size as metres and rescales it to the kit's micrometres.

The planted slip is now a side entered in millimetres (w=0.02724 l=0.02724), a plain number that nothing rescales. C7 falls to about 1.5 aF, and the model's S21 at tt drops by 5.1 dB (doc/fault_gain_stage_cap_unit.txt).
