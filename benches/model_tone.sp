* model bench: the model driven by tones from 50 ohm into 50 ohm
* card.sp holds the model's card, and tone.sp the source's tones with their stop time

.include card.sp
.include tone.sp

rsource tone rfin 50
nlna rfin rfout lna
rload rfout 0 50

.control
tran 10p $&stop 0 5n
wrdata model_tone.txt v(tone) v(rfout)
.endc
.end
