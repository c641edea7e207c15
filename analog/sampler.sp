* sampler: integrating phase detector and polarity comparator
.subckt sampler p0 p4 p2 p6 inj smp stb dec pol cal o0 o1 o2 o3 o4 o5 vdd vss

* input track and hold
* The gm pair sees p0 and p4 only while inj is high. In the ring p0 and p4 split to the rails right after the
* pulse, and the tail recharges for a few ps after inj falls, so with open inputs the pair would go on integrating
* that split. NMOS-only switches turn off with inj itself, without the lag of an inverted PMOS gate, and they clip
* the gates near 0.45 V. In the ring p4 starts the pulse at vdd while p0 ends it near 0.45 V, so the clip also
* keeps the first half of the pulse from outweighing the second.
Ntna gate_a inj in_a vss nmos_lvt l=20n nfin=6 ; sets the track delay, and with it the null
Ntnb gate_b inj in_b vss nmos_lvt l=20n nfin=6 ; matches Ntna

* input select
* cal high feeds p0 to both sides ahead of the track switches, so that their mismatch is calibrated with the rest.
* Transmission gates pass the whole swing, so that the track switches alone clip the gates. Side a carries a
* second gate from p0 on cal as well, so each side has one gate on and one off either way.
Nsna in_a cal_n p0 vss nmos_lvt l=20n nfin=2 ; normal path, small, as the ring node carries it
Nspa in_a cal p0 vdd pmos_lvt l=20n nfin=2 ; as Nsna
Ncna in_a cal p0 vss nmos_lvt l=20n nfin=2 ; copy of Ncnb
Ncpa in_a cal_n p0 vdd pmos_lvt l=20n nfin=2 ; copy of Ncpb
Nsnb in_b cal_n p4 vss nmos_lvt l=20n nfin=2 ; matches Nsna
Nspb in_b cal p4 vdd pmos_lvt l=20n nfin=2 ; matches Nspa
Ncnb in_b cal p0 vss nmos_lvt l=20n nfin=2 ; feeds p0 to side b while cal is high
Ncpb in_b cal_n p0 vdd pmos_lvt l=20n nfin=2 ; as Ncnb
Nxn p4 vss vss vss nmos_lvt l=20n nfin=4 ; off dummy, so that p4 is loaded as p0 is by Ncna and Ncnb
Nxp p4 vdd vdd vdd pmos_lvt l=20n nfin=4 ; off dummy, so that p4 is loaded as p0 is by Ncpa and Ncpb
Ncp cal_n cal vdd vdd pmos_rvt l=20n nfin=1 ; static, minimum size
Ncn cal_n cal vss vss nmos_rvt l=20n nfin=1 ; as Ncp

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
* 8 fF lets the integrators fall by about 0.2 V over the window, which leaves the comparator enough headroom; the
* trim below adds 1.9 fF a side
Cia int_a vss {8f*cs}
Cib int_b vss {8f*cs}

* offset trim
* Each code bit steps a capacitor onto an integrator when the integration starts and back once the decision is
* made: int_b takes the code and int_a its complement, so a higher code pulls int_b down and lowers the offset.
* Every capacitor stays on its integrator and every plate swings rail to rail, so the weights are the capacitors'
* alone and the trim is monotonic.
Nbp active idle vdd vdd pmos_rvt l=20n nfin=8 ; drives the twelve step gates
Nbn active idle vss vss nmos_rvt l=20n nfin=6 ; as Nbp
Nbq1 idle_u inj vdd vdd pmos_rvt l=20n nfin=4 ; NOR of inj and stb, pull-up stack
Nbq2 idle stb idle_u vdd pmos_rvt l=20n nfin=4 ; stacked with Nbq1
Nbr1 idle inj vss vss nmos_rvt l=20n nfin=2 ; NOR pull-down, fast on inj's rise
Nbr2 idle stb vss vss nmos_rvt l=20n nfin=2 ; as Nbr1
Cqa0 int_a step_a0 {0.03f*cs}
Cqb0 int_b step_b0 {0.03f*cs}
Cqa1 int_a step_a1 {0.06f*cs}
Cqb1 int_b step_b1 {0.06f*cs}
Cqa2 int_a step_a2 {0.12f*cs}
Cqb2 int_b step_b2 {0.12f*cs}
Cqa3 int_a step_a3 {0.24f*cs}
Cqb3 int_b step_b3 {0.24f*cs}
Cqa4 int_a step_a4 {0.48f*cs}
Cqb4 int_b step_b4 {0.48f*cs}
Cqa5 int_a step_a5 {0.96f*cs}
Cqb5 int_b step_b5 {0.96f*cs}
Nqap0a step_a0 o0_n vdd vdd pmos_rvt l=20n nfin=1 ; NAND of the complement bit and active, sized with its capacitor
Nqap0b step_a0 active vdd vdd pmos_rvt l=20n nfin=1 ; as Nqap0a
Nqan0a step_a0 o0_n nand_a0 vss nmos_rvt l=20n nfin=2 ; stack of two, so twice the fins of the pull-up
Nqan0b nand_a0 active vss vss nmos_rvt l=20n nfin=2 ; as Nqan0a
Nqbp0a step_b0 o0 vdd vdd pmos_rvt l=20n nfin=1 ; as Nqap0a
Nqbp0b step_b0 active vdd vdd pmos_rvt l=20n nfin=1 ; as Nqap0b
Nqbn0a step_b0 o0 nand_b0 vss nmos_rvt l=20n nfin=2 ; as Nqan0a
Nqbn0b nand_b0 active vss vss nmos_rvt l=20n nfin=2 ; as Nqan0b
Nop0 o0_n o0 vdd vdd pmos_rvt l=20n nfin=1 ; complement, minimum size
Non0 o0_n o0 vss vss nmos_rvt l=20n nfin=1 ; as Nop0
Nqap1a step_a1 o1_n vdd vdd pmos_rvt l=20n nfin=1 ; NAND of the complement bit and active, sized with its capacitor
Nqap1b step_a1 active vdd vdd pmos_rvt l=20n nfin=1 ; as Nqap1a
Nqan1a step_a1 o1_n nand_a1 vss nmos_rvt l=20n nfin=2 ; stack of two, so twice the fins of the pull-up
Nqan1b nand_a1 active vss vss nmos_rvt l=20n nfin=2 ; as Nqan1a
Nqbp1a step_b1 o1 vdd vdd pmos_rvt l=20n nfin=1 ; as Nqap1a
Nqbp1b step_b1 active vdd vdd pmos_rvt l=20n nfin=1 ; as Nqap1b
Nqbn1a step_b1 o1 nand_b1 vss nmos_rvt l=20n nfin=2 ; as Nqan1a
Nqbn1b nand_b1 active vss vss nmos_rvt l=20n nfin=2 ; as Nqan1b
Nop1 o1_n o1 vdd vdd pmos_rvt l=20n nfin=1 ; complement, minimum size
Non1 o1_n o1 vss vss nmos_rvt l=20n nfin=1 ; as Nop1
Nqap2a step_a2 o2_n vdd vdd pmos_rvt l=20n nfin=1 ; NAND of the complement bit and active, sized with its capacitor
Nqap2b step_a2 active vdd vdd pmos_rvt l=20n nfin=1 ; as Nqap2a
Nqan2a step_a2 o2_n nand_a2 vss nmos_rvt l=20n nfin=2 ; stack of two, so twice the fins of the pull-up
Nqan2b nand_a2 active vss vss nmos_rvt l=20n nfin=2 ; as Nqan2a
Nqbp2a step_b2 o2 vdd vdd pmos_rvt l=20n nfin=1 ; as Nqap2a
Nqbp2b step_b2 active vdd vdd pmos_rvt l=20n nfin=1 ; as Nqap2b
Nqbn2a step_b2 o2 nand_b2 vss nmos_rvt l=20n nfin=2 ; as Nqan2a
Nqbn2b nand_b2 active vss vss nmos_rvt l=20n nfin=2 ; as Nqan2b
Nop2 o2_n o2 vdd vdd pmos_rvt l=20n nfin=1 ; complement, minimum size
Non2 o2_n o2 vss vss nmos_rvt l=20n nfin=1 ; as Nop2
Nqap3a step_a3 o3_n vdd vdd pmos_rvt l=20n nfin=2 ; NAND of the complement bit and active, sized with its capacitor
Nqap3b step_a3 active vdd vdd pmos_rvt l=20n nfin=2 ; as Nqap3a
Nqan3a step_a3 o3_n nand_a3 vss nmos_rvt l=20n nfin=4 ; stack of two, so twice the fins of the pull-up
Nqan3b nand_a3 active vss vss nmos_rvt l=20n nfin=4 ; as Nqan3a
Nqbp3a step_b3 o3 vdd vdd pmos_rvt l=20n nfin=2 ; as Nqap3a
Nqbp3b step_b3 active vdd vdd pmos_rvt l=20n nfin=2 ; as Nqap3b
Nqbn3a step_b3 o3 nand_b3 vss nmos_rvt l=20n nfin=4 ; as Nqan3a
Nqbn3b nand_b3 active vss vss nmos_rvt l=20n nfin=4 ; as Nqan3b
Nop3 o3_n o3 vdd vdd pmos_rvt l=20n nfin=1 ; complement, minimum size
Non3 o3_n o3 vss vss nmos_rvt l=20n nfin=1 ; as Nop3
Nqap4a step_a4 o4_n vdd vdd pmos_rvt l=20n nfin=4 ; NAND of the complement bit and active, sized with its capacitor
Nqap4b step_a4 active vdd vdd pmos_rvt l=20n nfin=4 ; as Nqap4a
Nqan4a step_a4 o4_n nand_a4 vss nmos_rvt l=20n nfin=8 ; stack of two, so twice the fins of the pull-up
Nqan4b nand_a4 active vss vss nmos_rvt l=20n nfin=8 ; as Nqan4a
Nqbp4a step_b4 o4 vdd vdd pmos_rvt l=20n nfin=4 ; as Nqap4a
Nqbp4b step_b4 active vdd vdd pmos_rvt l=20n nfin=4 ; as Nqap4b
Nqbn4a step_b4 o4 nand_b4 vss nmos_rvt l=20n nfin=8 ; as Nqan4a
Nqbn4b nand_b4 active vss vss nmos_rvt l=20n nfin=8 ; as Nqan4b
Nop4 o4_n o4 vdd vdd pmos_rvt l=20n nfin=1 ; complement, minimum size
Non4 o4_n o4 vss vss nmos_rvt l=20n nfin=1 ; as Nop4
Nqap5a step_a5 o5_n vdd vdd pmos_rvt l=20n nfin=8 ; NAND of the complement bit and active, sized with its capacitor
Nqap5b step_a5 active vdd vdd pmos_rvt l=20n nfin=8 ; as Nqap5a
Nqan5a step_a5 o5_n nand_a5 vss nmos_rvt l=20n nfin=16 ; stack of two, so twice the fins of the pull-up
Nqan5b nand_a5 active vss vss nmos_rvt l=20n nfin=16 ; as Nqan5a
Nqbp5a step_b5 o5 vdd vdd pmos_rvt l=20n nfin=8 ; as Nqap5a
Nqbp5b step_b5 active vdd vdd pmos_rvt l=20n nfin=8 ; as Nqap5b
Nqbn5a step_b5 o5 nand_b5 vss nmos_rvt l=20n nfin=16 ; as Nqan5a
Nqbn5b nand_b5 active vss vss nmos_rvt l=20n nfin=16 ; as Nqan5b
Nop5 o5_n o5 vdd vdd pmos_rvt l=20n nfin=1 ; complement, minimum size
Non5 o5_n o5 vss vss nmos_rvt l=20n nfin=1 ; as Nop5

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
Cw_in_a in_a vss {cw}
Cw_in_b in_b vss {cw}
Cw_cal_n cal_n vss {cw}
Cw_active active vss {cw}
Cw_idle idle vss {cw}
Cw_idle_u idle_u vss {cw}
Cw_step_a0 step_a0 vss {cw}
Cw_step_b0 step_b0 vss {cw}
Cw_nand_a0 nand_a0 vss {cw}
Cw_nand_b0 nand_b0 vss {cw}
Cw_o0_n o0_n vss {cw}
Cw_step_a1 step_a1 vss {cw}
Cw_step_b1 step_b1 vss {cw}
Cw_nand_a1 nand_a1 vss {cw}
Cw_nand_b1 nand_b1 vss {cw}
Cw_o1_n o1_n vss {cw}
Cw_step_a2 step_a2 vss {cw}
Cw_step_b2 step_b2 vss {cw}
Cw_nand_a2 nand_a2 vss {cw}
Cw_nand_b2 nand_b2 vss {cw}
Cw_o2_n o2_n vss {cw}
Cw_step_a3 step_a3 vss {cw}
Cw_step_b3 step_b3 vss {cw}
Cw_nand_a3 nand_a3 vss {cw}
Cw_nand_b3 nand_b3 vss {cw}
Cw_o3_n o3_n vss {cw}
Cw_step_a4 step_a4 vss {cw}
Cw_step_b4 step_b4 vss {cw}
Cw_nand_a4 nand_a4 vss {cw}
Cw_nand_b4 nand_b4 vss {cw}
Cw_o4_n o4_n vss {cw}
Cw_step_a5 step_a5 vss {cw}
Cw_step_b5 step_b5 vss {cw}
Cw_nand_a5 nand_a5 vss {cw}
Cw_nand_b5 nand_b5 vss {cw}
Cw_o5_n o5_n vss {cw}
.ends sampler
