* bias: reference current for idac, set by a resistor
.subckt bias iref en vdd vss

* enable
Nep enb en vdd vdd pmos_rvt l=20n nfin=1 ; minimum, static
Nen enb en vss vss nmos_rvt l=20n nfin=1 ; minimum, static
Noffp pb en vdd vdd pmos_rvt l=20n nfin=1 ; only has to hold pb at vdd against a few uA
Noffn nb enb vss vss nmos_rvt l=20n nfin=1 ; as Noffp

* Core: the resistor takes the difference of the two NMOS gate voltages. Nn2 is an slvt device, so that
* difference is the flavours' 125 mV threshold step, which the kit gives at every corner and temperature, less
* the PTAT part of Nn2's 6-fold current density. A PTAT difference alone (Nn2 rvt, 8x Nn1) made the ring 1.87
* times faster from -40 to 125 C at tt, and the bands for 4.8 GHz moved from 24 to 11.
Np1 pb pb vdd vdd pmos_rvt l=20n nfin=2 ; 1 uA a fin keeps pb near 0.38 V, room for Nn2 and Rset
Np2 nb pb vdd vdd pmos_rvt l=20n nfin=2 ; 1:1 with Np1
Nn1 nb nb vss vss nmos_rvt l=20n nfin=24 ; 6x the density ratio against Nn2 sets the tilt, current falling 5 % from 25 to 125 C, as the ring at a fixed current speeds up
Nn2 pb nb sr vss nmos_slvt l=20n nfin=4 ; weak inversion at 0.5 uA a fin, about 80 mV across Rset
Rset sr vss {42.5k*rs} ; 2 uA a branch at tt, 25 C, as the PTAT bias gave there

* start-up: pulls pb low until the sense leg sees current
Nps sense pb vdd vdd pmos_rvt l=20n nfin=2 ; sources the branch current
Nns sense nb vss vss nmos_rvt l=20n nfin=1 ; sinks a 24th of it, so sense sits high while the core runs
Nsr sense enb vss vss nmos_rvt l=20n nfin=1 ; clears sense while en is low
Nnor1p stx sense vdd vdd pmos_rvt l=20n nfin=1 ; minimum gates, static
Nnor2p start enb stx vdd pmos_rvt l=20n nfin=1 ; as Nnor1p
Nnor1n start sense vss vss nmos_rvt l=20n nfin=1 ; as Nnor1p
Nnor2n start enb vss vss nmos_rvt l=20n nfin=1 ; as Nnor1p
Nkick pb start vss vss nmos_rvt l=20n nfin=1 ; a few uA is enough to start the mirror

* output
Nout iref pb vdd vdd pmos_rvt l=20n nfin=4 ; 2x the branch, 4 uA into idac

* wire loads
Cw_enb enb vss {cw}
Cw_pb pb vss {cw}
Cw_nb nb vss {cw}
Cw_sr sr vss {cw}
Cw_sense sense vss {cw}
Cw_stx stx vss {cw}
Cw_start start vss {cw}
.ends bias
