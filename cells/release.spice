.subckt release avdd avss ibias hi lo en2_h en1_h en0_h en2 en1 en0 sum in vpk

* bias sense
* sense is pulled up until the integrator's own bias diode carries current, so a missing bias
* holds the timer in reset even where the supply is already up
xsense_n sense ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the int_amp bias diode, 1 uA
xsense_p1 sense avss sense_a avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up of three in series, about 0.3 uA against the 1 uA copy
xsense_p2 sense_a avss sense_b avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ middle of the pull-up
xsense_p3 sense_b avss avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ top of the pull-up

* timer
* About 120 us at tt after the bias starts, and about 85 us at ff_hot, where the bias runs fastest,
* so that on a 100 us avdd ramp vcm has reached its final level before the stage runs. Released
* while avdd still ramped, the loop pulled the switch node under the blocking capacitor's mid-rail
* and the speaker by 52 mV at ff_hot. With rails that are already up the timer node sits at avdd
* in the operating point and costs no time.
xtimer_n tdiode ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA copy
xtimer_d tdiode tdiode avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode of the charge mirror
xtimer_p timer tdiode avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/16 of the diode, about 40 nA
xtimer_r timer sense avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ empties the capacitor while the bias is missing
xtimer_c timer avss sky130_fd_pr__cap_mim_m3_1 w=40.1 l=40.1 $ 3.2 pF, about 120 us to the schmitt threshold at tt

* schmitt trigger
xst_p1 st_p timer avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow node, short crowbar
xst_p2 done_b timer st_p avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow node, short crowbar
xst_pf st_p done_b avss avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hysteresis, about 0.3 V
xst_n1 st_n timer avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow node, short crowbar
xst_n2 done_b timer st_n avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow node, short crowbar
xst_nf st_n done_b avdd avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hysteresis, about 0.3 V

* armed once the timer is done and the controller enables a segment
xidle_n2 idle en2_h avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xidle_n1 idle en1_h avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xidle_n0 idle en0_h avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xidle_p2 idle en2_h idle_a avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ static, minimum
xidle_p1 idle_a en1_h idle_b avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ static, minimum
xidle_p0 idle_b en0_h avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ static, minimum
xarm_n1 arm done_b avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xarm_n2 arm idle avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xarm_p1 arm done_b arm_a avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ static, minimum
xarm_p2 arm_a idle avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ static, minimum

* low phase while held, and the same a quarter period late
* The stage must start in the middle of a low phase, where the carrier peaks and the inductor
* current of a settled 50 % duty crosses zero. Started at the edge of the phase, it kicked the
* speaker by 28 mV at tt.
xlh_na lo_hold_b lo lh_s avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, light load on lo
xlh_nb lh_s hold avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair
xlh_pa lo_hold_b lo avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on lo
xlh_pb lo_hold_b hold avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xlh_n lo_hold lo_hold_b avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the delay and the copy
xlh_p lo_hold lo_hold_b avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ drives the delay and the copy
xdelay_r lo_hold lo_rc avss sky130_fd_pr__res_high_po w=0.69 l=846.4 $ 400 kohm
xdelay_c lo_rc avss sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5 $ 0.84 pF, half of avdd about 250 ns after lo rises
xdelay_n lo_rc lo_hold_b avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the capacitor in each high phase, so every delay starts from zero
xls1_n lo_rc_b lo_rc avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so the slow edge draws little through both
xls1_p lo_rc_b lo_rc avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=4 ad=0.35 as=0.35 pd=3.98 ps=3.98 $ three times the nfet, threshold near half of avdd
xls2_n lo_late lo_rc_b avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xls2_p lo_late lo_rc_b avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ minimum

* two latches clocked by the phases
* The first takes arm during a high phase and the second passes it on in the next low phase.
xset1_na set1_b arm set1_s avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, one inverter of 1 um
xset1_nb set1_s hi avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the phase
xset1_pa set1_b arm avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ minimum
xset1_pb set1_b hi avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the phase
xmaster_na master set1_b master_s avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, one inverter of 1 um
xmaster_nb master_s master_b avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, one inverter of 1 um
xmaster_pa master set1_b avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ minimum
xmaster_pb master master_b avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ minimum
xmaster_b_na master_b master master_b_s avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, one inverter of 1 um
xmaster_b_nb master_b_s arm avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, one inverter of 1 um
xmaster_b_pa master_b master avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ minimum
xmaster_b_pb master_b arm avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ minimum
xset2_na set2_b master set2_s avss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of three, one inverter of 1 um
xset2_nb set2_s lo_hold set2_t avss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of three, one inverter of 1 um
xset2_nc set2_t lo_late avss avss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of three, one inverter of 1 um
xset2_pa set2_b master avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ minimum
xset2_pb set2_b lo_hold avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ minimum
xset2_pc set2_b lo_late avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ minimum
xslave_na go set2_b slave_s avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, one inverter of 1 um
xslave_nb slave_s hold avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, one inverter of 1 um
xslave_pa go set2_b avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ minimum
xslave_pb go hold avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ minimum
xslave_b_na hold go slave_b_s avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, one inverter of 1 um
xslave_b_nb slave_b_s arm avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, one inverter of 1 um
xslave_b_pa hold go avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ minimum
xslave_b_pb hold arm avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ minimum

* enables to the segments
xgate2_na en2_b en2_h gate2_s avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, one inverter of 1 um
xgate2_nb gate2_s go avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, one inverter of 1 um
xgate2_pa en2_b en2_h avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ minimum
xgate2_pb en2_b go avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ minimum
xgate1_na en1_b en1_h gate1_s avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, one inverter of 1 um
xgate1_nb gate1_s go avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, one inverter of 1 um
xgate1_pa en1_b en1_h avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ minimum
xgate1_pb en1_b go avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ minimum
xgate0_na en0_b en0_h gate0_s avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, one inverter of 1 um
xgate0_nb gate0_s go avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, one inverter of 1 um
xgate0_pa en0_b en0_h avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ minimum
xgate0_pb en0_b go avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ minimum
xbuf2_n en2 en2_b avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the level shifter output it replaces
xbuf2_p en2 en2_b avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ as the level shifter output it replaces
xbuf1_n en1 en1_b avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the level shifter output it replaces
xbuf1_p en1 en1_b avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ as the level shifter output it replaces
xbuf0_n en0 en0_b avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the level shifter output it replaces
xbuf0_p en0 en0_b avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ as the level shifter output it replaces

* integrator hold
* While the stage is held off, a copy of the switch node on avdd feeds the summing node through
* a resistor equal to R2, so the modulator runs at its own operating point and the stage takes
* over at 50 % duty. The copy goes to high impedance once the stage runs, and the resistor then
* carries no current.
xcopy_p1 copy_p lo_hold avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xcopy_p2 copy go copy_p avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off once the stage runs
xcopy_n2 copy hold copy_n avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off once the stage runs
xcopy_n1 copy_n lo_hold avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xr3 copy sum avss sky130_fd_pr__res_high_po w=0.69 l=846.4 $ 400 kohm, equal to R2

* peak hold follows the input
* While the stage is held, the peak detector's capacitor is tied to the input pin. Its charge device
* runs open loop on the avdd ramp and left a level over the thresholds that the bleed takes
* milliseconds to remove, so the controller came up at two segments with no input at ss_cold. Emptied
* to avss instead, the controller still stepped to two segments 34 us after the release at ss_cold.
xfollow_n vpk hold in avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 10 pF follows within a microsecond
xfollow_p vpk go in avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, for the input's upper half

* wire loads
cw1 sense avss 2f
cw2 timer avss 3f
cw3 done_b avss 2f
cw4 arm avss 3f
cw5 go avss 5f
cw6 hold avss 3f
cw7 copy avss 3f
cw8 lo_hold avss 3f
cw9 lo_late avss 2f
.ends release
