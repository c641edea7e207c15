* bias: reference current into a diode, and that diode's voltage filtered onto idac's mirror gates (iref)
.subckt bias iref en vdd vss

* enable
Nep enb en vdd vdd pmos_rvt l=20n nfin=1 ; minimum, static
Nen enb en vss vss nmos_rvt l=20n nfin=1 ; minimum, static
Noffp pb en vdd vdd pmos_rvt l=20n nfin=1 ; only has to hold pb at vdd against a few uA
Noffn nb enb vss vss nmos_rvt l=20n nfin=1 ; as Noffp

* core: the resistor takes the difference of the two NMOS gate voltages
Np1 pb pb vdd vdd pmos_rvt l=20n nfin=2 ; 1 uA a fin keeps pb near 0.38 V, room for Nn2 and Rset
Np2 nb pb vdd vdd pmos_rvt l=20n nfin=2 ; 1:1 with Np1
Nn1 nb nb vss vss nmos_rvt l=20n nfin=2 ; weak inversion at 1 uA a fin
Nn2 pb nb sr vss nmos_rvt l=20n nfin=16 ; 8x Nn1, about 70 mV across Rset
Rset sr vss {35k*rs} ; 2 uA a branch

* start-up: pulls pb low until the sense leg sees current
Nps sense pb vdd vdd pmos_rvt l=20n nfin=2 ; sources the branch current
Nns sense nb vss vss nmos_rvt l=20n nfin=1 ; sinks half of it, so sense sits high while the core runs
Nsr sense enb vss vss nmos_rvt l=20n nfin=1 ; clears sense while en is low
Nnor1p stx sense vdd vdd pmos_rvt l=20n nfin=1 ; minimum gates, static
Nnor2p start enb stx vdd pmos_rvt l=20n nfin=1 ; as Nnor1p
Nnor1n start sense vss vss nmos_rvt l=20n nfin=1 ; as Nnor1p
Nnor2n start enb vss vss nmos_rvt l=20n nfin=1 ; as Nnor1p
Nkick pb start vss vss nmos_rvt l=20n nfin=1 ; a few uA is enough to start the mirror

* reference diode, the input of idac's mirrors
Nout ref pb vdd vdd pmos_rvt l=20n nfin=32 ; 32 uA, so the filter charges in about 50 ns
Nref ref ref vss vss nmos_rvt l=20n nfin=64 ; 0.5 uA a fin, the density of idac's mirrors

* Low-pass from the diode to the mirror gates, corner near 320 kHz. The core's noise reaches the ring as a
* share of its current and would otherwise set most of the jitter, between 1 and 100 MHz.
Rfilt ref iref {100k*rs} ; low, so the benches' 1 Gohm shunts move iref by only 0.06 mV (0.15 % of the ring current)
Cfilt iref vss {5p*cs} ; its kT/C at the gates sets the filter's own noise, a fifth of ictl's at 1 MHz
Nfast ref fast iref vss nmos_rvt l=20n nfin=32 ; about 250 ohm, so Cfilt follows ref within a few ns even at ss_cold

* Start-up timer: fast shorts Rfilt from en rising until tmr crosses the inverter's threshold, so Cfilt
* charges from Nout in about 0.1 us instead of 4 us through Rfilt. Both times scale with rs and cs alike.
Ntc tmr pb vdd vdd pmos_rvt l=20n nfin=1 ; 1 uA
Ntr tmr enb vss vss nmos_rvt l=20n nfin=1 ; clears the timer while en is low
Ctmr tmr vss {1.1p*cs} ; about 350 ns at tt, 2.3 to 4.9 times the filter's charge and settling
Ntip tdb tmr vdd vdd pmos_rvt l=20n nfin=1 ; minimum, its slow input costs a few uA once
Ntin tdb tmr vss vss nmos_rvt l=20n nfin=1 ; as Ntip
Ndp done tdb vdd vdd pmos_rvt l=20n nfin=1 ; minimum, static
Ndn done tdb vss vss nmos_rvt l=20n nfin=1 ; minimum, static
Nfo1p fy enb vdd vdd pmos_rvt l=20n nfin=1 ; minimum gates, static
Nfo2p fast done fy vdd pmos_rvt l=20n nfin=1 ; as Nfo1p
Nfo1n fast enb vss vss nmos_rvt l=20n nfin=1 ; as Nfo1p
Nfo2n fast done vss vss nmos_rvt l=20n nfin=1 ; as Nfo1p

* wire loads
Cw_enb enb vss {cw}
Cw_pb pb vss {cw}
Cw_nb nb vss {cw}
Cw_sr sr vss {cw}
Cw_sense sense vss {cw}
Cw_stx stx vss {cw}
Cw_start start vss {cw}
Cw_ref ref vss {cw}
Cw_tmr tmr vss {cw}
Cw_tdb tdb vss {cw}
Cw_done done vss {cw}
Cw_fy fy vss {cw}
Cw_fast fast vss {cw}
.ends bias
