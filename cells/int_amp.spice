.subckt int_amp avdd avss inp inn out ibias

* bias mirror, 2 uA in
xnb ibias ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA/um, gm/ID 12
xnt tail ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16 $ 5x xnb, 10 uA

* input pair and mirror load
xn1 d1 inn tail avss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 200 um2 for the loop offset, near weak inversion, gm/ID about 20
xn2 d2 inp tail avss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ matched to xn1
xp1 d1 d1 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ strong inversion, so its mismatch is divided by gm_p/gm_n of about 0.2
xp2 d2 d1 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to xp1

* output stage, 28 uA
xp3 out d2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=28 l=4 nf=4 ad=2.03 as=2.03 pd=15.16 ps=15.16 $ 5.6x xp1 at equal density, gm about 100 uS
xn3 out ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=56 l=2 nf=4 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ 14x xnb

* miller compensation
xcc d2 cz sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 $ 1.5 pF, unity gain 8 MHz in the integrator; 0.85 pF left 42 deg with the larger pair
xrz cz out avss sky130_fd_pr__res_high_po w=0.69 l=32 $ 16 kohm, above 1/gm of xp3, so the zero moves to the left half plane

* wire load
cw1 tail avss 5f
cw2 d1 avss 5f
cw3 d2 avss 10f
cw4 out avss 20f
cw5 ibias avss 10f
.ends int_amp
