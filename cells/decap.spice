.subckt decap top bottom

* plates, stacked in one bank of 99 by 99 um
* met3 and met5 are the bottom rail and met4 the top rail, so the two MIMs sit in parallel
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=93.9 l=93.9 $ 17.6 pF; 93.9 um leaves the bottom-plate pickup and spacing inside the bank
xc2 bottom top sky130_fd_pr__cap_mim_m3_2 w=93.9 l=93.9 $ 17.6 pF on met4 to met5, over the first

* lossy bank under the plates
* The gate capacitance reaches the rail through its own resistor, which damps the ring of the package
* pins against the plates. The channel adds resistance in silicon that the kit's model leaves out.
xm1 bottom damp bottom bottom sky130_fd_pr__nfet_g5v0d10v5 w=336 l=20 nf=16 ad=48.72 as=54.81 pd=340.64 ps=383.22 $ 19.0 pF in inversion; 16 fingers of 21 by 20 um fill the bank, thick oxide for 3.6 V
xr1 top damp sky130_fd_pr__res_generic_po w=30 l=5 $ 8 ohm; seven banks give 1.1 ohm, about half of sqrt(L/C) for the pvdd banks on two pins each way

.ends decap
