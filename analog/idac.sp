* idac: ring current, fine code, dither, gain and coarse steps
.subckt idac c0 c1 c2 c3 c4 c5 c6 c7 c8 d g0 g1 k0 k1 iref ictl vdd vss

* input buffers
Npc0b c0_b c0 vdd vdd pmos_rvt l=20n nfin=1 ; minimum, static load
Nnc0b c0_b c0 vss vss nmos_rvt l=20n nfin=1 ; minimum, static load
Npc0t c0_t c0_b vdd vdd pmos_rvt l=20n nfin=1 ; minimum, a slow edge on the switch gates is harmless
Nnc0t c0_t c0_b vss vss nmos_rvt l=20n nfin=1 ; as the pull-up
Npc1b c1_b c1 vdd vdd pmos_rvt l=20n nfin=1 ; minimum, static load
Nnc1b c1_b c1 vss vss nmos_rvt l=20n nfin=1 ; minimum, static load
Npc1t c1_t c1_b vdd vdd pmos_rvt l=20n nfin=1 ; minimum, a slow edge on the switch gates is harmless
Nnc1t c1_t c1_b vss vss nmos_rvt l=20n nfin=1 ; as the pull-up
Npc2b c2_b c2 vdd vdd pmos_rvt l=20n nfin=1 ; minimum, static load
Nnc2b c2_b c2 vss vss nmos_rvt l=20n nfin=1 ; minimum, static load
Npc2t c2_t c2_b vdd vdd pmos_rvt l=20n nfin=1 ; minimum, a slow edge on the switch gates is harmless
Nnc2t c2_t c2_b vss vss nmos_rvt l=20n nfin=1 ; as the pull-up
Npc3b c3_b c3 vdd vdd pmos_rvt l=20n nfin=1 ; minimum, static load
Nnc3b c3_b c3 vss vss nmos_rvt l=20n nfin=1 ; minimum, static load
Npc3t c3_t c3_b vdd vdd pmos_rvt l=20n nfin=1 ; minimum, a slow edge on the switch gates is harmless
Nnc3t c3_t c3_b vss vss nmos_rvt l=20n nfin=1 ; as the pull-up
Npc4b c4_b c4 vdd vdd pmos_rvt l=20n nfin=1 ; minimum, static load
Nnc4b c4_b c4 vss vss nmos_rvt l=20n nfin=1 ; minimum, static load
Npc4t c4_t c4_b vdd vdd pmos_rvt l=20n nfin=1 ; minimum, a slow edge on the switch gates is harmless
Nnc4t c4_t c4_b vss vss nmos_rvt l=20n nfin=1 ; as the pull-up
Npc5b c5_b c5 vdd vdd pmos_rvt l=20n nfin=1 ; minimum, static load
Nnc5b c5_b c5 vss vss nmos_rvt l=20n nfin=1 ; minimum, static load
Npc5t c5_t c5_b vdd vdd pmos_rvt l=20n nfin=1 ; minimum, a slow edge on the switch gates is harmless
Nnc5t c5_t c5_b vss vss nmos_rvt l=20n nfin=1 ; as the pull-up
Npc6b c6_b c6 vdd vdd pmos_rvt l=20n nfin=1 ; minimum, static load
Nnc6b c6_b c6 vss vss nmos_rvt l=20n nfin=1 ; minimum, static load
Npc6t c6_t c6_b vdd vdd pmos_rvt l=20n nfin=1 ; minimum, a slow edge on the switch gates is harmless
Nnc6t c6_t c6_b vss vss nmos_rvt l=20n nfin=1 ; as the pull-up
Npc7b c7_b c7 vdd vdd pmos_rvt l=20n nfin=1 ; minimum, static load
Nnc7b c7_b c7 vss vss nmos_rvt l=20n nfin=1 ; minimum, static load
Npc7t c7_t c7_b vdd vdd pmos_rvt l=20n nfin=1 ; minimum, a slow edge on the switch gates is harmless
Nnc7t c7_t c7_b vss vss nmos_rvt l=20n nfin=1 ; as the pull-up
Npc8b c8_b c8 vdd vdd pmos_rvt l=20n nfin=1 ; minimum, static load
Nnc8b c8_b c8 vss vss nmos_rvt l=20n nfin=1 ; minimum, static load
Npc8t c8_t c8_b vdd vdd pmos_rvt l=20n nfin=1 ; minimum, a slow edge on the switch gates is harmless
Nnc8t c8_t c8_b vss vss nmos_rvt l=20n nfin=1 ; as the pull-up
Npdb d_b d vdd vdd pmos_rvt l=20n nfin=1 ; as c0's, so the dither's edge reaches its switches as an LSB's does
Nndb d_b d vss vss nmos_rvt l=20n nfin=1 ; as c0's
Npdt d_t d_b vdd vdd pmos_rvt l=20n nfin=1 ; as c0's
Nndt d_t d_b vss vss nmos_rvt l=20n nfin=1 ; as c0's
Npg0b g0_b g0 vdd vdd pmos_rvt l=20n nfin=1 ; minimum, static load
Nng0b g0_b g0 vss vss nmos_rvt l=20n nfin=1 ; minimum, static load
Npg0t g0_t g0_b vdd vdd pmos_rvt l=20n nfin=1 ; minimum, a slow edge on the switch gates is harmless
Nng0t g0_t g0_b vss vss nmos_rvt l=20n nfin=1 ; as the pull-up
Npg1b g1_b g1 vdd vdd pmos_rvt l=20n nfin=1 ; minimum, static load
Nng1b g1_b g1 vss vss nmos_rvt l=20n nfin=1 ; minimum, static load
Npg1t g1_t g1_b vdd vdd pmos_rvt l=20n nfin=1 ; minimum, a slow edge on the switch gates is harmless
Nng1t g1_t g1_b vss vss nmos_rvt l=20n nfin=1 ; as the pull-up
Npk1b k1_b k1 vdd vdd pmos_rvt l=20n nfin=1 ; minimum, static load
Nnk1b k1_b k1 vss vss nmos_rvt l=20n nfin=1 ; minimum, static load
Npk1t k1_t k1_b vdd vdd pmos_rvt l=20n nfin=1 ; minimum, a slow edge on the switch gates is harmless
Nnk1t k1_t k1_b vss vss nmos_rvt l=20n nfin=1 ; as the pull-up
Npk0b k0_b k0 vdd vdd pmos_rvt l=20n nfin=1 ; minimum, static load
Nnk0b k0_b k0 vss vss nmos_rvt l=20n nfin=1 ; minimum, static load
Npk0t k0_t k0_b vdd vdd pmos_rvt l=20n nfin=1 ; minimum, a slow edge on the switch gates is harmless
Nnk0t k0_t k0_b vss vss nmos_rvt l=20n nfin=1 ; as the pull-up

* coarse decode: at least 1, 2, 3
Nor1p t1x k0_t vdd vdd pmos_rvt l=20n nfin=1
Nor2p t1n k1_t t1x vdd pmos_rvt l=20n nfin=1
Nor1n t1n k0_t vss vss nmos_rvt l=20n nfin=1
Nor2n t1n k1_t vss vss nmos_rvt l=20n nfin=1
Nt1p t1 t1n vdd vdd pmos_rvt l=20n nfin=1
Nt1n t1 t1n vss vss nmos_rvt l=20n nfin=1
Nand1p t3n k0_t vdd vdd pmos_rvt l=20n nfin=1
Nand2p t3n k1_t vdd vdd pmos_rvt l=20n nfin=1
Nand1n t3n k0_t t3x vss nmos_rvt l=20n nfin=1
Nand2n t3x k1_t vss vss nmos_rvt l=20n nfin=1
Nt3p t3 t3n vdd vdd pmos_rvt l=20n nfin=1
Nt3n t3 t3n vss vss nmos_rvt l=20n nfin=1

* ictl diode, fewer fins at a higher coarse code so the ring headers carry more
Ndio ictl ictl vdd vdd pmos_rvt l=20n nfin=7 ; 60/7 of the total current in each ring header at step 3, the top band at 8.3 GHz and more
Nsga ya ictl vdd vdd pmos_rvt l=20n nfin=6 ; on below step 3, 13 fins put step 2 one band step under step 3
Nswa ictl t3 ya vdd pmos_rvt l=20n nfin=4 ; drop of a few mV at 80 uA
Nsgb yb ictl vdd vdd pmos_rvt l=20n nfin=7 ; on below step 2, 20 fins in all
Nswb ictl k1_t yb vdd pmos_rvt l=20n nfin=4 ; as Nswa
Nsgc yc ictl vdd vdd pmos_rvt l=20n nfin=10 ; on at step 0, 30 fins in all, the bottom band near 1.9 GHz at tt; with 31, bands 7 and 8 overlapped by only 10.6 % at ff, -40 C
Nswc ictl t1 yc vdd pmos_rvt l=20n nfin=4 ; as Nswa
Cdec ictl vdd {200f*cs} ; holds ictl against the headers' gate kicks, pole near 1 GHz

* reference and fixed current
Nref iref iref vss vss nmos_rvt l=20n nfin=8 ; 0.5 uA a fin from the 4 uA of bias
Nbase ictl iref vss vss nmos_rvt l=20n nfin=136 ; 68 uA, the ring current at code 0

* gain: the DAC reference in steps of a fifth of its g = 1 value
Ngf pdac iref vss vss nmos_rvt l=20n nfin=4 ; 4 units of 0.5 uA
Ng0 yg0 iref vss vss nmos_rvt l=20n nfin=1 ; 1 unit
Nsg0 pdac g0_t yg0 vss nmos_rvt l=20n nfin=1 ; sized with its leg
Ng1 yg1 iref vss vss nmos_rvt l=20n nfin=2 ; 2 units
Nsg1 pdac g1_t yg1 vss nmos_rvt l=20n nfin=2 ; sized with its leg
* the upper coarse steps get more DAC current, because the ring's frequency follows its current less there
Ngk2 yg2 iref vss vss nmos_rvt l=20n nfin=1 ; 1 unit from step 2, the DAC range matches step 1's
Nsgk2 pdac k1_t yg2 vss nmos_rvt l=20n nfin=1 ; sized with its leg
Ngk3 yg3 iref vss vss nmos_rvt l=20n nfin=6 ; 6 more at step 3, so band 24 at code 511 stays above band 23
Nsgk3 pdac t3 yg3 vss nmos_rvt l=20n nfin=6 ; sized with its leg
Npd pdac pdac vdd vdd pmos_rvt l=20n nfin=4 ; 0.6 uA a fin, out of deep subthreshold
Npm ndac pdac vdd vdd pmos_rvt l=20n nfin=4 ; 1:1 copy
Nnd ndac ndac vss vss nmos_rvt l=20n nfin=104 ; 24 nA a fin, 511 legs' worth (512 with the dither) is 12 uA, about 18 % of the code-0 current at g = 1

* fine DAC: binary legs steered to ictl or to a dump diode near the ictl level, switches scaled with their legs
Ndump dump dump vdd vdd pmos_rvt l=20n nfin=4 ; keeps the idle legs' drains near ictl, so a leg's current does not step when it is switched
Nm0 y0 ndac vss vss nmos_rvt l=20n nfin=1 ; weight 1
Non0 ictl c0_t y0 vss nmos_rvt l=20n nfin=1 ; as its leg, same drain voltage a fin
Noff0 dump c0_b y0 vss nmos_rvt l=20n nfin=1 ; as its leg
* The sigma-delta bit gets a leg of its own, so it never switches a binary carry.
Nmd yd ndac vss vss nmos_rvt l=20n nfin=1 ; weight 1, the LSB leg's copy
Nond ictl d_t yd vss nmos_rvt l=20n nfin=1 ; as Non0
Noffd dump d_b yd vss nmos_rvt l=20n nfin=1 ; as Noff0
Nm1 y1 ndac vss vss nmos_rvt l=20n nfin=2 ; weight 2
Non1 ictl c1_t y1 vss nmos_rvt l=20n nfin=2 ; as its leg, same drain voltage a fin
Noff1 dump c1_b y1 vss nmos_rvt l=20n nfin=2 ; as its leg
Nm2 y2 ndac vss vss nmos_rvt l=20n nfin=4 ; weight 4
Non2 ictl c2_t y2 vss nmos_rvt l=20n nfin=4 ; as its leg, same drain voltage a fin
Noff2 dump c2_b y2 vss nmos_rvt l=20n nfin=4 ; as its leg
Nm3 y3 ndac vss vss nmos_rvt l=20n nfin=8 ; weight 8
Non3 ictl c3_t y3 vss nmos_rvt l=20n nfin=8 ; as its leg, same drain voltage a fin
Noff3 dump c3_b y3 vss nmos_rvt l=20n nfin=8 ; as its leg
Nm4 y4 ndac vss vss nmos_rvt l=20n nfin=16 ; weight 16
Non4 ictl c4_t y4 vss nmos_rvt l=20n nfin=16 ; as its leg, same drain voltage a fin
Noff4 dump c4_b y4 vss nmos_rvt l=20n nfin=16 ; as its leg
Nm5 y5 ndac vss vss nmos_rvt l=20n nfin=32 ; weight 32
Non5 ictl c5_t y5 vss nmos_rvt l=20n nfin=32 ; as its leg, same drain voltage a fin
Noff5 dump c5_b y5 vss nmos_rvt l=20n nfin=32 ; as its leg
Nm6 y6 ndac vss vss nmos_rvt l=20n nfin=64 ; weight 64
Non6 ictl c6_t y6 vss nmos_rvt l=20n nfin=64 ; as its leg, same drain voltage a fin
Noff6 dump c6_b y6 vss nmos_rvt l=20n nfin=64 ; as its leg
Nm7 y7 ndac vss vss nmos_rvt l=20n nfin=128 ; weight 128
Non7 ictl c7_t y7 vss nmos_rvt l=20n nfin=128 ; as its leg, same drain voltage a fin
Noff7 dump c7_b y7 vss nmos_rvt l=20n nfin=128 ; as its leg
Nm8 y8 ndac vss vss nmos_rvt l=20n nfin=256 ; weight 256
Non8 ictl c8_t y8 vss nmos_rvt l=20n nfin=256 ; as its leg, same drain voltage a fin
Noff8 dump c8_b y8 vss nmos_rvt l=20n nfin=256 ; as its leg

* wire loads
Cw_c0_b c0_b vss {cw}
Cw_c1_b c1_b vss {cw}
Cw_c2_b c2_b vss {cw}
Cw_c3_b c3_b vss {cw}
Cw_c4_b c4_b vss {cw}
Cw_c5_b c5_b vss {cw}
Cw_c6_b c6_b vss {cw}
Cw_c7_b c7_b vss {cw}
Cw_c8_b c8_b vss {cw}
Cw_d_b d_b vss {cw}
Cw_c0_t c0_t vss {cw}
Cw_c1_t c1_t vss {cw}
Cw_c2_t c2_t vss {cw}
Cw_c3_t c3_t vss {cw}
Cw_c4_t c4_t vss {cw}
Cw_c5_t c5_t vss {cw}
Cw_c6_t c6_t vss {cw}
Cw_c7_t c7_t vss {cw}
Cw_c8_t c8_t vss {cw}
Cw_d_t d_t vss {cw}
Cw_y0 y0 vss {cw}
Cw_y1 y1 vss {cw}
Cw_y2 y2 vss {cw}
Cw_y3 y3 vss {cw}
Cw_y4 y4 vss {cw}
Cw_y5 y5 vss {cw}
Cw_y6 y6 vss {cw}
Cw_y7 y7 vss {cw}
Cw_y8 y8 vss {cw}
Cw_yd yd vss {cw}
Cw_g0_b g0_b vss {cw}
Cw_g0_t g0_t vss {cw}
Cw_g1_b g1_b vss {cw}
Cw_g1_t g1_t vss {cw}
Cw_k0_b k0_b vss {cw}
Cw_k0_t k0_t vss {cw}
Cw_k1_b k1_b vss {cw}
Cw_k1_t k1_t vss {cw}
Cw_t1n t1n vss {cw}
Cw_t1x t1x vss {cw}
Cw_t1 t1 vss {cw}
Cw_t3n t3n vss {cw}
Cw_t3x t3x vss {cw}
Cw_t3 t3 vss {cw}
Cw_ya ya vss {cw}
Cw_yb yb vss {cw}
Cw_yc yc vss {cw}
Cw_yg0 yg0 vss {cw}
Cw_yg1 yg1 vss {cw}
Cw_yg2 yg2 vss {cw}
Cw_yg3 yg3 vss {cw}
Cw_pdac pdac vss {cw}
Cw_ndac ndac vss {cw}
Cw_dump dump vss {cw}
.ends idac
