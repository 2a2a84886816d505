* calibration case without DONE
.control
save v(lg_code1) v(xdut.xr) v(en) v(lg_code0) @l.xdut.xl1.l1[i] v(lg_code4) v(lg_code2) v(lg_code3)
tran 1n 4u
.endc
.end
