* capbank: switched capacitors on one ring node
.subckt capbank n b0 b1 b2 vdd vss

* bit inverters: a set bit opens its switch, so a higher code means less capacitance
Nip0 s0 b0 vdd vdd pmos_rvt l=20n nfin=1 ; minimum, static
Nin0 s0 b0 vss vss nmos_rvt l=20n nfin=1 ; minimum, static
Nip1 s1 b1 vdd vdd pmos_rvt l=20n nfin=1 ; minimum, static
Nin1 s1 b1 vss vss nmos_rvt l=20n nfin=1 ; minimum, static
Nip2 s2 b2 vdd vdd pmos_rvt l=20n nfin=1 ; minimum, static
Nin2 s2 b2 vss vss nmos_rvt l=20n nfin=1 ; minimum, static

* Switch gate filters: a band step also moves the coarse current, which reaches the ring only as idac's ictl
* settles (0.3 ns and a slower tail), so the capacitance changes about as slowly. With sharp gates a step from
* band 16 to 15 ran the ring 20 % fast for a few cycles and left runts.
Rg0 s0 g0 {125k*rs} ; 250 ps with Cg0, where a hand-over at tt moves ck0 19 ps at most, against 22 ps at 200 ps and 21 ps at 300 ps
Cg0 g0 vss {2f*cs} ; several times the switch's gate, so the filter sets the time
Rg1 s1 g1 {125k*rs} ; as Rg0
Cg1 g1 vss {2f*cs} ; as Cg0
Rg2 s2 g2 {125k*rs} ; as Rg0
Cg2 g2 vss {2f*cs} ; as Cg0

* fixed part and binary switched part, bottom-plate switches
Cfix n vss {5f*cs} ; with the devices, about 20 fF at code 7, for 8.3 GHz at the top band
C0 n x0 {0.816f*cs} ; one step, about 4 % of the frequency: at 4.7 % seven steps spanned more than a coarse current step at ss_hot, where cs is 1.2, and band 16 fell below band 15
C1 n x1 {1.526f*cs} ; 1.87 units, not 2, trimmed in simulation so every code step is alike
C2 n x2 {2.938f*cs} ; 3.6 units, not 4, as C1
Nsw0 x0 g0 vss vss nmos_rvt l=20n nfin=2 ; on-resistance well under 1/(2 pi f C) at 9 GHz
Nsw1 x1 g1 vss vss nmos_rvt l=20n nfin=4 ; scaled with its capacitor
Nsw2 x2 g2 vss vss nmos_rvt l=20n nfin=8 ; scaled with its capacitor

* wire loads
Cw_s0 s0 vss {cw}
Cw_s1 s1 vss {cw}
Cw_s2 s2 vss {cw}
Cw_x0 x0 vss {cw}
Cw_x1 x1 vss {cw}
Cw_x2 x2 vss {cw}
Cw_g0 g0 vss {cw}
Cw_g1 g1 vss {cw}
Cw_g2 g2 vss {cw}
.ends capbank
