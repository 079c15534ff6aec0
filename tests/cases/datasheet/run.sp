* run at tt, 1.2 V, 27 C
.lib /models/cornerMOSlv.lib mos_tt
.param vdd=1.2
.include cells.spice
vsup   vsrc  0  dc {vdd} ac 1
rsup   vsrc  vdd  10
.nodeset v(xdut.vg)=0.6
.control
op
print vref_op_mv
.endc
.param vdd=1.2
.end
