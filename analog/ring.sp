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

* injection: four segments, each a switch between two resistors, short p0 to p4 while inj is high. The
* switches alone follow the corner (2.15 times from ss_hot to ff_cold), and a fixed conductance corrects 1.3 to
* 2.1 times as much at 3.2 GHz as at 4.8, so comparators on ictl add segments as the ring is driven harder.
Nib injb inj vdd vdd pmos_rvt l=20n nfin=4 ; local inverter for the PMOS gate, fast against the T_out/4 pulse
Nia injb inj vss vss nmos_rvt l=20n nfin=4 ; as Nib
Ra0 p0 a0 {760*rs} ; always on, about 380 uS at tt with its switch: beta 0.8 at ff_cold, 3.2 GHz
Nan a0 inj a4 vss nmos_lvt l=20n nfin=7 ; 45 % of the segment's resistance, the rest in rs, which spreads far less
Nap a0 injb a4 vdd pmos_lvt l=20n nfin=7 ; as Nan, conducts where the NMOS is weak near vdd
Ra4 a4 p4 {760*rs} ; as Ra0, half on each side so p0 and p4 see the same load
Rb0 p0 b0x {2270*rs} ; on below the top comparator, about 130 uS: the rest of 3.2 GHz, and ff_cold at 4.8 GHz
Nbn b0x gb b4x vss nmos_lvt l=20n nfin=4 ; NMOS alone, p0 and p4 cross near mid-supply; 40 % of the segment
Rb4 b4x p4 {2270*rs} ; as Rb0
Rc0 p0 c0x {2100*rs} ; on below the middle comparator, about 135 uS: tt at 4.8 GHz, ss_hot at 3.2 GHz
Ncn c0x gc c4x vss nmos_lvt l=20n nfin=4 ; as Nbn
Rc4 c4x p4 {2100*rs} ; as Rc0
Rd0 p0 d0x {800*rs} ; on below the low comparator, about 350 uS: ss_hot at 4.8 GHz, weakest against its ring
Ndn d0x gd d4x vss nmos_lvt l=20n nfin=10 ; as Nbn
Rd4 d4x p4 {800*rs} ; as Rd0

* Segment enables: a copy of the ring's header on ictl against an NMOS held on, so each trip point follows
* the header's own corner. A second inverter to square the output left the operating point of the IL range
* deck unsolved at ff_cold (band 17, code 261), so the pass gate's NMOS takes the comparator's node itself.
* They trip at ictl 0.310, 0.276 and 0.227 V at tt (0.324, 0.284 and 0.227 at ss_hot, 0.316, 0.286 and 0.243
* at ff_cold), 9.5 mV or more from the ictl of every loop point.
Nkbp kb ictl vdd vdd pmos_rvt l=20n nfin=10 ; top trip point, below ictl at ff_cold, 3.2 GHz
Nkbn kb vdd vss vss nmos_rvt l=20n nfin=1 ; the comparators' reference
Nkcp kc ictl vdd vdd pmos_rvt l=20n nfin=13 ; middle trip point, between tt at 4.8 and at 3.2 GHz
Nkcn kc vdd vss vss nmos_rvt l=20n nfin=2 ; as Nkbn, two fins for a ratio of 6.5
Nkdp kd ictl vdd vdd pmos_rvt l=20n nfin=4 ; low trip point, between ss_hot at 4.8 and at 3.2 GHz
Nkdn kd vdd vss vss nmos_rvt l=20n nfin=1 ; as Nkbn
Nebbp ebb kb vdd vdd pmos_rvt l=20n nfin=1 ; one minimum inverter for the pass gate's PMOS
Nebbn ebb kb vss vss nmos_rvt l=20n nfin=1 ; as Nebbp
Npbn inj kb gb vss nmos_rvt l=20n nfin=2 ; passes inj to the segment's gate, about a third of its fins
Npbp inj ebb gb vdd pmos_rvt l=20n nfin=2 ; as Npbn
Nqb gb ebb vss vss nmos_rvt l=20n nfin=1 ; holds the gate low while the segment is off
Necbp ecb kc vdd vdd pmos_rvt l=20n nfin=1 ; as Nebbp
Necbn ecb kc vss vss nmos_rvt l=20n nfin=1 ; as Nebbp
Npcn inj kc gc vss nmos_rvt l=20n nfin=2 ; as Npbn
Npcp inj ecb gc vdd pmos_rvt l=20n nfin=2 ; as Npcn
Nqc gc ecb vss vss nmos_rvt l=20n nfin=1 ; as Nqb
Nedbp edb kd vdd vdd pmos_rvt l=20n nfin=1 ; as Nebbp
Nedbn edb kd vss vss nmos_rvt l=20n nfin=1 ; as Nebbp
Npdn inj kd gd vss nmos_rvt l=20n nfin=3 ; as Npbn
Npdp inj edb gd vdd pmos_rvt l=20n nfin=3 ; as Npdn
Nqd gd edb vss vss nmos_rvt l=20n nfin=1 ; as Nqb

* off copies of the segments on the other pairs
Ro1a0 p1 o1a0 {760*rs} ; as Ra0
No1an o1a0 vss o1a4 vss nmos_lvt l=20n nfin=7 ; off copy of Nan
No1ap o1a0 vdd o1a4 vdd pmos_lvt l=20n nfin=7 ; off copy of Nap
Ro1a4 o1a4 p5 {760*rs} ; as Ra4
Ro1b0 p1 o1b0 {2270*rs} ; as Rb0
No1bn o1b0 vss o1b4 vss nmos_lvt l=20n nfin=4 ; off copy of Nbn
Ro1b4 o1b4 p5 {2270*rs} ; as Rb4
Ro1c0 p1 o1c0 {2100*rs} ; as Rc0
No1cn o1c0 vss o1c4 vss nmos_lvt l=20n nfin=4 ; off copy of Ncn
Ro1c4 o1c4 p5 {2100*rs} ; as Rc4
Ro1d0 p1 o1d0 {800*rs} ; as Rd0
No1dn o1d0 vss o1d4 vss nmos_lvt l=20n nfin=10 ; off copy of Ndn
Ro1d4 o1d4 p5 {800*rs} ; as Rd4
Ro2a0 p2 o2a0 {760*rs} ; as Ra0
No2an o2a0 vss o2a4 vss nmos_lvt l=20n nfin=7 ; off copy of Nan
No2ap o2a0 vdd o2a4 vdd pmos_lvt l=20n nfin=7 ; off copy of Nap
Ro2a4 o2a4 p6 {760*rs} ; as Ra4
Ro2b0 p2 o2b0 {2270*rs} ; as Rb0
No2bn o2b0 vss o2b4 vss nmos_lvt l=20n nfin=4 ; off copy of Nbn
Ro2b4 o2b4 p6 {2270*rs} ; as Rb4
Ro2c0 p2 o2c0 {2100*rs} ; as Rc0
No2cn o2c0 vss o2c4 vss nmos_lvt l=20n nfin=4 ; off copy of Ncn
Ro2c4 o2c4 p6 {2100*rs} ; as Rc4
Ro2d0 p2 o2d0 {800*rs} ; as Rd0
No2dn o2d0 vss o2d4 vss nmos_lvt l=20n nfin=10 ; off copy of Ndn
Ro2d4 o2d4 p6 {800*rs} ; as Rd4
Ro3a0 p3 o3a0 {760*rs} ; as Ra0
No3an o3a0 vss o3a4 vss nmos_lvt l=20n nfin=7 ; off copy of Nan
No3ap o3a0 vdd o3a4 vdd pmos_lvt l=20n nfin=7 ; off copy of Nap
Ro3a4 o3a4 p7 {760*rs} ; as Ra4
Ro3b0 p3 o3b0 {2270*rs} ; as Rb0
No3bn o3b0 vss o3b4 vss nmos_lvt l=20n nfin=4 ; off copy of Nbn
Ro3b4 o3b4 p7 {2270*rs} ; as Rb4
Ro3c0 p3 o3c0 {2100*rs} ; as Rc0
No3cn o3c0 vss o3c4 vss nmos_lvt l=20n nfin=4 ; off copy of Ncn
Ro3c4 o3c4 p7 {2100*rs} ; as Rc4
Ro3d0 p3 o3d0 {800*rs} ; as Rd0
No3dn o3d0 vss o3d4 vss nmos_lvt l=20n nfin=10 ; off copy of Ndn
Ro3d4 o3d4 p7 {800*rs} ; as Rd4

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
Cw_a0 a0 vss {cw}
Cw_a4 a4 vss {cw}
Cw_b0x b0x vss {cw}
Cw_b4x b4x vss {cw}
Cw_c0x c0x vss {cw}
Cw_c4x c4x vss {cw}
Cw_d0x d0x vss {cw}
Cw_d4x d4x vss {cw}
Cw_kb kb vss {cw}
Cw_kc kc vss {cw}
Cw_kd kd vss {cw}
Cw_ebb ebb vss {cw}
Cw_ecb ecb vss {cw}
Cw_edb edb vss {cw}
Cw_gb gb vss {cw}
Cw_gc gc vss {cw}
Cw_gd gd vss {cw}
Cw_o1a0 o1a0 vss {cw}
Cw_o1a4 o1a4 vss {cw}
Cw_o1b0 o1b0 vss {cw}
Cw_o1b4 o1b4 vss {cw}
Cw_o1c0 o1c0 vss {cw}
Cw_o1c4 o1c4 vss {cw}
Cw_o1d0 o1d0 vss {cw}
Cw_o1d4 o1d4 vss {cw}
Cw_o2a0 o2a0 vss {cw}
Cw_o2a4 o2a4 vss {cw}
Cw_o2b0 o2b0 vss {cw}
Cw_o2b4 o2b4 vss {cw}
Cw_o2c0 o2c0 vss {cw}
Cw_o2c4 o2c4 vss {cw}
Cw_o2d0 o2d0 vss {cw}
Cw_o2d4 o2d4 vss {cw}
Cw_o3a0 o3a0 vss {cw}
Cw_o3a4 o3a4 vss {cw}
Cw_o3b0 o3b0 vss {cw}
Cw_o3b4 o3b4 vss {cw}
Cw_o3c0 o3c0 vss {cw}
Cw_o3c4 o3c4 vss {cw}
Cw_o3d0 o3d0 vss {cw}
Cw_o3d4 o3d4 vss {cw}
Cw_enb enb vss {cw}
.ends ring
