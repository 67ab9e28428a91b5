model_blocks: supply current of each analog block, loop closed with no input and one segment switching
.include $ROOT/cells/integrator.spice
.include $ROOT/cells/segment.spice
.include $ROOT/benches/board.spice

.csparam vdd_v={vdd}

* rails
vavdd avdd 0 {vdd}
vpvdd pvdd 0 {vdd}
vvcore vcore 0 {vcore}

* one sense source per block on avdd
vs_bias avdd avdd_bias 0
vs_ladder avdd avdd_ladder 0
vs_amp avdd avdd_amp 0
vs_cmp avdd avdd_cmp 0
vs_nov avdd avdd_nov 0
vs_pk avdd avdd_pk 0
vs_thr avdd avdd_thr 0
vs_shift avdd avdd_shift 0

* pvdd split between the enabled segment and the two disabled ones
vs_on pvdd pvdd_on 0
vs_off pvdd pvdd_off 0

* input at mid-rail through 1 kohm, carrier through 200 ohm
vin in_s 0 {vdd/2}
rin in_s in 1k
vcar carrier_s 0 pulse({0.45*vdd} {0.75*vdd} 0 499.5n 499.5n 0.5n 1u)
rcar carrier_s carrier 200

* bias and references, tap U(1) at trim code 0
xbias avdd_bias 0 ib_amp ib_cmp ib_pk ib_thr bias_gen
xref avdd_ladder 0 vcm vth tap1_h tap0_h trim2_h trim1_h trim0_h ref_ladder

* modulator
xint avdd_amp 0 in sw vcm vint ib_amp integrator
xcmp avdd_cmp 0 vint carrier cmp ib_cmp pwm_comparator
xnov avdd_nov 0 cmp hi lo nonoverlap

* power stage, segment 1 enabled
xseg1 pvdd_on 0 hi lo en0_h sw segment
xseg2 pvdd_off 0 hi lo en1_h sw segment
xseg3 pvdd_off 0 hi lo en2_h sw segment

* level sensing
xpk avdd_pk 0 in vcm vpk ib_pk peak_detector
xthr avdd_thr 0 vcore vpk vth above ib_thr thr_comparator

* the eight level shifters with their inputs tied
xls_t1 avdd_shift 0 vcore 0 tap1_h tap1_l level_shifter
xls_t0 avdd_shift 0 vcore vcore tap0_h tap0_l level_shifter
xls_e2 avdd_shift 0 vcore 0 en2_h en2_l level_shifter
xls_e1 avdd_shift 0 vcore 0 en1_h en1_l level_shifter
xls_e0 avdd_shift 0 vcore vcore en0_h en0_l level_shifter
xls_r2 avdd_shift 0 vcore 0 trim2_h trim2_l level_shifter
xls_r1 avdd_shift 0 vcore 0 trim1_h trim1_l level_shifter
xls_r0 avdd_shift 0 vcore 0 trim0_h trim0_l level_shifter

* wire loads of the chip, and the kit buffer on above
csw sw 0 0.5p
cvint vint 0 20f
ccarrier carrier 0 30f
ccmp cmp 0 5f
chi hi 0 60f
clo lo 0 60f
cen2 en2_h 0 40f
cen1 en1_h 0 40f
cen0 en0_h 0 40f
cvpk vpk 0 10f
cvth vth 0 20f
cvcm vcm 0 50f
cabove above 0 2f

* The operating point of the closed loop is false (mA in the ladder, phases at mid-rail), so the
* run starts cold from uic. The held peak is set, because the bleed would take milliseconds.
.ic v(filt)={vdd/2} v(spk)=0 v(vpk)={vdd/2}

.option klu bypass=1
.tran 5n 26u 0 2n uic

.control
set num_threads=1
save vs_bias#branch vs_ladder#branch vs_amp#branch vs_cmp#branch vs_nov#branch vs_pk#branch vs_thr#branch
save vs_shift#branch vavdd#branch vs_on#branch vs_off#branch vsense#branch vint sw
run

* means over whole carrier periods once the loop and bias have settled
meas tran bias_gen avg vs_bias#branch from=10u to=26u
meas tran ref_ladder avg vs_ladder#branch from=10u to=26u
meas tran int_amp avg vs_amp#branch from=10u to=26u
meas tran pwm_comparator avg vs_cmp#branch from=10u to=26u
meas tran nonoverlap avg vs_nov#branch from=10u to=26u
meas tran peak_detector avg vs_pk#branch from=10u to=26u
meas tran thr_comparator avg vs_thr#branch from=10u to=26u
meas tran level_shifter avg vs_shift#branch from=10u to=26u
meas tran avdd_total avg vavdd#branch from=10u to=26u
meas tran pvdd_on avg vs_on#branch from=10u to=26u
let p_filter = v(sw) * vsense#branch
meas tran filter_power avg p_filter from=10u to=26u
meas tran pvdd_off avg vs_off#branch from=10u to=26u
meas tran sw_mean avg sw from=10u to=26u
meas tran vint_mean avg vint from=10u to=26u

let bias_gen_ua = bias_gen * 1e6
let ref_ladder_ua = ref_ladder * 1e6
let int_amp_ua = int_amp * 1e6
let pwm_comparator_ua = pwm_comparator * 1e6
let nonoverlap_ua = nonoverlap * 1e6
let peak_detector_ua = peak_detector * 1e6
let thr_comparator_ua = thr_comparator * 1e6
let level_shifter_ua = level_shifter * 1e6
let avdd_ua = -avdd_total * 1e6
* The filter still rings from the start, so the segment is judged by its dissipation: the power
* from pvdd less the power into the filter, over vdd.
let pvdd_ua = (pvdd_on - filter_power / vdd_v) * 1e6
let pvdd_disabled_ua = pvdd_off * 1e6
echo "bias_gen_ua = $&bias_gen_ua"
echo "ref_ladder_ua = $&ref_ladder_ua"
echo "int_amp_ua = $&int_amp_ua"
echo "pwm_comparator_ua = $&pwm_comparator_ua"
echo "nonoverlap_ua = $&nonoverlap_ua"
echo "peak_detector_ua = $&peak_detector_ua"
echo "thr_comparator_ua = $&thr_comparator_ua"
echo "level_shifter_ua = $&level_shifter_ua"
echo "avdd_ua = $&avdd_ua"
echo "pvdd_ua = $&pvdd_ua"
echo "pvdd_disabled_ua = $&pvdd_disabled_ua"
echo "sw_mean_v = $&sw_mean"
echo "vint_mean_v = $&vint_mean"
.endc
.end
