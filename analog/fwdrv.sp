* fwdrv: forwarded clock driver into the bond

.subckt fwdrv in out vdd vss

* predriver
Np1 a in vdd vdd pmos_rvt l=20n nfin=2 $ small load on the div16 tap
Nn1 a in vss vss nmos_rvt l=20n nfin=2 $ as the pull-up
Np2 b a vdd vdd pmos_rvt l=20n nfin=12 $ taper of six
Nn2 b a vss vss nmos_rvt l=20n nfin=12 $ taper of six
Np3 c b vdd vdd pmos_rvt l=20n nfin=66 $ taper of five; 66/54 centres the rise/fall skew over corners
Nn3 c b vss vss nmos_rvt l=20n nfin=54 $ see Np3

* output stage with series termination
* The bond pi rings near 16 GHz (100 ohm). Most of the source resistance is the 60 ohm resistor,
* which spreads less over corners than the devices, so the far end neither rings back at ff_cold
* nor stalls on its first step below 90 % at ss_hot.
Np4 drv c vdd vdd pmos_rvt l=20n nfin=340 $ rise reaches 90 % in one step at ss_hot, where 270 fins did not
Nn4 drv c vss vss nmos_rvt l=20n nfin=300 $ as the pull-up, for the same fall
Rser drv out {60*rs}

* wire loads
Cw_a a vss {cw}
Cw_b b vss {cw}
Cw_c c vss {cw}
Cw_drv drv vss {cw}
.ends fwdrv
