* idac twin: ring current as the gate voltage of its diode-connected PMOS
.subckt idac c0 c1 c2 c3 c4 c5 c6 c7 c8 g0 g1 k0 k1 iref ictl vdd vss

* The reference sinks into 20 kohm, so 10 uA is unit current. Coarse steps are 4.62 % to the power of 8
* (eight bands), the fine LSB is 0.025 % at gain 1, scaled (2 + gain)/3, about code 256. The diode
* gives 80 mV for each factor e of current below vdd - 0.25 V.
Rref iref vss 20k
Bfine fine vss V = (v(c0,vss) + 2*v(c1,vss) + 4*v(c2,vss) + 8*v(c3,vss) + 16*v(c4,vss) + 32*v(c5,vss)
+ + 64*v(c6,vss) + 128*v(c7,vss) + 256*v(c8,vss))/v(vdd,vss)
Bgain gain vss V = (v(g0,vss) + 2*v(g1,vss))/v(vdd,vss)
Bcoarse coarse vss V = (v(k0,vss) + 2*v(k1,vss))/v(vdd,vss)
Bictl ictl vss V = v(vdd,vss) - 0.25 - 0.08*ln(max(v(iref,vss), 1m)/0.2 * exp(0.36131*v(coarse,vss))
+ * (1 + 0.00025*(2+v(gain,vss))/3*(v(fine,vss)-256)))
.ends idac
