* estimated wire loads of the core, for schematic runs only
* the drawn core carries its own extracted capacitance, and lvs refuses ideal elements,
* so these sit outside the core's cell and reach its nets through the bench's instance xdut

* s1, s2, d1, d2 and x run out to the coils
cw_s1 xdut.s1 vss 20f
cw_s2 xdut.s2 vss 20f
cw_d1 xdut.d1 vss 20f
cw_d2 xdut.d2 vss 20f
cw_x xdut.x vss 20f

* gain stage and follower
cw_y xdut.xcore.y vss 10f
cw_out xdut.xcore.xbuffer.out vss 10f
cw_d6 xdut.xcore.xbuffer.d6 vss 10f
