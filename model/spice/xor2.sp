* xor2 twin: exclusive OR with 20 ps edges, both inputs and both edges alike
.subckt xor2 a b y vdd vss
Ba as vss V = 0.5*(1+tanh((v(a,vss)-0.5*v(vdd,vss))/0.02))
Bb bs vss V = 0.5*(1+tanh((v(b,vss)-0.5*v(vdd,vss))/0.02))
Bxor target vss V = v(vdd,vss)*(v(as,vss) + v(bs,vss) - 2*v(as,vss)*v(bs,vss))
Redge target edge 9k
Cedge edge vss 1f
Bout y vss V = v(edge,vss)
.ends xor2
