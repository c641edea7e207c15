* pulsegen: injection pulse, two replica ring stages wide
.subckt pulsegen x en ictl b0 b1 b2 inj smp stb vdd vss

* replica of the ring's stage, same devices and header on ictl
.subckt replica in inb out outb ictl vdd vss
Nha ha ictl vdd vdd pmos_rvt l=20n nfin=60 ; copied from the ring's stage, as every device here
Npa out in ha vdd pmos_rvt l=20n nfin=40 ; as the ring
Nna out in vss vss nmos_rvt l=20n nfin=30
Nkpa out outb ha vdd pmos_rvt l=20n nfin=15
Nkna out outb vss vss nmos_rvt l=20n nfin=15
Nhb hb ictl vdd vdd pmos_rvt l=20n nfin=60
Npb outb inb hb vdd pmos_rvt l=20n nfin=40
Nnb outb inb vss vss nmos_rvt l=20n nfin=30
Nkpb outb out hb vdd pmos_rvt l=20n nfin=15
Nknb outb out vss vss nmos_rvt l=20n nfin=15
Nholda out vss vss vss nmos_rvt l=20n nfin=10 ; the ring's start-up hold, off
Nholdb outb vss vss vss nmos_rvt l=20n nfin=10 ; as Nholda
Ncuta ha vss vss vss nmos_rvt l=20n nfin=20 ; the ring's supply cut, off
Ncutb hb vss vss vss nmos_rvt l=20n nfin=20 ; as Ncuta
Cw_ha ha vss {cw}
Cw_hb hb vss {cw}
.ends replica

* The rest of a ring node's load on each replica node: the off injection gate between the pair, a sampler
* input gate, and the capacitor bank.
.subckt ringload n nb b0 b1 b2 vdd vss
Ndn n vss nb vss nmos_lvt l=20n nfin=6 ; the ring's injection switch, off
Ndp n vdd nb vdd pmos_lvt l=20n nfin=6 ; as Ndn
Nsg vss n vss vss nmos_rvt l=20n nfin=2 ; the sampler's input gate
Nsgb vss nb vss vss nmos_rvt l=20n nfin=2 ; as Nsg
Xc n b0 b1 b2 vdd vss capbank
Xcb nb b0 b1 b2 vdd vss capbank
.ends ringload

* x to the first replica's pair; o0 rises on x rising
Nx1p xn x vdd vdd pmos_rvt l=20n nfin=3 ; light load on the XOR
Nx1n xn x vss vss nmos_rvt l=20n nfin=3 ; as Nx1p
Nx2p xt xn vdd vdd pmos_rvt l=20n nfin=12 ; drives the shaping stage, whose own edge is what counts
Nx2n xt xn vss vss nmos_rvt l=20n nfin=12 ; as Nx2p
Nx3p xc xt vdd vdd pmos_rvt l=20n nfin=12 ; as Nx2p
Nx3n xc xt vss vss nmos_rvt l=20n nfin=12 ; as Nx2p

* three replica stages wired as in the ring; the first only shapes the edge
Xr0 xc xt o0 ob0 ictl vdd vss replica
Xr1 ob0 o0 o1 ob1 ictl vdd vss replica
Xr2 ob1 o1 o2 ob2 ictl vdd vss replica
Xl0 o0 ob0 b0 b1 b2 vdd vss ringload
Xl1 o1 ob1 b0 b1 b2 vdd vss ringload
Xl2 o2 ob2 b0 b1 b2 vdd vss ringload

* gate load of a following stage on the last pair
Ngp2 vdd o2 vdd vdd pmos_rvt l=20n nfin=40 ; gates of the ring's Npa
Ngn2 vss o2 vss vss nmos_rvt l=20n nfin=30 ; gates of the ring's Nna
Ngpb2 vdd ob2 vdd vdd pmos_rvt l=20n nfin=40 ; as Ngp2
Ngnb2 vss ob2 vss vss nmos_rvt l=20n nfin=30 ; as Ngn2

* Each pair is read by a small pseudo-differential buffer, so its outputs switch at the pair's crossing.
* Single-ended gates would not: a replica node rises more slowly than it falls, which cut the pulse to half.
.subckt sense in inb t c vdd vss
Npc c in vdd vdd pmos_rvt l=20n nfin=2 ; 2+2 fins on each replica node, as the ring's output buffers
Nnc c in vss vss nmos_rvt l=20n nfin=2 ; as Npc
Npt t inb vdd vdd pmos_rvt l=20n nfin=2 ; as Npc
Nnt t inb vss vss nmos_rvt l=20n nfin=2 ; as Npc
Nkpc c t vdd vdd pmos_rvt l=20n nfin=2 ; keeper as strong as the buffer, pulls the two outputs through together
Nknc c t vss vss nmos_rvt l=20n nfin=2 ; as Nkpc
Nkpt t c vdd vdd pmos_rvt l=20n nfin=2 ; as Nkpc
Nknt t c vss vss nmos_rvt l=20n nfin=2 ; as Nkpc
.ends sense
Xs0 o0 ob0 t0 c0 vdd vss sense
Xs1 o1 ob1 t1 c1 vdd vss sense
Xs2 o2 ob2 t2 c2 vdd vss sense

* inj: from the first crossing to the third, while en is high
Nap1 na t0 vdd vdd pmos_rvt l=20n nfin=2 ; NAND3 rising and falling within 1 ps of each other into the driver
Nap2 na c2 vdd vdd pmos_rvt l=20n nfin=2 ; as Nap1
Nap3 na en vdd vdd pmos_rvt l=20n nfin=2 ; as Nap1
Nan1 na t0 a1 vss nmos_rvt l=20n nfin=3 ; three in series against one PMOS
Nan2 a1 c2 a2 vss nmos_rvt l=20n nfin=3 ; as Nan1
Nan3 a2 en vss vss nmos_rvt l=20n nfin=3 ; as Nan1
Nip inj na vdd vdd pmos_rvt l=20n nfin=8 ; drives the ring's switch and the sampler's tail
Nin inj na vss vss nmos_rvt l=20n nfin=8 ; as Nip

* smp at the second crossing through a copy of inj's rising path; stb follows the end of inj through a copy
* of its falling path and one inverter more, so the sampler strobes after the integration has stopped
Nmp1 sn t1 vdd vdd pmos_rvt l=20n nfin=2 ; copy of Nap1 to Nan3
Nmp2 sn vdd vdd vdd pmos_rvt l=20n nfin=2 ; as Nmp1
Nmp3 sn vdd vdd vdd pmos_rvt l=20n nfin=2 ; as Nmp1
Nmn1 sn t1 m1 vss nmos_rvt l=20n nfin=3 ; as Nmp1
Nmn2 m1 vdd m2 vss nmos_rvt l=20n nfin=3 ; as Nmp1
Nmn3 m2 vdd vss vss nmos_rvt l=20n nfin=3 ; as Nmp1
Nsp smp sn vdd vdd pmos_rvt l=20n nfin=8 ; as inj's driver, so the NAND copy sees the same load
Nsn smp sn vss vss nmos_rvt l=20n nfin=8 ; as Nsp
Nbp1 tn c2 vdd vdd pmos_rvt l=20n nfin=2 ; copy of Nap1 to Nan3
Nbp2 tn vdd vdd vdd pmos_rvt l=20n nfin=2 ; as Nbp1
Nbp3 tn vdd vdd vdd pmos_rvt l=20n nfin=2 ; as Nbp1
Nbn1 tn c2 q1 vss nmos_rvt l=20n nfin=3 ; as Nbp1
Nbn2 q1 vdd q2 vss nmos_rvt l=20n nfin=3 ; as Nbp1
Nbn3 q2 vdd vss vss nmos_rvt l=20n nfin=3 ; as Nbp1
Nbp4 tm tn vdd vdd pmos_rvt l=20n nfin=8 ; as Nsp
Nbn4 tm tn vss vss nmos_rvt l=20n nfin=8 ; as Nsp
Nbp5 stb tm vdd vdd pmos_rvt l=20n nfin=1 ; minimum, puts stb a little after the end of inj
Nbn5 stb tm vss vss nmos_rvt l=20n nfin=1 ; as Nbp5

* wire loads
Cw_xn xn vss {cw}
Cw_xt xt vss {cw}
Cw_xc xc vss {cw}
Cw_o0 o0 vss {cw}
Cw_ob0 ob0 vss {cw}
Cw_o1 o1 vss {cw}
Cw_ob1 ob1 vss {cw}
Cw_o2 o2 vss {cw}
Cw_ob2 ob2 vss {cw}
Cw_t0 t0 vss {cw}
Cw_c0 c0 vss {cw}
Cw_t1 t1 vss {cw}
Cw_c1 c1 vss {cw}
Cw_t2 t2 vss {cw}
Cw_c2 c2 vss {cw}
Cw_na na vss {cw}
Cw_a1 a1 vss {cw}
Cw_a2 a2 vss {cw}
Cw_sn sn vss {cw}
Cw_m1 m1 vss {cw}
Cw_m2 m2 vss {cw}
Cw_tn tn vss {cw}
Cw_q1 q1 vss {cw}
Cw_q2 q2 vss {cw}
Cw_tm tm vss {cw}
.ends pulsegen
