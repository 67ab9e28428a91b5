.subckt peak_detector avdd avss in vcm vpk ibias

* bias mirror, 2 uA in
xnb ibias ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16 $ 0.1 uA/um, weak inversion, L=4 to match the bleed
xnt tail ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16 $ copy of xnb, 2 uA tail

* input pair, mirror diode on the vpk side so gate falls when in rises
xn1 gate in tail avss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.025 uA/um, gm/ID 18, 160 um2 for 1 mV of pair offset
xn2 dm vpk tail avss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to xn1
xp1 dm dm avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.06 uA/um, gm/ID 11, 128 um2 for matching
xp2 gate dm avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to xp1

* charge device and hold capacitor
xpc vpk gate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 1 uA of charge current, small gate for fast turn-off
xch vpk avss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF

* bleed
* The bleed is a constant 0.9 nA (90 V/s on 10 pF at tt), taken from the bias diode by a
* 1/2260 ratio in ten long devices in series. The held level falls linearly and the amplifier
* stops it at the input's own mid-rail level once the input is quiet. The rate follows the
* bias current, about 4 to 1 over the corners, so it is set for at most 5 % droop at ff_hot.
xnk1 vpk ibias k1 avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of 10, W/L 1/452
xnk2 k1 ibias k2 avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of 10
xnk3 k2 ibias k3 avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of 10
xnk4 k3 ibias k4 avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of 10
xnk5 k4 ibias k5 avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of 10
xnk6 k5 ibias k6 avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of 10
xnk7 k6 ibias k7 avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of 10
xnk8 k7 ibias k8 avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of 10
xnk9 k8 ibias k9 avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of 10
xnk10 k9 ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of 10

* wire load
cw1 tail avss 5f
cw2 dm avss 5f
cw3 gate avss 5f
cw4 vpk avss 20f
cw5 ibias avss 10f
cw6 in avss 10f
cw7 vcm avss 2f
.ends peak_detector
