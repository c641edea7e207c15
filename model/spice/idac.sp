* idac twin: ring current as the gate voltage of its diode-connected PMOS
.subckt idac c0 c1 c2 c3 c4 c5 c6 c7 c8 d g0 g1 k0 k1 iref ictl vdd vss

* The reference sinks into 20 kohm, so 10 uA is unit current. Coarse steps are 4.62 % to the power of 8
* (eight bands), the fine LSB is 0.025 % at gain 1, scaled (2 + gain)/3, about code 256. Unit current
* runs the ring at 1.923 GHz in band 0.
*
* ictl is the voltage at which the transistor ring runs at that frequency, so the twin can drive the
* transistor ring and pulsegen and the ring and pulsegen twins can sit on the transistor DAC. The law
* f = 3.835 GHz * ln(1 + exp((vdd - ictl - 0.416)/0.023))^0.354 fits the transistor ring at tt within
* 0.8 % from 1.8 to 9.2 GHz, and is inverted here.
Rref iref vss 20k
Bfine fine vss V = (v(c0,vss) + 2*v(c1,vss) + 4*v(c2,vss) + 8*v(c3,vss) + 16*v(c4,vss) + 32*v(c5,vss)
+ + 64*v(c6,vss) + 128*v(c7,vss) + 256*v(c8,vss) + v(d,vss))/v(vdd,vss)
Bgain gain vss V = (v(g0,vss) + 2*v(g1,vss))/v(vdd,vss)
Bcoarse coarse vss V = (v(k0,vss) + 2*v(k1,vss))/v(vdd,vss)
Bunit unit vss V = max(v(iref,vss), 1m)/0.2 * exp(0.36131*v(coarse,vss))
+ * (1 + 0.00025*(2+v(gain,vss))/3*(v(fine,vss)-256))
Bictl ictl vss V = v(vdd,vss) - 0.416 - 0.023*ln(max(exp(pwr(0.50145*v(unit,vss), 2.8249)) - 1, 1e-30))
.ends idac
