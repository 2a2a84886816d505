* model bench: the extracted chain at the held code, driven by tones from 50 ohm into 50 ohm

* corner, supplies and the held levels, and the source's tones with their stop time, written into the
* run folder by model.tcl
.include "common.spice"
.include "held_logic.spice"
.include "tone.sp"

rsource tone rfin 50
rload rfout 0 50
xdut vdd vss rfin rfout iref rref en lg_code0 lg_code1 lg_code2 lg_code3 lg_code4 lg_half lg_cal lg_track lg_rst lg_step lg_strobe cmp jolcg

.control
save v(tone) v(rfout)
tran 20p $&stop 0 5n
wrdata chain_tone.txt v(tone) v(rfout)
.endc
.end
