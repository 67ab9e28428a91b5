.subckt pwm_comparator a b
xn a b b b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends pwm_comparator
