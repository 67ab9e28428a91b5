.subckt integrator avdd avss in sw vcm vint ibias

xamp avdd avss vcm sum vint ibias int_amp
xpassives avss in sw sum vint vcm integrator_passives

.ends integrator

.subckt integrator_passives avss in sw sum vint vcm

* input and feedback resistors, 400 kohm each
xr1 in sum avss sky130_fd_pr__res_high_po w=0.69 l=846.4 $ 400 kohm input resistance, 472 ohm/um plus heads
xr2 sw sum avss sky130_fd_pr__res_high_po w=0.69 l=846.4 $ equal to xr1 for a gain of -1

* integrating capacitor, 10 pF
xc1 sum vint sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ 10 pF, 40 kHz unity gain with 400 kohm

* wire load, with the c1 bottom plate on vint
cw1 sum avss 30f
cw2 vint avss 150f
cw3 in avss 20f
cw4 sw avss 20f
cw5 vcm avss 10f
.ends integrator_passives
