* jolcg power-down current with EN low

.include ../ip/core.sp
.include ../ip/jolcg.sp

* supplies and pins
vdd vdd 0 {vdd}
vss vss 0 0
iiref 0 iref 20u
riref iref 0 1meg
rref rref 0 101.6
rsource rfin 0 50
rload rfout 0 50
ven en_drive 0 0
ren en_drive en 50

* logic held in reset: every output low
vlogic lg 0 0
xdut vdd vss rfin rfout iref rref en lg lg lg lg lg lg lg lg lg lg lg cmp jolcg
ccmp cmp 0 5f

.tran 1n 2u
.meas tran idd_avg avg i(vdd) from=1u to=2u
.meas tran idd_ua param='-idd_avg*1e6'
.end
