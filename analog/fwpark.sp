* fwpark: parks the forwarded clocks low, retimed by the divider's Q
* park from the logic is sampled when Q falls, the one instant of the divided cycle when I and Q are both low
* and I rises next: a park never cuts a pulse short, and a release always lets a whole I pulse out first. The
* sample has four ring periods to settle before I can rise, so one flop is enough against metastability.

.subckt fwpark park i q gi gq vdd vss

* tap inverters
Npib ib i vdd vdd pmos_rvt l=20n nfin=2 $ the 2+2 fins that fwdrv put on the div16 tap
Nnib ib i vss vss nmos_rvt l=20n nfin=2 $ as the pull-up
Npqb qb q vdd vdd pmos_rvt l=20n nfin=2 $ matched to ib
Nnqb qb q vss vss nmos_rvt l=20n nfin=2 $ matched to ib

* sample clock, rising when Q falls, and its twin on I so both taps carry the same load
Npck ck q vdd vdd pmos_rvt l=20n nfin=1 $ minimum, off the forwarded path
Nnck ck q vss vss nmos_rvt l=20n nfin=1 $ minimum
Npdm dm i vdd vdd pmos_rvt l=20n nfin=1 $ load twin of Npck
Nndm dm i vss vss nmos_rvt l=20n nfin=1 $ load twin of Nnck
Npckb ckb ck vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nnckb ckb ck vss vss nmos_rvt l=20n nfin=1 $ minimum

* master latch, open while Q is high
Npm1 m1 ck park vdd pmos_rvt l=20n nfin=1 $ minimum transmission gate
Nnm1 m1 ckb park vss nmos_rvt l=20n nfin=1 $ minimum transmission gate
Npm2 m2 m1 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nnm2 m2 m1 vss vss nmos_rvt l=20n nfin=1 $ minimum
Npm3 m3 m2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum keeper
Nnm3 m3 m2 vss vss nmos_rvt l=20n nfin=1 $ minimum keeper
Npm4 m1 ckb m3 vdd pmos_rvt l=20n nfin=1 $ keeper gate, off while the master is open
Nnm4 m1 ck m3 vss nmos_rvt l=20n nfin=1 $ keeper gate

* slave latch, open while Q is low; hold high parks both outputs
Nps1 s1 ckb m2 vdd pmos_rvt l=20n nfin=1 $ minimum transmission gate
Nns1 s1 ck m2 vss nmos_rvt l=20n nfin=1 $ minimum transmission gate
Nps2 hold s1 vdd vdd pmos_rvt l=20n nfin=2 $ drives both NOR gates; its edge comes while they are held low
Nns2 hold s1 vss vss nmos_rvt l=20n nfin=2 $ as the pull-up
Nps3 s3 hold vdd vdd pmos_rvt l=20n nfin=1 $ minimum keeper
Nns3 s3 hold vss vss nmos_rvt l=20n nfin=1 $ minimum keeper
Nps4 s1 ck s3 vdd pmos_rvt l=20n nfin=1 $ keeper gate, off while the slave is open
Nns4 s1 ckb s3 vss nmos_rvt l=20n nfin=1 $ keeper gate

* gates: gi = i and not hold, gq = q and not hold
Npgi1 xi hold vdd vdd pmos_rvt l=20n nfin=4 $ doubled for the two-high stack, static in use
Npgi2 gi ib xi vdd pmos_rvt l=20n nfin=4 $ doubled, so the rise matches div16's 2-fin tap
Nngi1 gi ib vss vss nmos_rvt l=20n nfin=2 $ as div16's tap, into fwdrv's 2+2 fins
Nngi2 gi hold vss vss nmos_rvt l=20n nfin=2 $ holds the output low while parked
Npgq1 xq hold vdd vdd pmos_rvt l=20n nfin=4 $ matched to the I gate
Npgq2 gq qb xq vdd pmos_rvt l=20n nfin=4 $ matched to the I gate
Nngq1 gq qb vss vss nmos_rvt l=20n nfin=2 $ matched to the I gate
Nngq2 gq hold vss vss nmos_rvt l=20n nfin=2 $ matched to the I gate

* wire loads
Cw_ib ib vss {cw}
Cw_qb qb vss {cw}
Cw_ck ck vss {cw}
Cw_dm dm vss {cw}
Cw_ckb ckb vss {cw}
Cw_m1 m1 vss {cw}
Cw_m2 m2 vss {cw}
Cw_m3 m3 vss {cw}
Cw_s1 s1 vss {cw}
Cw_hold hold vss {cw}
Cw_s3 s3 vss {cw}
Cw_xi xi vss {cw}
Cw_xq xq vss {cw}
.ends fwpark
