.subckt draseg pvdd pvss avdd avss vcore in carrier sw vcm clk rst_n mode1 mode0 trim2 trim1 trim0 seg2 seg1 seg0

* bias and references
xbias avdd avss ib_amp ib_cmp ib_pk ib_thr bias_gen
xref avdd avss vcm vth tap1_h tap0_h trim2_h trim1_h trim0_h ref_ladder

* modulator
* The integrator level is opened here so that the release cell reaches the summing node.
xint_amp avdd avss vcm sum vint ib_amp int_amp
xint avss in sw sum vint vcm integrator_passives
xcmp avdd avss vint carrier cmp ib_cmp pwm_comparator
xnov avdd avss cmp hi lo nonoverlap

* power stage
xseg1 pvdd pvss hi lo en0_g sw segment
xseg2 pvdd pvss hi lo en1_g sw segment
xseg3 pvdd pvss hi lo en2_g sw segment

* quiet start: stage held off and integrator held until the bias runs
xrel avdd avss ib_amp hi lo en2_h en1_h en0_h en2_g en1_g en0_g sum in vpk release

* level sensing
xpk avdd avss in vcm vpk ib_pk peak_detector
xthr avdd avss vcore vpk vth above ib_thr thr_comparator

* controller inputs through kit buffers on vcore
xbclk clk avss avss vcore vcore clk_b sky130_fd_sc_hd__buf_2
xbrst rst_n avss avss vcore vcore rst_b sky130_fd_sc_hd__buf_2
xbm1 mode1 avss avss vcore vcore mode1_b sky130_fd_sc_hd__buf_2
xbm0 mode0 avss avss vcore vcore mode0_b sky130_fd_sc_hd__buf_2
xbab above avss avss vcore vcore above_b sky130_fd_sc_hd__buf_2

* seg_ctrl in verilator; bridge thresholds at 35 and 65 % of vcore, delays near a kit flop's
aadc [clk_b rst_b mode1_b mode0_b above_b] [d_clk d_rst d_mode1 d_mode0 d_above] to_logic
actl [d_clk d_rst d_mode1 d_mode0 d_above] [d_tap1 d_tap0 d_en2 d_en1 d_en0] seg_ctrl_model
adac [d_tap1 d_tap0 d_en2 d_en1 d_en0] [tap1_a tap0_a en2_a en1_a en0_a] to_core
.model to_logic adc_bridge(in_low={0.35*vcore} in_high={0.65*vcore} rise_delay=50p fall_delay=50p)
.model seg_ctrl_model d_cosim simulation="$ROOT/build/cosim/seg_ctrl_cosim.so" delay=400p
.model to_core dac_bridge(out_low=0 out_high={vcore} out_undef={vcore/2} t_rise=200p t_fall=200p)

* controller outputs through kit buffers on vcore
xbt1 tap1_a avss avss vcore vcore tap1 sky130_fd_sc_hd__buf_2
xbt0 tap0_a avss avss vcore vcore tap0 sky130_fd_sc_hd__buf_2
xbe2 en2_a avss avss vcore vcore seg2 sky130_fd_sc_hd__buf_2
xbe1 en1_a avss avss vcore vcore seg1 sky130_fd_sc_hd__buf_2
xbe0 en0_a avss avss vcore vcore seg0 sky130_fd_sc_hd__buf_2

* up to the speaker rail
xls_t1 avdd avss vcore tap1 tap1_h tap1_l level_shifter
xls_t0 avdd avss vcore tap0 tap0_h tap0_l level_shifter
xls_e2 avdd avss vcore seg2 en2_h en2_l level_shifter
xls_e1 avdd avss vcore seg1 en1_h en1_l level_shifter
xls_e0 avdd avss vcore seg0 en0_h en0_l level_shifter
xls_r2 avdd avss vcore trim2 trim2_h trim2_l level_shifter
xls_r1 avdd avss vcore trim1 trim1_h trim1_l level_shifter
xls_r0 avdd avss vcore trim0 trim0_h trim0_l level_shifter

* supply decoupling
* Seven banks of 59 pF on pvdd and one on avdd are what the 0.15 mm2 of the IP leaves, with 26 pF more
* over each segment's switches. pvdd and pvss each come in on two pins.
xdp1 pvdd pvss decap
xdp2 pvdd pvss decap
xdp3 pvdd pvss decap
xdp4 pvdd pvss decap
xdp5 pvdd pvss decap
xdp6 pvdd pvss decap
xdp7 pvdd pvss decap
xda1 avdd avss decap

* wire loads
csw sw pvss 0.5p
cvint vint avss 20f
ccarrier carrier avss 30f
ccmp cmp avss 5f
chi hi avss 60f
clo lo avss 60f
cen2 en2_h avss 40f
cen1 en1_h avss 40f
cen0 en0_h avss 40f
cen2_g en2_g avss 20f
cen1_g en1_g avss 20f
cen0_g en0_g avss 20f
cvpk vpk avss 10f
cvth vth avss 20f
cvcm vcm avss 50f
.ends
