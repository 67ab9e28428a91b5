integrator amplifier loop gain in operation

.csparam vddc={vdd}

* supply and bias
vsup raw 0 {vdd}
rsup raw avdd 0.1
csup avdd 0 1u
xbias avdd 0 ib_amp ib_cmp ib_pk ib_thr bias_gen
xdpk ib_pk ib_pk 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdthr ib_thr ib_thr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* references
vref vcm_src 0 {vdd/2}
rvcm vcm_src vcm 1k
rin vcm_src in 1k

* amplifier and the integrator's own passives
* The loop is opened between the amplifier output (amp) and its load (vint), so the
* amplifier and the passives are placed here as two subcircuits in place of the integrator.
.include $ROOT/cells/integrator.spice
xamp avdd 0 vcm sum amp ib_amp int_amp
xpassives 0 in sw sum vint vcm integrator_passives

* loop probe: series voltage and shunt current injection at the amplifier output
vinj vint amp dc 0 ac 1
iinj 0 vint dc 0 ac 0

* sw closes the DC loop through a large inductor and is an AC ground, as the power stage holds it
lsw vint sw 1k
csw sw 0 1

* comparator load with its own next stage, carrier held at its centre
vcar car_src 0 {0.6*vdd}
rcar car_src car 200
xcmp avdd 0 vint car cmp_out ib_cmp pwm_comparator
xnon avdd 0 cmp_out phase_hi phase_lo nonoverlap

.control
set num_threads=1
save amp vint vinj#branch
op
let out_dc = v(amp)
set out_dc_text = "$&out_dc"

* voltage injection
ac dec 20 10 1g
* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 1g

* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -ac1.v(amp) / ac1.v(vint)
let ti = ac2.vinj#branch / (1 - ac2.vinj#branch)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180 * cph(loop) / pi

meas ac ugf when loop_db = 0 fall=1
meas ac ph_ugf find loop_ph at=ugf
meas ac dc_db find loop_db at=1k
let pm = 180 + ph_ugf
let ugf_mhz = ugf / 1e6
echo "phase_margin_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "output_dc_v = $out_dc_text"
echo "loop_gain_1khz_db = $&dc_db"
.endc
.end
