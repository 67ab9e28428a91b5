.subckt power_switch pvdd pvss gp gn sw

* high side: 216 fingers of 10 um, drains shared in pairs
* 2160 um holds 4.8 ohm at ss, 3.0 V, 85 C with about 5 % to spare
xhigh sw gp pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 w=2160 l=0.5 nf=216 ad=313.2 as=316.1 pd=2222.6 ps=2243.2

* low side: 144 fingers of 5 um, drains shared in pairs
* 720 um holds 4.8 ohm at ss, 3.0 V, 85 C with about 5 % to spare
xlow sw gn pvss pvss sky130_fd_pr__nfet_g5v0d10v5 w=720 l=0.5 nf=144 ad=104.4 as=105.9 pd=761.8 ps=772.4

* plates over the array
* The array is wired in met1 and met2, so both MIM layers are drawn over it, right at the switches.
xc1 pvdd pvss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF; 80 um keeps the plates inside the array's 7200 um2
xc2 pvss pvdd sky130_fd_pr__cap_mim_m3_2 w=80 l=80 $ 12.8 pF on met4 to met5, over the first
.ends power_switch
