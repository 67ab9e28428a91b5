.subckt ref_ladder avdd avss vcm vth tap1 tap0 trim2 trim1 trim0

* lower half, avss to vcm, built from the same pieces as the upper half so that head
* resistance and its corner spread cancel at vcm
xrlo1 avss lo1 avss sky130_fd_pr__res_high_po w=2 l=167.05 $ 57 steps
xrlo2 lo1 lo2 avss sky130_fd_pr__res_high_po w=2 l=167.05 $ 57 steps
xrlo3 lo2 lo3 avss sky130_fd_pr__res_high_po w=2 l=167.05 $ 57 steps
xrlo4 lo3 lo4 avss sky130_fd_pr__res_high_po w=2 l=167.05 $ 57 steps
xrlo5 lo4 lo5 avss sky130_fd_pr__res_high_po w=2 l=167.05 $ 57 steps
xrlo6 lo5 lo6 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ 1 step
xrlo7 lo6 lo7 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ 1 step
xrlo8 lo7 lo8 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ 1 step
xrlo9 lo8 lo9 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ 1 step
xrlo10 lo9 lo10 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ 1 step
xrlo11 lo10 lo11 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ 1 step
xrlo12 lo11 lo12 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ 1 step
xrlo13 lo12 lo13 avss sky130_fd_pr__res_high_po w=2 l=25.34 $ 9 steps
xrlo14 lo13 lo14 avss sky130_fd_pr__res_high_po w=2 l=25.34 $ 9 steps
xrlo15 lo14 lo15 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ 1 step
xrlo16 lo15 lo16 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ 1 step
xrlo17 lo16 lo17 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ 1 step
xrlo18 lo17 lo18 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ 1 step
xrlo19 lo18 lo19 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ 1 step
xrlo20 lo19 lo20 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ 1 step
xrlo21 lo20 lo21 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ 1 step
xrlo22 lo21 lo22 avss sky130_fd_pr__res_high_po w=2 l=31.24 $ 11 steps
xrlo23 lo22 lo23 avss sky130_fd_pr__res_high_po w=2 l=34.19 $ 12 steps
xrlo24 lo23 lo24 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ 1 step
xrlo25 lo24 lo25 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ 1 step
xrlo26 lo25 lo26 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ 1 step
xrlo27 lo26 lo27 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ 1 step
xrlo28 lo27 lo28 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ 1 step
xrlo29 lo28 lo29 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ 1 step
xrlo30 lo29 lo30 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ 1 step
xrlo31 lo30 lo31 avss sky130_fd_pr__res_high_po w=2 l=22.38 $ 8 steps
xrlo32 lo31 lo32 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ 1 step
xrlo33 lo32 lo33 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ 1 step
xrlo34 lo33 lo34 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ 1 step
xrlo35 lo34 lo35 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ 1 step
xrlo36 lo35 lo36 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ 1 step
xrlo37 lo36 lo37 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ 1 step
xrlo38 lo37 lo38 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ 1 step
xrlo39 lo38 lo39 avss sky130_fd_pr__res_high_po w=2 l=48.96 $ 17 steps
xrlo40 lo39 lo40 avss sky130_fd_pr__res_high_po w=2 l=48.96 $ 17 steps
xrlo41 lo40 vcm avss sky130_fd_pr__res_high_po w=2 l=48.96 $ 17 steps

* threshold section, one unit per 4 mV step at 3.3 V
xrg1 vcm d2_gap1 avss sky130_fd_pr__res_high_po w=2 l=48.96 $ 480 ohm a step, 17 steps
xrg2 d2_gap1 d2_gap2 avss sky130_fd_pr__res_high_po w=2 l=48.96 $ 480 ohm a step, 17 steps
xrg3 d2_gap2 d2_0 avss sky130_fd_pr__res_high_po w=2 l=48.96 $ 480 ohm a step, 17 steps
xrd2_0 d2_0 d2_1 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ one 480 ohm step
xrd2_1 d2_1 d2_2 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ one 480 ohm step
xrd2_2 d2_2 d2_3 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ one 480 ohm step
xrd2_3 d2_3 d2_4 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ one 480 ohm step
xrd2_4 d2_4 d2_5 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ one 480 ohm step
xrd2_5 d2_5 d2_6 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ one 480 ohm step
xrd2_6 d2_6 d2_7 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ one 480 ohm step
xrg4 d2_7 u1_0 avss sky130_fd_pr__res_high_po w=2 l=22.38 $ 480 ohm a step, 8 steps
xru1_0 u1_0 u1_1 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ one 480 ohm step
xru1_1 u1_1 u1_2 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ one 480 ohm step
xru1_2 u1_2 u1_3 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ one 480 ohm step
xru1_3 u1_3 u1_4 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ one 480 ohm step
xru1_4 u1_4 u1_5 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ one 480 ohm step
xru1_5 u1_5 u1_6 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ one 480 ohm step
xru1_6 u1_6 u1_7 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ one 480 ohm step
xrg5 u1_7 d3_gap1 avss sky130_fd_pr__res_high_po w=2 l=34.19 $ 480 ohm a step, 12 steps
xrg6 d3_gap1 d3_0 avss sky130_fd_pr__res_high_po w=2 l=31.24 $ 480 ohm a step, 11 steps
xrd3_0 d3_0 d3_1 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ one 480 ohm step
xrd3_1 d3_1 d3_2 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ one 480 ohm step
xrd3_2 d3_2 d3_3 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ one 480 ohm step
xrd3_3 d3_3 d3_4 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ one 480 ohm step
xrd3_4 d3_4 d3_5 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ one 480 ohm step
xrd3_5 d3_5 d3_6 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ one 480 ohm step
xrd3_6 d3_6 d3_7 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ one 480 ohm step
xrg7 d3_7 u2_gap1 avss sky130_fd_pr__res_high_po w=2 l=25.34 $ 480 ohm a step, 9 steps
xrg8 u2_gap1 u2_0 avss sky130_fd_pr__res_high_po w=2 l=25.34 $ 480 ohm a step, 9 steps
xru2_0 u2_0 u2_1 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ one 480 ohm step
xru2_1 u2_1 u2_2 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ one 480 ohm step
xru2_2 u2_2 u2_3 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ one 480 ohm step
xru2_3 u2_3 u2_4 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ one 480 ohm step
xru2_4 u2_4 u2_5 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ one 480 ohm step
xru2_5 u2_5 u2_6 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ one 480 ohm step
xru2_6 u2_6 u2_7 avss sky130_fd_pr__res_high_po w=2 l=1.72 $ one 480 ohm step

* upper part to avdd, 285 steps
xrhi1 u2_7 hi1 avss sky130_fd_pr__res_high_po w=2 l=167.05 $ 480 ohm a step, 57 steps
xrhi2 hi1 hi2 avss sky130_fd_pr__res_high_po w=2 l=167.05 $ 480 ohm a step, 57 steps
xrhi3 hi2 hi3 avss sky130_fd_pr__res_high_po w=2 l=167.05 $ 480 ohm a step, 57 steps
xrhi4 hi3 hi4 avss sky130_fd_pr__res_high_po w=2 l=167.05 $ 480 ohm a step, 57 steps
xrhi5 hi4 avdd avss sky130_fd_pr__res_high_po w=2 l=167.05 $ 480 ohm a step, 57 steps

* Every tap sees only gates, so the pass gates are minimum size. Each is a lone pfet, because every
* tap lies at least 1.68 V above avss at 3.0 V, where the pfet conducts with its gate at avss.
* d2 trim select
xpd2_a0 d2_0 trim0 d2_p0 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpd2_a1 d2_1 trim0_b d2_p0 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpd2_a2 d2_2 trim0 d2_p1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpd2_a3 d2_3 trim0_b d2_p1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpd2_a4 d2_4 trim0 d2_p2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpd2_a5 d2_5 trim0_b d2_p2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpd2_a6 d2_6 trim0 d2_p3 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpd2_a7 d2_7 trim0_b d2_p3 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpd2_b0 d2_p0 trim1 d2_q0 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpd2_b1 d2_p1 trim1_b d2_q0 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpd2_b2 d2_p2 trim1 d2_q1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpd2_b3 d2_p3 trim1_b d2_q1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpd2_c0 d2_q0 trim2_b d2_sel avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpd2_c1 d2_q1 trim2 d2_sel avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current

* u1 trim select
xpu1_a0 u1_0 trim0 u1_p0 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpu1_a1 u1_1 trim0_b u1_p0 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpu1_a2 u1_2 trim0 u1_p1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpu1_a3 u1_3 trim0_b u1_p1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpu1_a4 u1_4 trim0 u1_p2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpu1_a5 u1_5 trim0_b u1_p2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpu1_a6 u1_6 trim0 u1_p3 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpu1_a7 u1_7 trim0_b u1_p3 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpu1_b0 u1_p0 trim1 u1_q0 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpu1_b1 u1_p1 trim1_b u1_q0 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpu1_b2 u1_p2 trim1 u1_q1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpu1_b3 u1_p3 trim1_b u1_q1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpu1_c0 u1_q0 trim2_b u1_sel avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpu1_c1 u1_q1 trim2 u1_sel avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current

* d3 trim select
xpd3_a0 d3_0 trim0 d3_p0 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpd3_a1 d3_1 trim0_b d3_p0 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpd3_a2 d3_2 trim0 d3_p1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpd3_a3 d3_3 trim0_b d3_p1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpd3_a4 d3_4 trim0 d3_p2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpd3_a5 d3_5 trim0_b d3_p2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpd3_a6 d3_6 trim0 d3_p3 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpd3_a7 d3_7 trim0_b d3_p3 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpd3_b0 d3_p0 trim1 d3_q0 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpd3_b1 d3_p1 trim1_b d3_q0 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpd3_b2 d3_p2 trim1 d3_q1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpd3_b3 d3_p3 trim1_b d3_q1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpd3_c0 d3_q0 trim2_b d3_sel avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpd3_c1 d3_q1 trim2 d3_sel avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current

* u2 trim select
xpu2_a0 u2_0 trim0 u2_p0 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpu2_a1 u2_1 trim0_b u2_p0 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpu2_a2 u2_2 trim0 u2_p1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpu2_a3 u2_3 trim0_b u2_p1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpu2_a4 u2_4 trim0 u2_p2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpu2_a5 u2_5 trim0_b u2_p2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpu2_a6 u2_6 trim0 u2_p3 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpu2_a7 u2_7 trim0_b u2_p3 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpu2_b0 u2_p0 trim1 u2_q0 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpu2_b1 u2_p1 trim1_b u2_q0 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpu2_b2 u2_p2 trim1 u2_q1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpu2_b3 u2_p3 trim1_b u2_q1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpu2_c0 u2_q0 trim2_b u2_sel avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xpu2_c1 u2_q1 trim2 u2_sel avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current

* threshold select
xps_d2 d2_sel tap0 lower avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xps_u1 u1_sel tap0_b lower avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xps_d3 d3_sel tap0 upper avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xps_u2 u2_sel tap0_b upper avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xps_lo lower tap1 vth avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current
xps_hi upper tap1_b vth avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, no dc current

* control inverters
xni_tap1 tap1_b tap1 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives gates only
xpi_tap1 tap1_b tap1 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, drives gates only
xni_tap0 tap0_b tap0 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives gates only
xpi_tap0 tap0_b tap0 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, drives gates only
xni_trim2 trim2_b trim2 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives gates only
xpi_trim2 trim2_b trim2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, drives gates only
xni_trim1 trim1_b trim1 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives gates only
xpi_trim1 trim1_b trim1 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, drives gates only
xni_trim0 trim0_b trim0 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives gates only
xpi_trim0 trim0_b trim0 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, drives gates only

* wire load
cw1 vcm avss 20f
cw2 vth avss 10f
cw3 lower avss 5f
cw4 upper avss 5f
cw5 d2_sel avss 3f
cw6 u1_sel avss 3f
cw7 d3_sel avss 3f
cw8 u2_sel avss 3f
cw9 trim0_b avss 10f
cw10 trim1_b avss 10f
cw11 trim2_b avss 5f
cw12 tap0_b avss 3f
cw13 tap1_b avss 2f
.ends ref_ladder
