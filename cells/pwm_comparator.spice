.subckt pwm_comparator avdd avss inp inn out ibias

* bias mirror, 2 uA in
xnb ibias ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA/um, gm/ID 12
xnt tail ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16 $ 5x xnb, 10 uA

* input pair
xn1 da inp tail avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.5 uA/um, gm/ID 15
xn2 db inn tail avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xn1

* pmos loads, mirrored 1:3 to the output side
* Every mirror runs at L=1 because at L=0.5 the gain of about 30 misses the 33 mV overdrive
* that the carrier gives at the 0.46 vdd end of the crossing range.
xpa da da avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 uA/um, gm/ID 9.5, L=1 for output resistance
xpb db db avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to xpa
xpo oa da avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ 3x xpa, 15 uA pull-up
xpc dc db avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ 3x xpb, 15 uA into xnc

* nmos mirror, pull-down
xnc dc dc avss avss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2.5 uA/um, gm/ID 7
xno oa dc avss avss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to xnc, 15 uA pull-down

* output inverters
xi1n ob oa avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, light load on oa
xi1p ob oa avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ 2.5x n for mid-rail trip
xi2n out ob avss avss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout 3 from the first inverter
xi2p out ob avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=0.5 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ 2.5x n

.ends pwm_comparator
