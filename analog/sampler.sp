* sampler: integrating phase detector and polarity comparator
.subckt sampler p0 p4 p2 p6 inj smp stb dec pol vdd vss

* input track and hold
* The gm pair sees p0 and p4 only while inj is high. In the ring p0 and p4 split to the rails right after the
* pulse, and the tail recharges for a few ps after inj falls, so with open inputs the pair would go on integrating
* that split. NMOS-only switches turn off with inj itself, without the lag of an inverted PMOS gate, and they clip
* the gates near 0.45 V. In the ring p4 starts the pulse at vdd while p0 ends it near 0.45 V, so the clip also
* keeps the first half of the pulse from outweighing the second.
Ntna gate_a inj p0 vss nmos_lvt l=20n nfin=6 ; sets the track delay, and with it the null
Ntnb gate_b inj p4 vss nmos_lvt l=20n nfin=6 ; matches Ntna

* gm pair, integrating while inj is high
Nts tail inj vss vss nmos_rvt l=20n nfin=16 ; strong, so the tail settles within a few ps of each inj edge
Nga1 int_a gate_a tail vss nmos_rvt l=20n nfin=1 ; one of six 1-fin lines that form one 6-fin transistor
Nga2 int_a gate_a tail vss nmos_rvt l=20n nfin=1 ; unit
Nga3 int_a gate_a tail vss nmos_rvt l=20n nfin=1 ; unit
Nga4 int_a gate_a tail vss nmos_rvt l=20n nfin=1 ; unit
Nga5 int_a gate_a tail vss nmos_rvt l=20n nfin=1 ; unit
Nga6 int_a gate_a tail vss nmos_rvt l=20n nfin=1 ; unit
Ngb1 int_b gate_b tail vss nmos_rvt l=20n nfin=1 ; one of six units, matching the p0 side
Ngb2 int_b gate_b tail vss nmos_rvt l=20n nfin=1 ; unit
Ngb3 int_b gate_b tail vss nmos_rvt l=20n nfin=1 ; unit
Ngb4 int_b gate_b tail vss nmos_rvt l=20n nfin=1 ; unit
Ngb5 int_b gate_b tail vss nmos_rvt l=20n nfin=1 ; unit
Ngb6 int_b gate_b tail vss nmos_rvt l=20n nfin=1 ; unit
* 8 fF lets the integrators fall by about 0.2 V over the window, which leaves the comparator enough headroom
Cia int_a vss {8f*cs}
Cib int_b vss {8f*cs}

* integrator reset while inj and stb are both low
Nra1 hold_a stb vdd vdd pmos_rvt l=20n nfin=1 ; weak, so it steals little charge while inj rises
Nra2 int_a inj hold_a vdd pmos_rvt l=20n nfin=1 ; stacked with Nra1
Nrb1 hold_b stb vdd vdd pmos_rvt l=20n nfin=1 ; matches Nra1
Nrb2 int_b inj hold_b vdd pmos_rvt l=20n nfin=1 ; matches Nra2

* strobe delay
* The comparator fires about 15 ps after stb, so the integration has ended even when stb leads the end of inj.
Nsp1 stb_n stb vdd vdd pmos_rvt l=20n nfin=1 ; minimum size
Nsn1 stb_n stb vss vss nmos_rvt l=20n nfin=1 ; minimum size
Nsp2 strobe stb_n vdd vdd pmos_rvt l=20n nfin=2 ; drives the comparator's tail and precharge gates
Nsn2 strobe stb_n vss vss nmos_rvt l=20n nfin=2 ; as Nsp2

* decision comparator, plus input on int_b so that dec rises when the p0 side integrated more
Ndt d_tail strobe vss vss nmos_rvt l=20n nfin=4 ; a fast tail keeps the regeneration short
Ndip1 d_xp int_b d_tail vss nmos_lvt l=20n nfin=1 ; one of six units, which average the input offset
Ndip2 d_xp int_b d_tail vss nmos_lvt l=20n nfin=1 ; unit
Ndip3 d_xp int_b d_tail vss nmos_lvt l=20n nfin=1 ; unit
Ndip4 d_xp int_b d_tail vss nmos_lvt l=20n nfin=1 ; unit
Ndip5 d_xp int_b d_tail vss nmos_lvt l=20n nfin=1 ; unit
Ndip6 d_xp int_b d_tail vss nmos_lvt l=20n nfin=1 ; unit
Ndim1 d_xm int_a d_tail vss nmos_lvt l=20n nfin=1 ; one of six units, matching the plus side
Ndim2 d_xm int_a d_tail vss nmos_lvt l=20n nfin=1 ; unit
Ndim3 d_xm int_a d_tail vss nmos_lvt l=20n nfin=1 ; unit
Ndim4 d_xm int_a d_tail vss nmos_lvt l=20n nfin=1 ; unit
Ndim5 d_xm int_a d_tail vss nmos_lvt l=20n nfin=1 ; unit
Ndim6 d_xm int_a d_tail vss nmos_lvt l=20n nfin=1 ; unit
Ndlp1 d_om d_op d_xp vss nmos_rvt l=20n nfin=1 ; one of four units; this pair set most of the offset when it was one device
Ndlp2 d_om d_op d_xp vss nmos_rvt l=20n nfin=1 ; unit
Ndlp3 d_om d_op d_xp vss nmos_rvt l=20n nfin=1 ; unit
Ndlp4 d_om d_op d_xp vss nmos_rvt l=20n nfin=1 ; unit
Ndlm1 d_op d_om d_xm vss nmos_rvt l=20n nfin=1 ; one of four units, matching Ndlp
Ndlm2 d_op d_om d_xm vss nmos_rvt l=20n nfin=1 ; unit
Ndlm3 d_op d_om d_xm vss nmos_rvt l=20n nfin=1 ; unit
Ndlm4 d_op d_om d_xm vss nmos_rvt l=20n nfin=1 ; unit
Ndup d_om d_op vdd vdd pmos_rvt l=20n nfin=2 ; latch load, as the NMOS pair
Ndum d_op d_om vdd vdd pmos_rvt l=20n nfin=2 ; matches Ndup
Ndrop d_op strobe vdd vdd pmos_rvt l=20n nfin=1 ; output precharge, minimum size
Ndrom d_om strobe vdd vdd pmos_rvt l=20n nfin=1 ; as Ndrop
Ndrxp d_xp strobe vdd vdd pmos_rvt l=20n nfin=1 ; inner precharge clears the last decision
Ndrxm d_xm strobe vdd vdd pmos_rvt l=20n nfin=1 ; as Ndrxp

* decision latch
* Inverters isolate the comparator from the latch, whose input load depends on its state and would give the
* comparator a memory of the last decision.
Ndbmp d_set d_om vdd vdd pmos_rvt l=20n nfin=1 ; isolating inverter, minimum size
Ndbmn d_set d_om vss vss nmos_rvt l=20n nfin=1 ; as Ndbmp
Ndbpp d_clear d_op vdd vdd pmos_rvt l=20n nfin=1 ; matches Ndbmp
Ndbpn d_clear d_op vss vss nmos_rvt l=20n nfin=1 ; matches Ndbmn
Ndqp1 d_u d_clear vdd vdd pmos_rvt l=20n nfin=2 ; NOR pull-up stack, two fins to match the pull-down
Ndqp2 d_q d_qn d_u vdd pmos_rvt l=20n nfin=2 ; stacked with Ndqp1
Ndqn1 d_q d_clear vss vss nmos_rvt l=20n nfin=1 ; NOR pull-down, minimum size
Ndqn2 d_q d_qn vss vss nmos_rvt l=20n nfin=1 ; NOR pull-down
Ndrp1 d_v d_set vdd vdd pmos_rvt l=20n nfin=2 ; as Ndqp1
Ndrp2 d_qn d_q d_v vdd pmos_rvt l=20n nfin=2 ; as Ndqp2
Ndrn1 d_qn d_set vss vss nmos_rvt l=20n nfin=1 ; as Ndqn1
Ndrn2 d_qn d_q vss vss nmos_rvt l=20n nfin=1 ; as Ndqn2
Ndop dec d_qn vdd vdd pmos_rvt l=20n nfin=2 ; output inverter for the wire to the logic
Ndon dec d_qn vss vss nmos_rvt l=20n nfin=2 ; as Ndop

* polarity comparator, plus input on p6 so that pol rises when p2 is below p6
* Its inputs are nearly rail to rail at smp, so a single fin a side is enough.
Npt p_tail smp vss vss nmos_rvt l=20n nfin=2 ; tail
Npip p_xp p6 p_tail vss nmos_rvt l=20n nfin=1 ; plus input
Npim p_xm p2 p_tail vss nmos_rvt l=20n nfin=1 ; minus input, as Npip
Nplp p_om p_op p_xp vss nmos_rvt l=20n nfin=2 ; latch pair, as the decision comparator
Nplm p_op p_om p_xm vss nmos_rvt l=20n nfin=2 ; matches Nplp
Npup p_om p_op vdd vdd pmos_rvt l=20n nfin=2 ; latch load
Npum p_op p_om vdd vdd pmos_rvt l=20n nfin=2 ; matches Npup
Nprop p_op smp vdd vdd pmos_rvt l=20n nfin=1 ; output precharge, minimum size
Nprom p_om smp vdd vdd pmos_rvt l=20n nfin=1 ; as Nprop
Nprxp p_xp smp vdd vdd pmos_rvt l=20n nfin=1 ; inner precharge
Nprxm p_xm smp vdd vdd pmos_rvt l=20n nfin=1 ; as Nprxp

* polarity latch
* Inverters isolate the comparator from the latch, whose input load depends on its state and would give the
* comparator a memory of the last decision.
Npbmp p_set p_om vdd vdd pmos_rvt l=20n nfin=1 ; isolating inverter, minimum size
Npbmn p_set p_om vss vss nmos_rvt l=20n nfin=1 ; as Npbmp
Npbpp p_clear p_op vdd vdd pmos_rvt l=20n nfin=1 ; matches Npbmp
Npbpn p_clear p_op vss vss nmos_rvt l=20n nfin=1 ; matches Npbmn
Npqp1 p_u p_clear vdd vdd pmos_rvt l=20n nfin=2 ; NOR pull-up stack, two fins to match the pull-down
Npqp2 p_q p_qn p_u vdd pmos_rvt l=20n nfin=2 ; stacked with Npqp1
Npqn1 p_q p_clear vss vss nmos_rvt l=20n nfin=1 ; NOR pull-down, minimum size
Npqn2 p_q p_qn vss vss nmos_rvt l=20n nfin=1 ; NOR pull-down
Nprp1 p_v p_set vdd vdd pmos_rvt l=20n nfin=2 ; as Npqp1
Nprp2 p_qn p_q p_v vdd pmos_rvt l=20n nfin=2 ; as Npqp2
Nprn1 p_qn p_set vss vss nmos_rvt l=20n nfin=1 ; as Npqn1
Nprn2 p_qn p_q vss vss nmos_rvt l=20n nfin=1 ; as Npqn2
Npop pol p_qn vdd vdd pmos_rvt l=20n nfin=2 ; output inverter for the wire to the logic
Npon pol p_qn vss vss nmos_rvt l=20n nfin=2 ; as Npop

* wire loads
Cw_gate_a gate_a vss {cw}
Cw_gate_b gate_b vss {cw}
Cw_tail tail vss {cw}
Cw_int_a int_a vss {cw}
Cw_int_b int_b vss {cw}
Cw_hold_a hold_a vss {cw}
Cw_hold_b hold_b vss {cw}
Cw_stb_n stb_n vss {cw}
Cw_strobe strobe vss {cw}
Cw_d_tail d_tail vss {cw}
Cw_d_xp d_xp vss {cw}
Cw_d_xm d_xm vss {cw}
Cw_d_op d_op vss {cw}
Cw_d_om d_om vss {cw}
Cw_d_q d_q vss {cw}
Cw_d_qn d_qn vss {cw}
Cw_d_set d_set vss {cw}
Cw_d_clear d_clear vss {cw}
Cw_d_u d_u vss {cw}
Cw_d_v d_v vss {cw}
Cw_p_tail p_tail vss {cw}
Cw_p_xp p_xp vss {cw}
Cw_p_xm p_xm vss {cw}
Cw_p_op p_op vss {cw}
Cw_p_om p_om vss {cw}
Cw_p_q p_q vss {cw}
Cw_p_qn p_qn vss {cw}
Cw_p_set p_set vss {cw}
Cw_p_clear p_clear vss {cw}
Cw_p_u p_u vss {cw}
Cw_p_v p_v vss {cw}
.ends sampler
