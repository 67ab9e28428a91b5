.subckt decap top bottom
* direct bank
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=158 l=158 $ 50 pF, drawn as an array of 30 um units over the power stage

* damped bank
* The series resistor matches the bank to the package pins, so the rail resonance near
* 130 MHz dies within a cycle instead of ringing for about 30 ns after every switch edge.
xc2 top damp sky130_fd_pr__cap_mim_m3_1 w=224 l=224 $ 100 pF, twice the direct bank
xr1 damp bottom sky130_fd_pr__res_generic_po w=20 l=10 $ 24 ohm; ten banks in parallel give 2.4 ohm, sqrt(L/C) of the power rail
.ends decap
