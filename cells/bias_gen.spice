.subckt bias_gen avdd avss ib_amp ib_cmp ib_pk ib_thr

* core, nmos ratio 1:4 with the resistor in the wide leg
xn1 vn vn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.4 uA/um, gm/ID 13
xn2 vp vn vr avss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=4 ad=2.9 as=2.9 pd=14.32 ps=14.32 $ four times xn1
xr1 vr avss avss sky130_fd_pr__res_high_po w=0.69 l=68 $ 32.5 kohm, 2 uA at tt (dVgs 65 mV)

xp1 vn vp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA/um, L=4 for output resistance
xp2 vp vp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xp1

* outputs, 2 uA each
xpa ib_amp vp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xp1
xpc ib_cmp vp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xp1
xpk ib_pk vp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xp1
xpt ib_thr vp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xp1

* start-up
* The pull-up draws under 1 uA, well below what xs2 sinks once the core runs, so st then sits
* within tens of mV of avss and xs3 is off. Removing xs3 stops the start on a 100 us ramp.
xs1a st avss sa avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, two in series
xs1b sa avss avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ upper half of the pull-up
xs2 st vn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of xn1, holds st low when running
xs3 vp st avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vp down while the core is off

* wire load
cw1 vn avss 5f
cw2 vp avss 10f
cw3 vr avss 2f
cw4 st avss 2f
cw5 sa avss 1f
.ends bias_gen
