.subckt thr_comparator avdd avss vcore vpk vth above ibias

* bias mirror, 2 uA in
xnb ibias ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.2 uA/um, gm/ID 15
xnt tail ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half of xnb, 1 uA tail

* input pair
xn1 a vpk tail avss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.0125 uA/um, gm/ID 18, 160 um2 for 1 mV of pair offset
xn2 b vth tail avss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to xn1

* loads, diodes with a cross-coupled pair for hysteresis
* The cross pair is 2.5 % stronger than the diodes, so the stage latches with about 1.3 mV
* of hysteresis on a slow input. The latch delay roughly doubles that on a 0.1 mV/us ramp.
xp3 a a avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.2 uA/um when latched, 20 um2 for matching
xp4 b b avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to xp3
xp5 a b avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=5.125 l=4 ad=1.49 as=1.49 pd=10.83 ps=10.83 $ 1.025 of xp3 sets the hysteresis
xp6 b a avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=5.125 l=4 ad=1.49 as=1.49 pd=10.83 ps=10.83 $ matched to xp5

* single-ended output stage, 2 uA
xp7 out a avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.6 times xp3 at the same L, 0.9 uA
xp8 m b avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xp7
xn9 m m avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA/um
xn10 out m avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xn9

* inverter on avdd
xn11 outb out avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=1 limits the crowbar current of a slow input
xp11 outb out avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=1 limits the crowbar current of a slow input

* down to vcore
* The pfet source sits on vcore while its gate swings to avdd, which the 5 V oxide allows.
xn12 above outb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives one kit buffer
xp12 above outb vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for 1.62 V of gate drive at ss, -40 C

* wire load
cw1 tail avss 5f
cw2 a avss 5f
cw3 b avss 5f
cw4 out avss 5f
cw5 m avss 3f
cw6 outb avss 3f
cw7 above avss 5f
cw8 ibias avss 10f
.ends thr_comparator
