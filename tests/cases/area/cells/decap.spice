.subckt decap top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 900 um2, 990 with its allowance
xc2 bottom top sky130_fd_pr__cap_mim_m3_2 w=30 l=30 $ the same, stacked
xm1 bottom top bottom bottom sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 $ 400 um2, 560 with its allowance
.ends decap
