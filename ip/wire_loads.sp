* estimated wire loads of the core, for schematic runs only
* the drawn core carries its own extracted capacitance, and lvs refuses ideal elements,
* so these sit outside the core's cell and reach its nets through the bench's instance xdut

* gain stage and follower
cw_y xdut.xcore.y vss 10f
cw_out xdut.xcore.xbuffer.out vss 10f
cw_d6 xdut.xcore.xbuffer.d6 vss 10f
