.subckt seg_driver pvdd pvss hi lo en gp gn

* enable inverter
xen_n en_b en pvss pvss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xen_p en_b en pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ static, minimum

* high-side gate: nand(hi, en) and four inverters
xnand_n1 p0 hi stack pvss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, one inverter of 1 um
xnand_n2 stack en pvss pvss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, one inverter of 1 um
xnand_p1 p0 hi pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ light load on hi, fan-out of three segments
xnand_p2 p0 en pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ light load on hi, fan-out of three segments
xp1_n p1 p0 pvss pvss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.43 as=0.43 pd=3.58 ps=3.58 $ taper 4
xp1_p p1 p0 pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper 4
xp2_n p2 p1 pvss pvss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ taper 4
xp2_p p2 p1 pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ taper 4
xp3_n p3 p2 pvss pvss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=0.5 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16 $ taper 4
xp3_p p3 p2 pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 w=56 l=0.5 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74 $ taper 4
xp4_n gp p3 pvss pvss sky130_fd_pr__nfet_g5v0d10v5 w=88 l=0.5 nf=8 ad=12.76 as=15.95 pd=90.32 ps=112.9 $ fan-out 7 into about 4.6 pF, turns the high side on
xp4_p gp p3 pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 w=224 l=0.5 nf=16 ad=32.48 as=36.54 pd=228.64 ps=257.22 $ fan-out 7, turns the high side off

* low-side gate: nor(lo_b, en_b) and two inverters
xlo_n lo_b lo pvss pvss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the nor, fan-out 4
xlo_p lo_b lo pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ drives the nor, fan-out 4
xnor_n1 n0 lo_b pvss pvss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ parallel pair
xnor_n2 n0 en_b pvss pvss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ parallel pair
xnor_p1 n0 lo_b stack_nor pvdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stacked pair, one pfet of 3 um
xnor_p2 stack_nor en_b pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stacked pair, one pfet of 3 um
xn1_n n1 n0 pvss pvss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ taper 4
xn1_p n1 n0 pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ taper 4
xn2_n gn n1 pvss pvss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ fan-out 7 into about 1.6 pF, turns the low side off
xn2_p gn n1 pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ fan-out 7, turns the low side on

.ends seg_driver
