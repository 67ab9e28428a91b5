.subckt draseg a b
xlevel1 a b level
xlevel2 a b level
xbank1 a b decap
xbank2 a b decap
xbuf a b b a a y sky130_fd_sc_hd__buf_2
cwire a b 1p
.ends draseg

.subckt level a b
xdrawn a b pwm_comparator
xn a b b b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 m=2 $ 40 um2, 200 with its allowance
xr a b sky130_fd_pr__res_high_po w=1 l=10 $ 10 um2, 20 with its allowance
xc a b sky130_fd_pr__cap_mim_m3_1 w=10
+ l=20 $ 200 um2, 220 with its allowance
.ends level
