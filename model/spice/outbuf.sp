* outbuf twin: squaring buffer, 15 ps edges, about 6 ps delay
.subckt outbuf in out vdd vss
Bslice sliced vss V = v(vdd,vss)*0.5*(1+tanh((v(in,vss)-0.5*v(vdd,vss))/0.02))
Redge sliced edge 7k
Cedge edge vss 1f
Bout out vss V = v(edge,vss)
.ends outbuf
