* rx: reference receiver with a rise/fall trim
.subckt rx in out t0 t1 t2 t3 t4 t5 t6 vdd vss

* input inverter
Np1 mid in vdd vdd pmos_rvt l=20n nfin=4 ; slow edge on mid gives most of the trim range for no extra charge
Nn1 mid in vss vss nmos_rvt l=20n nfin=3 ; with the 2-stack below about 3.5 fins, so the I path is centred at code 64
Nn1s mid in n1 vss nmos_rvt l=20n nfin=1 ; half a fin's worth, the fine part of the centring
Nn1t n1 vdd vss vss nmos_rvt l=20n nfin=1 ; always on, so n1 never floats

* output inverter, fixed part
Np2 out mid vdd vdd pmos_rvt l=20n nfin=64 ; as strong as all legs together, so the step stays within 1.5x of its mean
Nn2 out mid vss vss nmos_rvt l=20n nfin=64 ; as Np2
Ctrim out vss {50f*cs} ; slows the output edge to reach the trim range at the fast corner

* trim bit inverters
* The big legs' channel charge kicks their switch gates, so these inverters grow with the legs.
Nip0 s0 t0 vdd vdd pmos_rvt l=20n nfin=1 ; minimum, static
Nin0 s0 t0 vss vss nmos_rvt l=20n nfin=1 ; as Nip0
Nip1 s1 t1 vdd vdd pmos_rvt l=20n nfin=1 ; minimum, static
Nin1 s1 t1 vss vss nmos_rvt l=20n nfin=1 ; as Nip1
Nip2 s2 t2 vdd vdd pmos_rvt l=20n nfin=1 ; minimum, static
Nin2 s2 t2 vss vss nmos_rvt l=20n nfin=1 ; as Nip2
Nip3 s3 t3 vdd vdd pmos_rvt l=20n nfin=2 ; an eighth of the switch gates it drives
Nin3 s3 t3 vss vss nmos_rvt l=20n nfin=2 ; as Nip3
Nip4 s4 t4 vdd vdd pmos_rvt l=20n nfin=4 ; an eighth of the switch gates it drives
Nin4 s4 t4 vss vss nmos_rvt l=20n nfin=4 ; as Nip4
Nip5 s5 t5 vdd vdd pmos_rvt l=20n nfin=8 ; an eighth of the switch gates it drives
Nin5 s5 t5 vss vss nmos_rvt l=20n nfin=8 ; as Nip5
Nip6 s6 t6 vdd vdd pmos_rvt l=20n nfin=16 ; an eighth of the switch gates it drives
Nin6 s6 t6 vss vss nmos_rvt l=20n nfin=16 ; as Nip6

* trim bits buffered again for the NMOS switches and the tie-offs
* A trim input driving the switch gates itself stopped the whole deck at ff_cold when the logic's
* restored bits rose together, so every leg gate now hangs on a local buffer.
Nbp0 b0 s0 vdd vdd pmos_rvt l=20n nfin=1 ; minimum, static
Nbn0 b0 s0 vss vss nmos_rvt l=20n nfin=1 ; as Nbp0
Nbp1 b1 s1 vdd vdd pmos_rvt l=20n nfin=1 ; minimum, static
Nbn1 b1 s1 vss vss nmos_rvt l=20n nfin=1 ; as Nbp1
Nbp2 b2 s2 vdd vdd pmos_rvt l=20n nfin=1 ; minimum, static
Nbn2 b2 s2 vss vss nmos_rvt l=20n nfin=1 ; as Nbp2
Nbp3 b3 s3 vdd vdd pmos_rvt l=20n nfin=2 ; as the inverter before it, the same gates behind it
Nbn3 b3 s3 vss vss nmos_rvt l=20n nfin=2 ; as Nbp3
Nbp4 b4 s4 vdd vdd pmos_rvt l=20n nfin=4 ; as the inverter before it, the same gates behind it
Nbn4 b4 s4 vss vss nmos_rvt l=20n nfin=4 ; as Nbp4
Nbp5 b5 s5 vdd vdd pmos_rvt l=20n nfin=8 ; as the inverter before it, the same gates behind it
Nbn5 b5 s5 vss vss nmos_rvt l=20n nfin=8 ; as Nbp5
Nbp6 b6 s6 vdd vdd pmos_rvt l=20n nfin=16 ; as the inverter before it, the same gates behind it
Nbn6 b6 s6 vss vss nmos_rvt l=20n nfin=16 ; as Nbp6

* trim legs, 2^k fins for bit k
* A one adds leg k to the pull-up, a zero to the pull-down. The switches are pass gates and idle legs
* are tied off, because a leg node held only through a PMOS passing low stops the operating point at -40 C.
Nua0 u0 mid vdd vdd pmos_rvt l=20n nfin=1 ; one fin, a step of 0.23 to 0.38 ps at tt
Nus0 out s0 u0 vdd pmos_rvt l=20n nfin=1 ; switch as wide as its leg
Nut0 out b0 u0 vss nmos_rvt l=20n nfin=1 ; NMOS half of the switch, as wide
Nuk0 u0 b0 vdd vdd pmos_rvt l=20n nfin=1 ; tie-off, minimum, static
Nda0 d0 mid vss vss nmos_rvt l=20n nfin=1 ; as Nua0
Nds0 out s0 d0 vss nmos_rvt l=20n nfin=1 ; as Nus0
Ndt0 out b0 d0 vdd pmos_rvt l=20n nfin=1 ; as Nut0
Ndk0 d0 b0 vss vss nmos_rvt l=20n nfin=1 ; as Nuk0

Nua1 u1 mid vdd vdd pmos_rvt l=20n nfin=2 ; binary weight of bit 1
Nus1 out s1 u1 vdd pmos_rvt l=20n nfin=2 ; as Nus0
Nut1 out b1 u1 vss nmos_rvt l=20n nfin=2 ; as Nut0
Nuk1 u1 b1 vdd vdd pmos_rvt l=20n nfin=1 ; as Nuk0
Nda1 d1 mid vss vss nmos_rvt l=20n nfin=2 ; binary weight of bit 1
Nds1 out s1 d1 vss nmos_rvt l=20n nfin=2 ; as Nds0
Ndt1 out b1 d1 vdd pmos_rvt l=20n nfin=2 ; as Ndt0
Ndk1 d1 b1 vss vss nmos_rvt l=20n nfin=1 ; as Ndk0

Nua2 u2 mid vdd vdd pmos_rvt l=20n nfin=4 ; binary weight of bit 2
Nus2 out s2 u2 vdd pmos_rvt l=20n nfin=4 ; as Nus0
Nut2 out b2 u2 vss nmos_rvt l=20n nfin=4 ; as Nut0
Nuk2 u2 b2 vdd vdd pmos_rvt l=20n nfin=1 ; as Nuk0
Nda2 d2 mid vss vss nmos_rvt l=20n nfin=4 ; binary weight of bit 2
Nds2 out s2 d2 vss nmos_rvt l=20n nfin=4 ; as Nds0
Ndt2 out b2 d2 vdd pmos_rvt l=20n nfin=4 ; as Ndt0
Ndk2 d2 b2 vss vss nmos_rvt l=20n nfin=1 ; as Ndk0

Nua3 u3 mid vdd vdd pmos_rvt l=20n nfin=8 ; binary weight of bit 3
Nus3 out s3 u3 vdd pmos_rvt l=20n nfin=8 ; as Nus0
Nut3 out b3 u3 vss nmos_rvt l=20n nfin=8 ; as Nut0
Nuk3 u3 b3 vdd vdd pmos_rvt l=20n nfin=1 ; as Nuk0
Nda3 d3 mid vss vss nmos_rvt l=20n nfin=8 ; binary weight of bit 3
Nds3 out s3 d3 vss nmos_rvt l=20n nfin=8 ; as Nds0
Ndt3 out b3 d3 vdd pmos_rvt l=20n nfin=8 ; as Ndt0
Ndk3 d3 b3 vss vss nmos_rvt l=20n nfin=1 ; as Ndk0

Nua4 u4 mid vdd vdd pmos_rvt l=20n nfin=16 ; binary weight of bit 4
Nus4 out s4 u4 vdd pmos_rvt l=20n nfin=16 ; as Nus0
Nut4 out b4 u4 vss nmos_rvt l=20n nfin=16 ; as Nut0
Nuk4 u4 b4 vdd vdd pmos_rvt l=20n nfin=1 ; as Nuk0
Nda4 d4 mid vss vss nmos_rvt l=20n nfin=16 ; binary weight of bit 4
Nds4 out s4 d4 vss nmos_rvt l=20n nfin=16 ; as Nds0
Ndt4 out b4 d4 vdd pmos_rvt l=20n nfin=16 ; as Ndt0
Ndk4 d4 b4 vss vss nmos_rvt l=20n nfin=1 ; as Ndk0

Nua5 u5 mid vdd vdd pmos_rvt l=20n nfin=32 ; binary weight of bit 5
Nus5 out s5 u5 vdd pmos_rvt l=20n nfin=32 ; as Nus0
Nut5 out b5 u5 vss nmos_rvt l=20n nfin=32 ; as Nut0
Nuk5 u5 b5 vdd vdd pmos_rvt l=20n nfin=1 ; as Nuk0
Nda5 d5 mid vss vss nmos_rvt l=20n nfin=32 ; binary weight of bit 5
Nds5 out s5 d5 vss nmos_rvt l=20n nfin=32 ; as Nds0
Ndt5 out b5 d5 vdd pmos_rvt l=20n nfin=32 ; as Ndt0
Ndk5 d5 b5 vss vss nmos_rvt l=20n nfin=1 ; as Ndk0

Nua6 u6 mid vdd vdd pmos_rvt l=20n nfin=64 ; binary weight of bit 6
Nus6 out s6 u6 vdd pmos_rvt l=20n nfin=64 ; as Nus0
Nut6 out b6 u6 vss nmos_rvt l=20n nfin=64 ; as Nut0
Nuk6 u6 b6 vdd vdd pmos_rvt l=20n nfin=1 ; as Nuk0
Nda6 d6 mid vss vss nmos_rvt l=20n nfin=64 ; binary weight of bit 6
Nds6 out s6 d6 vss nmos_rvt l=20n nfin=64 ; as Nds0
Ndt6 out b6 d6 vdd pmos_rvt l=20n nfin=64 ; as Ndt0
Ndk6 d6 b6 vss vss nmos_rvt l=20n nfin=1 ; as Ndk0

* wire loads
Cw_mid mid vss {cw}
Cw_n1 n1 vss {cw}
Cw_s0 s0 vss {cw}
Cw_s1 s1 vss {cw}
Cw_s2 s2 vss {cw}
Cw_s3 s3 vss {cw}
Cw_s4 s4 vss {cw}
Cw_s5 s5 vss {cw}
Cw_s6 s6 vss {cw}
Cw_b0 b0 vss {cw}
Cw_b1 b1 vss {cw}
Cw_b2 b2 vss {cw}
Cw_b3 b3 vss {cw}
Cw_b4 b4 vss {cw}
Cw_b5 b5 vss {cw}
Cw_b6 b6 vss {cw}
Cw_u0 u0 vss {cw}
Cw_u1 u1 vss {cw}
Cw_u2 u2 vss {cw}
Cw_u3 u3 vss {cw}
Cw_u4 u4 vss {cw}
Cw_u5 u5 vss {cw}
Cw_u6 u6 vss {cw}
Cw_d0 d0 vss {cw}
Cw_d1 d1 vss {cw}
Cw_d2 d2 vss {cw}
Cw_d3 d3 vss {cw}
Cw_d4 d4 vss {cw}
Cw_d5 d5 vss {cw}
Cw_d6 d6 vss {cw}
.ends rx
