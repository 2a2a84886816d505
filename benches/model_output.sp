* model bench: large-signal run of the gain stage and the follower into 50 ohm
* setup.sp holds the corner's models, the cells and the parameters vdd, code0 to code4,
* and drive.sp the tones on d1 and d2 with their stop time

.include setup.sp
.include model_bias.sp
.include wiring_output.sp
.include drive.sp

xgain d1 d2 y ib3 vdd vss gain_stage
xbuffer y rfout ib5 vb6 vdd vss buffer
rload rfout 0 50

.control
save v(tone) v(rfout)
tran 10p $&stop 0 5n
wrdata output.txt v(tone) v(rfout)
.endc
.end
