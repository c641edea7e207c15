* ring: four-stage pseudo-differential ring oscillator, eight phases
.subckt ring inj en ictl b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss

* stage: two starved inverters and a cross-coupled keeper pair
.subckt stage in inb out outb ictl holda holdb vdd vss
Nha ha ictl vdd vdd pmos_rvt l=20n nfin=60 ; header, 1.5x the inverter PMOS, so it starves only lightly at the top band
Npa out in ha vdd pmos_rvt l=20n nfin=40 ; pull-up sized with the node capacitance for 8.3 GHz at the fastest band
Nna out in vss vss nmos_rvt l=20n nfin=30 ; pull-down, unstarved, so 3/4 of the PMOS is enough
Nkpa out outb ha vdd pmos_rvt l=20n nfin=15 ; keeper at about 0.4x of the inverter, enough to hold the pair complementary
Nkna out outb vss vss nmos_rvt l=20n nfin=15 ; keeper pull-down, as its PMOS
Nhb hb ictl vdd vdd pmos_rvt l=20n nfin=60 ; as Nha
Npb outb inb hb vdd pmos_rvt l=20n nfin=40 ; as Npa
Nnb outb inb vss vss nmos_rvt l=20n nfin=30 ; as Nna
Nkpb outb out hb vdd pmos_rvt l=20n nfin=15 ; as Nkpa
Nknb outb out vss vss nmos_rvt l=20n nfin=15 ; as Nkna
Nholda out holda vss vss nmos_rvt l=20n nfin=10 ; start-up hold, outweighs the starved pull-up
Nholdb outb holdb vss vss nmos_rvt l=20n nfin=10 ; as Nholda
Ncuta ha holda vss vss nmos_rvt l=20n nfin=20 ; en low empties the held side's header node, so the hold fights no pull-up; 15 fins left p0 at 89 mV
Ncutb hb holdb vss vss nmos_rvt l=20n nfin=20 ; as Ncuta
Cw_ha ha vss {cw}
Cw_hb hb vss {cw}
.ends stage

* stages: p(k) from p(k+3), p(k+4) from p(k+7)
Xs0 p3 p7 p0 p4 ictl enb vss vdd vss stage
Xs1 p4 p0 p1 p5 ictl vss vss vdd vss stage
Xs2 p5 p1 p2 p6 ictl vss vss vdd vss stage
Xs3 p6 p2 p3 p7 ictl vss enb vdd vss stage

* injection: a transmission gate shorts p0 to p4, off copies on the other pairs
Nib injb inj vdd vdd pmos_rvt l=20n nfin=4 ; local inverter for the PMOS gate, fast against the T_out/4 pulse
Nia injb inj vss vss nmos_rvt l=20n nfin=4 ; as Nib
Ninjn p0 inj p4 vss nmos_lvt l=20n nfin=6 ; sets the injection strength: at tt, 4.8 GHz, a ring up to 1.8 % fast or 1.0 % slow locks
Ninjp p0 injb p4 vdd pmos_lvt l=20n nfin=6 ; as Ninjn, conducts where the NMOS is weak near vdd
Ndn1 p1 vss p5 vss nmos_lvt l=20n nfin=6 ; off copy of Ninjn
Ndp1 p1 vdd p5 vdd pmos_lvt l=20n nfin=6 ; off copy of Ninjp
Ndn2 p2 vss p6 vss nmos_lvt l=20n nfin=6 ; off copy of Ninjn
Ndp2 p2 vdd p6 vdd pmos_lvt l=20n nfin=6 ; off copy of Ninjp
Ndn3 p3 vss p7 vss nmos_lvt l=20n nfin=6 ; off copy of Ninjn
Ndp3 p3 vdd p7 vdd pmos_lvt l=20n nfin=6 ; off copy of Ninjp

* start-up hold: en low pulls p0 and p7 low and cuts their pull-ups' supply, so p4 goes high and no pair starts equal
Nep enb en vdd vdd pmos_rvt l=20n nfin=2 ; local inverter, static
Nen enb en vss vss nmos_rvt l=20n nfin=2 ; as Nep

* the sampler's gates sit on the even phases outside, so the odd phases get the same gate here
Nsg1 vss p1 vss vss nmos_rvt l=20n nfin=2 ; dummy sampler input gate
Nsg3 vss p3 vss vss nmos_rvt l=20n nfin=2 ; dummy sampler input gate
Nsg5 vss p5 vss vss nmos_rvt l=20n nfin=2 ; dummy sampler input gate
Nsg7 vss p7 vss vss nmos_rvt l=20n nfin=2 ; dummy sampler input gate

* capacitor banks
Xc0 p0 b0 b1 b2 vdd vss capbank
Xc1 p1 b0 b1 b2 vdd vss capbank
Xc2 p2 b0 b1 b2 vdd vss capbank
Xc3 p3 b0 b1 b2 vdd vss capbank
Xc4 p4 b0 b1 b2 vdd vss capbank
Xc5 p5 b0 b1 b2 vdd vss capbank
Xc6 p6 b0 b1 b2 vdd vss capbank
Xc7 p7 b0 b1 b2 vdd vss capbank

* wire loads
Cw_p0 p0 vss {cw}
Cw_p1 p1 vss {cw}
Cw_p2 p2 vss {cw}
Cw_p3 p3 vss {cw}
Cw_p4 p4 vss {cw}
Cw_p5 p5 vss {cw}
Cw_p6 p6 vss {cw}
Cw_p7 p7 vss {cw}
Cw_injb injb vss {cw}
Cw_enb enb vss {cw}
.ends ring
