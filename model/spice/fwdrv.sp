* fwdrv twin: pad driver, 20 ps edges behind 40 ohm
.subckt fwdrv in out vdd vss
Bslice sliced vss V = v(vdd,vss)*0.5*(1+tanh((v(in,vss)-0.5*v(vdd,vss))/0.02))
Redge sliced edge 9k
Cedge edge vss 1f
Bdrive drive vss V = v(edge,vss)
Rout drive out 40
.ends fwdrv
