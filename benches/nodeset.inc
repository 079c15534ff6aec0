.nodeset v(xdut.vg)=0.70
