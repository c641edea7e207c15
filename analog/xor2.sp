* xor2: edge combiner of the I and Q receivers
.subckt xor2 a b y vdd vss

* complements by inverter, trues by an always-on pass gate of matched delay
* Every rising y then comes from a falling gate input on the a side: ac after a rises, at after a falls.
Nac_p ac a vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins, so its delay into the gate matches the pass gate's
Nac_n ac a vss vss nmos_rvt l=20n nfin=2 ; as Nac_p
Nat_n a vdd at vss nmos_rvt l=20n nfin=2 ; as wide as the inverter, 3 ps faster at tt, which offsets rx's own skew
Nat_p a vss at vdd pmos_rvt l=20n nfin=2 ; as Nat_n
Nbc_p bc b vdd vdd pmos_rvt l=20n nfin=2 ; Q side as the I side, so both receivers see the same load
Nbc_n bc b vss vss nmos_rvt l=20n nfin=2 ; as Nbc_p
Nbt_n b vdd bt vss nmos_rvt l=20n nfin=2 ; as Nat_n
Nbt_p b vss bt vdd pmos_rvt l=20n nfin=2 ; as Nat_p

* pull-up, a side next to y
Npu1 y ac pu1 vdd pmos_rvt l=20n nfin=3 ; 3 fins in a series pair, about 14 ps into pulsegen's input
Npu2 pu1 bt vdd vdd pmos_rvt l=20n nfin=3 ; as Npu1
Npu3 y at pu2 vdd pmos_rvt l=20n nfin=3 ; as Npu1
Npu4 pu2 bc vdd vdd pmos_rvt l=20n nfin=3 ; as Npu1

* pull-down, a side next to y
Npd1 y at pd1 vss nmos_rvt l=20n nfin=3 ; as Npu1, the two strengths are alike in this kit
Npd2 pd1 bt vss vss nmos_rvt l=20n nfin=3 ; as Npd1
Npd3 y ac pd2 vss nmos_rvt l=20n nfin=3 ; as Npd1
Npd4 pd2 bc vss vss nmos_rvt l=20n nfin=3 ; as Npd1

* wire loads
Cw_ac ac vss {cw}
Cw_at at vss {cw}
Cw_bc bc vss {cw}
Cw_bt bt vss {cw}
Cw_pu1 pu1 vss {cw}
Cw_pu2 pu2 vss {cw}
Cw_pd1 pd1 vss {cw}
Cw_pd2 pd2 vss {cw}
.ends xor2
