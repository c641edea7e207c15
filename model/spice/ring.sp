* ring twin: quadrature phase integrator with the injection's pull towards the nearer p0 crossing
.subckt ring inj en ictl b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss

* Free-running frequency in GHz from ictl, by the transistor ring's law (see the idac twin), and
* 4.62 % a band step.
Bband band vss V = (v(b0,vss) + 2*v(b1,vss) + 4*v(b2,vss))/v(vdd,vss)
Bfout fout vss V = 3.835*exp(0.045164*v(band,vss))
+ * pwr(max(ln(1 + exp(min((v(vdd,vss) - v(ictl,vss) - 0.416)/0.023, 50))), 1e-12), 0.354)
Ben run vss V = v(en,vss)/v(vdd,vss)
Binj pull vss V = max(min(v(inj,vss)/v(vdd,vss), 1), 0)

* The state (px, py) turns at 2·pi·fout; p0 - p4 follows py, so p0 rises at angle 0 and falls at pi.
* While inj is high the angle is pulled towards the nearer of the two at 0.386·omega per radian of error,
* which corrects 0.45 of the error for a pulse of a quarter period. That gives the twin an IL range of
* about -1.4/+1.3 % at 4.8 GHz, as wide as the transistor ring's -1.0/+1.8 %, so the loop sees the same
* phase stiffness.
* The error is taken at the pulse centre (the angle less the quarter turn that the pulse sweeps,
* counted by a ramp across the pulse), so the range comes out the same on both sides. With en low
* the state relaxes in 20 ps to angle -pi/2 (p0 low, p4 high).
Cx px vss 1p
Cy py vss 1p
Rx px vss 1e12
Ry py vss 1e12
Bx vss px I = 1p*(v(run,vss)*(-6.2831853e9*v(fout,vss)*(1 - 0.386*v(pull,vss)*v(error,vss))*v(py,vss)
+ + 1e9*v(fout,vss)*v(px,vss)*(1 - v(px,vss)*v(px,vss) - v(py,vss)*v(py,vss)))
+ - (1 - v(run,vss))*v(px,vss)/20p)
By vss py I = 1p*(v(run,vss)*(6.2831853e9*v(fout,vss)*(1 - 0.386*v(pull,vss)*v(error,vss))*v(px,vss)
+ + 1e9*v(fout,vss)*v(py,vss)*(1 - v(px,vss)*v(px,vss) - v(py,vss)*v(py,vss)))
+ - (1 - v(run,vss))*(v(py,vss) + 1)/20p)
Csweep sweep vss 1p
Rsweep sweep vss 1e12
Bsweep vss sweep I = 1p*(v(pull,vss)*4e9*v(fout,vss) - (1 - v(pull,vss))*v(sweep,vss)/10p)
Bcx cx vss V = v(px,vss)*cos(1.5707963*(v(sweep,vss)-0.5)) + v(py,vss)*sin(1.5707963*(v(sweep,vss)-0.5))
Bcy cy vss V = v(py,vss)*cos(1.5707963*(v(sweep,vss)-0.5)) - v(px,vss)*sin(1.5707963*(v(sweep,vss)-0.5))
Berror error vss V = sgn(v(cx,vss))*atan(v(cy,vss)/(abs(v(cx,vss)) + 1e-9))
Bamp amp vss V = sqrt(v(px,vss)*v(px,vss) + v(py,vss)*v(py,vss)) + 1e-9

* phases, p(k) lagging p0 by k/8 of a period
Bp0 p0 vss V = v(vdd,vss)*(0.5 + 0.5*tanh(2*v(py,vss)/v(amp,vss))/tanh(2))
Bp1 p1 vss V = v(vdd,vss)*(0.5 + 0.5*tanh(2*(0.70710678*v(py,vss) - 0.70710678*v(px,vss))/v(amp,vss))/tanh(2))
Bp2 p2 vss V = v(vdd,vss)*(0.5 + 0.5*tanh(-2*v(px,vss)/v(amp,vss))/tanh(2))
Bp3 p3 vss V = v(vdd,vss)*(0.5 + 0.5*tanh(2*(-0.70710678*v(py,vss) - 0.70710678*v(px,vss))/v(amp,vss))/tanh(2))
Bp4 p4 vss V = v(vdd,vss)*(0.5 - 0.5*tanh(2*v(py,vss)/v(amp,vss))/tanh(2))
Bp5 p5 vss V = v(vdd,vss)*(0.5 - 0.5*tanh(2*(0.70710678*v(py,vss) - 0.70710678*v(px,vss))/v(amp,vss))/tanh(2))
Bp6 p6 vss V = v(vdd,vss)*(0.5 - 0.5*tanh(-2*v(px,vss)/v(amp,vss))/tanh(2))
Bp7 p7 vss V = v(vdd,vss)*(0.5 - 0.5*tanh(2*(-0.70710678*v(py,vss) - 0.70710678*v(px,vss))/v(amp,vss))/tanh(2))
.ends ring
