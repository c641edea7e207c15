* capbank twin: 2 fF at code 7 and 4.62 % more for each step down
.subckt capbank n b0 b1 b2 vdd vss
Bcode code vss V = (v(b0,vss) + 2*v(b1,vss) + 4*v(b2,vss))/v(vdd,vss)

* A 1 fF reference capacitor's current, sensed by a 0 V source, is scaled up to the code's capacitance.
Vsense n reference 0
Cref reference vss 1f
Bcap n vss I = (2*exp(0.045164*(7 - v(code,vss))) - 1)*i(Vsense)
.ends capbank
