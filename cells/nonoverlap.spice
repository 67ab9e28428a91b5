.subckt nonoverlap_delay in out avdd avss
xdly_n out in avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak stage; L = 0.5 spreads least over corners
xdly_p out in avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ weak stage; L = 0.5 spreads least over corners
xload_n avss out avss avss sky130_fd_pr__nfet_g5v0d10v5 w=6.15 l=6.15 ad=1.78 as=1.78 pd=12.88 ps=12.88 $ sets the dead time; n and p hold the load over the swing
xload_p avdd out avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=6.15 l=6.15 ad=1.78 as=1.78 pd=12.88 ps=12.88 $ sets the dead time; n and p hold the load over the swing
.ends nonoverlap_delay

.subckt nonoverlap avdd avss in hi lo

* input inverter
xin_n in_b in avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xin_p in_b in avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ minimum

* latch: each nand waits for the other phase's delayed release
xset_n1 x in set_stack avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, one inverter of 1 um
xset_n2 set_stack y_late avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, one inverter of 1 um
xset_p1 x in avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ minimum
xset_p2 x y_late avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ minimum
xreset_n1 y in_b reset_stack avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, one inverter of 1 um
xreset_n2 reset_stack x_late avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, one inverter of 1 um
xreset_p1 y in_b avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ minimum
xreset_p2 y x_late avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ minimum

* x delay line, four loaded inverters
xx_stage1 x x_d1 avdd avss nonoverlap_delay
xx_stage2 x_d1 x_d2 avdd avss nonoverlap_delay
xx_stage3 x_d2 x_d3 avdd avss nonoverlap_delay
xx_stage4 x_d3 x_late avdd avss nonoverlap_delay

* y delay line, four loaded inverters
xy_stage1 y y_d1 avdd avss nonoverlap_delay
xy_stage2 y_d1 y_d2 avdd avss nonoverlap_delay
xy_stage3 y_d2 y_d3 avdd avss nonoverlap_delay
xy_stage4 y_d3 y_late avdd avss nonoverlap_delay

* phase outputs, each to three segment drivers
xhi_n hi x_late avss avss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fan-out about 6 with the wire
xhi_p hi x_late avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=0.5 ad=2.17 as=2.17 pd=15.58 ps=15.58 $ fan-out about 6 with the wire
xlo_n lo y_late avss avss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fan-out about 6 with the wire
xlo_p lo y_late avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=0.5 ad=2.17 as=2.17 pd=15.58 ps=15.58 $ fan-out about 6 with the wire

.ends nonoverlap
