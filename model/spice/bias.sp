* bias twin: 10 uA into iref, starting over about 1 ns once en is high
.subckt bias iref en vdd vss
Cstart start vss 1p
Bstart vss start I = 1p/1n*(v(en,vss)/v(vdd,vss) - v(start,vss))
Rstart start vss 1e12
Bref vdd iref I = 10u*max(v(start,vss), 0)
.ends bias
