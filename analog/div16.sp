* div16: divide-by-16 TSPC Johnson counter with I/Q taps

.subckt div16 clk rst_n i q s0 s1 s2 s3 s4 s5 s6 s7 vdd vss

* feedback with self-correction
* We feed stage 0 with d0 = !s7 & (s0 | (!s4 & !s6)) instead of !s7. Legal states see no
* difference, and an illegal one (more than one run of ones) loses its stray run at stage 0,
* so any power-up state joins the 16-state cycle within 16 clocks.
Nfa_p1 fa_x s4 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, off the clock path
Nfa_p2 n46 s6 fa_x vdd pmos_rvt l=20n nfin=1 $ minimum, off the clock path
Nfa_n1 n46 s4 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nfa_n2 n46 s6 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nfb_p1 fb_x s0 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, off the clock path
Nfb_p2 m n46 fb_x vdd pmos_rvt l=20n nfin=1 $ minimum, off the clock path
Nfb_n1 m s0 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nfb_n2 m n46 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nfc_p1 fc_x s7 vdd vdd pmos_rvt l=20n nfin=2 $ doubled for the two-high stack
Nfc_p2 d0 m fc_x vdd pmos_rvt l=20n nfin=2 $ doubled for the two-high stack
Nfc_n1 d0 s7 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nfc_n2 d0 m vss vss nmos_rvt l=20n nfin=1 $ minimum

* stage 0
Np1_0 x0 d0 vdd vdd pmos_rvt l=20n nfin=1 $ minimum load on the previous stage
Np2_0 a0 clk x0 vdd pmos_rvt l=20n nfin=1 $ minimum clock load
Nn1_0 a0 d0 vss vss nmos_rvt l=20n nfin=1 $ minimum load on the previous stage
Np3_0 b0 clk vdd vdd pmos_rvt l=20n nfin=1 $ minimum, has half a clock to precharge
Nn2_0 b0 a0 y0 vss nmos_rvt l=20n nfin=1 $ minimum, 8 GHz at every corner
Nn3_0 y0 clk vss vss nmos_rvt l=20n nfin=1 $ minimum clock load
Np4_0 q0 b0 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives two inverters
Npr_0 q0 rst_n vdd vdd pmos_rvt l=20n nfin=1 $ minimum, reset is static
Nn4_0 q0 clk z0 vss nmos_rvt l=20n nfin=1 $ minimum clock load
Nn5_0 z0 b0 w0 vss nmos_rvt l=20n nfin=1 $ minimum, 8 GHz at every corner
Nn6_0 w0 rst_n vss vss nmos_rvt l=20n nfin=1 $ opens the pull-down during reset
Np5_0 s0 q0 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives one gate and the logic
Nn7_0 s0 q0 vss vss nmos_rvt l=20n nfin=1 $ minimum, drives one gate and the logic

* stage 1
Np1_1 x1 s0 vdd vdd pmos_rvt l=20n nfin=1 $ minimum load on the previous stage
Np2_1 a1 clk x1 vdd pmos_rvt l=20n nfin=1 $ minimum clock load
Nn1_1 a1 s0 vss vss nmos_rvt l=20n nfin=1 $ minimum load on the previous stage
Np3_1 b1 clk vdd vdd pmos_rvt l=20n nfin=1 $ minimum, has half a clock to precharge
Nn2_1 b1 a1 y1 vss nmos_rvt l=20n nfin=1 $ minimum, 8 GHz at every corner
Nn3_1 y1 clk vss vss nmos_rvt l=20n nfin=1 $ minimum clock load
Np4_1 q1 b1 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives two inverters
Npr_1 q1 rst_n vdd vdd pmos_rvt l=20n nfin=1 $ minimum, reset is static
Nn4_1 q1 clk z1 vss nmos_rvt l=20n nfin=1 $ minimum clock load
Nn5_1 z1 b1 w1 vss nmos_rvt l=20n nfin=1 $ minimum, 8 GHz at every corner
Nn6_1 w1 rst_n vss vss nmos_rvt l=20n nfin=1 $ opens the pull-down during reset
Np5_1 s1 q1 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives one gate and the logic
Nn7_1 s1 q1 vss vss nmos_rvt l=20n nfin=1 $ minimum, drives one gate and the logic

* stage 2
Np1_2 x2 s1 vdd vdd pmos_rvt l=20n nfin=1 $ minimum load on the previous stage
Np2_2 a2 clk x2 vdd pmos_rvt l=20n nfin=1 $ minimum clock load
Nn1_2 a2 s1 vss vss nmos_rvt l=20n nfin=1 $ minimum load on the previous stage
Np3_2 b2 clk vdd vdd pmos_rvt l=20n nfin=1 $ minimum, has half a clock to precharge
Nn2_2 b2 a2 y2 vss nmos_rvt l=20n nfin=1 $ minimum, 8 GHz at every corner
Nn3_2 y2 clk vss vss nmos_rvt l=20n nfin=1 $ minimum clock load
Np4_2 q2 b2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives two inverters
Npr_2 q2 rst_n vdd vdd pmos_rvt l=20n nfin=1 $ minimum, reset is static
Nn4_2 q2 clk z2 vss nmos_rvt l=20n nfin=1 $ minimum clock load
Nn5_2 z2 b2 w2 vss nmos_rvt l=20n nfin=1 $ minimum, 8 GHz at every corner
Nn6_2 w2 rst_n vss vss nmos_rvt l=20n nfin=1 $ opens the pull-down during reset
Np5_2 s2 q2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives one gate and the logic
Nn7_2 s2 q2 vss vss nmos_rvt l=20n nfin=1 $ minimum, drives one gate and the logic

* stage 3
Np1_3 x3 s2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum load on the previous stage
Np2_3 a3 clk x3 vdd pmos_rvt l=20n nfin=1 $ minimum clock load
Nn1_3 a3 s2 vss vss nmos_rvt l=20n nfin=1 $ minimum load on the previous stage
Np3_3 b3 clk vdd vdd pmos_rvt l=20n nfin=1 $ minimum, has half a clock to precharge
Nn2_3 b3 a3 y3 vss nmos_rvt l=20n nfin=1 $ minimum, 8 GHz at every corner
Nn3_3 y3 clk vss vss nmos_rvt l=20n nfin=1 $ minimum clock load
Np4_3 q3 b3 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives two inverters
Npr_3 q3 rst_n vdd vdd pmos_rvt l=20n nfin=1 $ minimum, reset is static
Nn4_3 q3 clk z3 vss nmos_rvt l=20n nfin=1 $ minimum clock load
Nn5_3 z3 b3 w3 vss nmos_rvt l=20n nfin=1 $ minimum, 8 GHz at every corner
Nn6_3 w3 rst_n vss vss nmos_rvt l=20n nfin=1 $ opens the pull-down during reset
Np5_3 s3 q3 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives one gate and the logic
Nn7_3 s3 q3 vss vss nmos_rvt l=20n nfin=1 $ minimum, drives one gate and the logic

* stage 4
Np1_4 x4 s3 vdd vdd pmos_rvt l=20n nfin=1 $ minimum load on the previous stage
Np2_4 a4 clk x4 vdd pmos_rvt l=20n nfin=1 $ minimum clock load
Nn1_4 a4 s3 vss vss nmos_rvt l=20n nfin=1 $ minimum load on the previous stage
Np3_4 b4 clk vdd vdd pmos_rvt l=20n nfin=1 $ minimum, has half a clock to precharge
Nn2_4 b4 a4 y4 vss nmos_rvt l=20n nfin=1 $ minimum, 8 GHz at every corner
Nn3_4 y4 clk vss vss nmos_rvt l=20n nfin=1 $ minimum clock load
Np4_4 q4 b4 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives two inverters
Npr_4 q4 rst_n vdd vdd pmos_rvt l=20n nfin=1 $ minimum, reset is static
Nn4_4 q4 clk z4 vss nmos_rvt l=20n nfin=1 $ minimum clock load
Nn5_4 z4 b4 w4 vss nmos_rvt l=20n nfin=1 $ minimum, 8 GHz at every corner
Nn6_4 w4 rst_n vss vss nmos_rvt l=20n nfin=1 $ opens the pull-down during reset
Np5_4 s4 q4 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives one gate and the logic
Nn7_4 s4 q4 vss vss nmos_rvt l=20n nfin=1 $ minimum, drives one gate and the logic

* stage 5
Np1_5 x5 s4 vdd vdd pmos_rvt l=20n nfin=1 $ minimum load on the previous stage
Np2_5 a5 clk x5 vdd pmos_rvt l=20n nfin=1 $ minimum clock load
Nn1_5 a5 s4 vss vss nmos_rvt l=20n nfin=1 $ minimum load on the previous stage
Np3_5 b5 clk vdd vdd pmos_rvt l=20n nfin=1 $ minimum, has half a clock to precharge
Nn2_5 b5 a5 y5 vss nmos_rvt l=20n nfin=1 $ minimum, 8 GHz at every corner
Nn3_5 y5 clk vss vss nmos_rvt l=20n nfin=1 $ minimum clock load
Np4_5 q5 b5 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives two inverters
Npr_5 q5 rst_n vdd vdd pmos_rvt l=20n nfin=1 $ minimum, reset is static
Nn4_5 q5 clk z5 vss nmos_rvt l=20n nfin=1 $ minimum clock load
Nn5_5 z5 b5 w5 vss nmos_rvt l=20n nfin=1 $ minimum, 8 GHz at every corner
Nn6_5 w5 rst_n vss vss nmos_rvt l=20n nfin=1 $ opens the pull-down during reset
Np5_5 s5 q5 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives one gate and the logic
Nn7_5 s5 q5 vss vss nmos_rvt l=20n nfin=1 $ minimum, drives one gate and the logic

* stage 6
Np1_6 x6 s5 vdd vdd pmos_rvt l=20n nfin=1 $ minimum load on the previous stage
Np2_6 a6 clk x6 vdd pmos_rvt l=20n nfin=1 $ minimum clock load
Nn1_6 a6 s5 vss vss nmos_rvt l=20n nfin=1 $ minimum load on the previous stage
Np3_6 b6 clk vdd vdd pmos_rvt l=20n nfin=1 $ minimum, has half a clock to precharge
Nn2_6 b6 a6 y6 vss nmos_rvt l=20n nfin=1 $ minimum, 8 GHz at every corner
Nn3_6 y6 clk vss vss nmos_rvt l=20n nfin=1 $ minimum clock load
Np4_6 q6 b6 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives two inverters
Npr_6 q6 rst_n vdd vdd pmos_rvt l=20n nfin=1 $ minimum, reset is static
Nn4_6 q6 clk z6 vss nmos_rvt l=20n nfin=1 $ minimum clock load
Nn5_6 z6 b6 w6 vss nmos_rvt l=20n nfin=1 $ minimum, 8 GHz at every corner
Nn6_6 w6 rst_n vss vss nmos_rvt l=20n nfin=1 $ opens the pull-down during reset
Np5_6 s6 q6 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives one gate and the logic
Nn7_6 s6 q6 vss vss nmos_rvt l=20n nfin=1 $ minimum, drives one gate and the logic

* stage 7
Np1_7 x7 s6 vdd vdd pmos_rvt l=20n nfin=1 $ minimum load on the previous stage
Np2_7 a7 clk x7 vdd pmos_rvt l=20n nfin=1 $ minimum clock load
Nn1_7 a7 s6 vss vss nmos_rvt l=20n nfin=1 $ minimum load on the previous stage
Np3_7 b7 clk vdd vdd pmos_rvt l=20n nfin=1 $ minimum, has half a clock to precharge
Nn2_7 b7 a7 y7 vss nmos_rvt l=20n nfin=1 $ minimum, 8 GHz at every corner
Nn3_7 y7 clk vss vss nmos_rvt l=20n nfin=1 $ minimum clock load
Np4_7 q7 b7 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives two inverters
Npr_7 q7 rst_n vdd vdd pmos_rvt l=20n nfin=1 $ minimum, reset is static
Nn4_7 q7 clk z7 vss nmos_rvt l=20n nfin=1 $ minimum clock load
Nn5_7 z7 b7 w7 vss nmos_rvt l=20n nfin=1 $ minimum, 8 GHz at every corner
Nn6_7 w7 rst_n vss vss nmos_rvt l=20n nfin=1 $ opens the pull-down during reset
Np5_7 s7 q7 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives one gate and the logic
Nn7_7 s7 q7 vss vss nmos_rvt l=20n nfin=1 $ minimum, drives one gate and the logic

* I and Q taps, taken from q0 and q4 so both see the same load
Npi i q0 vdd vdd pmos_rvt l=20n nfin=2 $ drives the 2+2 fin fwdrv input
Nni i q0 vss vss nmos_rvt l=20n nfin=2 $ as the pull-up
Npq q q4 vdd vdd pmos_rvt l=20n nfin=2 $ matched to i
Nnq q q4 vss vss nmos_rvt l=20n nfin=2 $ matched to i

* wire loads
Cw_fa_x fa_x vss {cw}
Cw_n46 n46 vss {cw}
Cw_fb_x fb_x vss {cw}
Cw_m m vss {cw}
Cw_fc_x fc_x vss {cw}
Cw_d0 d0 vss {cw}
Cw_x0 x0 vss {cw}
Cw_a0 a0 vss {cw}
Cw_y0 y0 vss {cw}
Cw_b0 b0 vss {cw}
Cw_q0 q0 vss {cw}
Cw_z0 z0 vss {cw}
Cw_w0 w0 vss {cw}
Cw_x1 x1 vss {cw}
Cw_a1 a1 vss {cw}
Cw_y1 y1 vss {cw}
Cw_b1 b1 vss {cw}
Cw_q1 q1 vss {cw}
Cw_z1 z1 vss {cw}
Cw_w1 w1 vss {cw}
Cw_x2 x2 vss {cw}
Cw_a2 a2 vss {cw}
Cw_y2 y2 vss {cw}
Cw_b2 b2 vss {cw}
Cw_q2 q2 vss {cw}
Cw_z2 z2 vss {cw}
Cw_w2 w2 vss {cw}
Cw_x3 x3 vss {cw}
Cw_a3 a3 vss {cw}
Cw_y3 y3 vss {cw}
Cw_b3 b3 vss {cw}
Cw_q3 q3 vss {cw}
Cw_z3 z3 vss {cw}
Cw_w3 w3 vss {cw}
Cw_x4 x4 vss {cw}
Cw_a4 a4 vss {cw}
Cw_y4 y4 vss {cw}
Cw_b4 b4 vss {cw}
Cw_q4 q4 vss {cw}
Cw_z4 z4 vss {cw}
Cw_w4 w4 vss {cw}
Cw_x5 x5 vss {cw}
Cw_a5 a5 vss {cw}
Cw_y5 y5 vss {cw}
Cw_b5 b5 vss {cw}
Cw_q5 q5 vss {cw}
Cw_z5 z5 vss {cw}
Cw_w5 w5 vss {cw}
Cw_x6 x6 vss {cw}
Cw_a6 a6 vss {cw}
Cw_y6 y6 vss {cw}
Cw_b6 b6 vss {cw}
Cw_q6 q6 vss {cw}
Cw_z6 z6 vss {cw}
Cw_w6 w6 vss {cw}
Cw_x7 x7 vss {cw}
Cw_a7 a7 vss {cw}
Cw_y7 y7 vss {cw}
Cw_b7 b7 vss {cw}
Cw_q7 q7 vss {cw}
Cw_z7 z7 vss {cw}
Cw_w7 w7 vss {cw}
.ends div16
