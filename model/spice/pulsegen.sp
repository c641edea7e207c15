* pulsegen twin: inj a quarter of the ring period wide, smp at its centre, stb at its end
.subckt pulsegen x en ictl b0 b1 b2 inj smp stb vdd vss

* Replica frequency from ictl and the band, exactly as the ring twin computes it.
Bband band vss V = (v(b0,vss) + 2*v(b1,vss) + 4*v(b2,vss))/v(vdd,vss)
Bfout fout vss V = 3.835*exp(0.045164*v(band,vss))
+ * pwr(max(ln(1 + exp(min((v(vdd,vss) - v(ictl,vss) - 0.416)/0.023, 50))), 1e-12), 0.354)

* The ramp runs from -0.2 to 1 at 4·fout while x is high: the pulse lasts while it is under 0.8,
* smp rises at 0.3 and stb at 0.8. Everything falls with x.
Bx xs vss V = 0.5*(1+tanh((v(x,vss)-0.5*v(vdd,vss))/0.02))
Cramp ramp vss 10f
Rramp ramp vss 1e12
Bramp vss ramp I = 10f*4e9*v(fout,vss)*tanh((-0.2 + 1.2*v(xs,vss) - v(ramp,vss))/0.05)

Binj inj vss V = v(vdd,vss)*v(xs,vss)*0.5*(1+tanh((0.8-v(ramp,vss))/0.02))
+ * v(en,vss)/v(vdd,vss)
Bsmp smp vss V = v(vdd,vss)*v(xs,vss)*0.5*(1+tanh((v(ramp,vss)-0.3)/0.02))
Bstb stb vss V = v(vdd,vss)*v(xs,vss)*0.5*(1+tanh((v(ramp,vss)-0.8)/0.02))
.ends pulsegen
