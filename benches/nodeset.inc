* ==============================================================================
* nodeset.inc  Operating-point hints for the DC and AC benches
* ==============================================================================
* The core also has a zero-current state, and Newton started from zero stalls
* in the rhigh and weak-inversion devices, so every DC and AC bench starts from
* the typical operating point at code 16.
.nodeset v(xdut.vg)=0.653 v(xdut.xopen.a)=0.247 v(xdut.xopen.b)=0.247
.nodeset v(xdut.xopen.d1)=0.16 v(xdut.xopen.o1)=0.826 v(xdut.xopen.nb)=0.265
.nodeset v(xdut.xopen.xstart.sen)=1.07 v(xdut.xopen.xstart.senb)=0
.nodeset v(xdut.xopen.xstart.inj)=1.2 v(xdut.xopen.xstart.kd)=0
.nodeset v(xdut.xopen.xcore.x)=0.099 v(xdut.xopen.g3)=0.116 v(xdut.xopen.gin)=0.072
.nodeset v(xdut.xopen.pp)=0.74 v(xdut.xopen.p4)=0.79 v(xdut.xopen.nr)=0.23
.nodeset v(xdut.xopen.r4)=0.227 v(xdut.xopen.r5)=0.227 v(xdut.xopen.tail)=0.69
.nodeset v(xdut.xopen.xota.du)=0.798 v(xdut.xopen.xota.da)=0.25
.nodeset v(xdut.xopen.xota.db)=0.25 v(xdut.xopen.xcore.cf)=0.42
.nodeset v(xdut.xopen.xcore.c4)=0.41 v(xdut.xopen.xota.sb)=1.088
