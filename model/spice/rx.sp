* rx twin: receiver with a trimmed rise/fall skew, about 0.3 ps a step near mid-code
.subckt rx in out t0 t1 t2 t3 t4 t5 t6 vdd vss

* The input drives a 20 ps RC and the output switches where it crosses a trimmed fraction a of vdd,
* a = 0.5 - 0.00375 (code - 64). Rise and fall delays are 20 ps ln(1/(1-a)) and 20 ps ln(1/a), so a
* higher code makes the rising output earlier and the falling one later.
Btrim code vss V = (v(t0,vss) + 2*v(t1,vss) + 4*v(t2,vss) + 8*v(t3,vss) + 16*v(t4,vss) + 32*v(t5,vss)
+ + 64*v(t6,vss))/v(vdd,vss)
Bslice sliced vss V = v(vdd,vss)*0.5*(1+tanh((v(in,vss)-0.5*v(vdd,vss))/0.02))
Redge sliced edge 20k
Cedge edge vss 1f
Bout out vss V = v(vdd,vss)*0.5*(1+tanh((v(edge,vss)/v(vdd,vss) - 0.5 + 0.00375*(v(code,vss)-64))/0.03))
.ends rx
