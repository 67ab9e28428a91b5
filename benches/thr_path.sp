thr_path: threshold path offset at U(1) before trim

* The input is a 10 kHz tone whose amplitude rises by a fixed step at every upward zero
* crossing. The trip level is the tone's peak over vdd/2 at the pin (in, after the 1 kohm)
* in the cycle that first sets above.
.param base=0 rise=0 trim_test=0
.csparam vdd_v={vdd}
.csparam vcore_v={vcore}
.csparam t0=20u

* rails, each through 0.1 ohm with 1 uF
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 0.1
cavdd avdd 0 1u
vvcore vcore_s 0 {vcore}
rvcore vcore_s vcore 0.1
cvcore vcore 0 1u

* tap U(1); trim code 0, or -4 then +3 from 40 us in the trim step run
vtap1 tap1_s 0 0
vtap0 tap0_s 0 {vcore}
vtrim2 trim2_s 0 pwl(0 {trim_test*vcore} 40u {trim_test*vcore} 40.002u 0)
vtrim1 trim1_s 0 pwl(0 0 40u 0 40.002u {trim_test*vcore})
vtrim0 trim0_s 0 pwl(0 0 40u 0 40.002u {trim_test*vcore})
rtap1 tap1_s tap1_c 50
rtap0 tap0_s tap0_c 50
rtrim2 trim2_s trim2_c 50
rtrim1 trim1_s trim1_c 50
rtrim0 trim0_s trim0_c 50
xls1 avdd 0 vcore tap1_c tap1 tap1_n level_shifter
xls0 avdd 0 vcore tap0_c tap0 tap0_n level_shifter
xls2 avdd 0 vcore trim2_c trim2 trim2_n level_shifter
xls3 avdd 0 vcore trim1_c trim1 trim1_n level_shifter
xls4 avdd 0 vcore trim0_c trim0 trim0_n level_shifter

* stepped tone through 1 kohm
btone in_s 0 v = {vdd/2} + u(time - 20u) * ({base} + {rise} * floor((time - 20u) * 10k)) * sin(2 * pi * 10k * (time - 20u))
rin in_s in 1k

* integrator input resistor to its virtual ground
vsum sum 0 {vdd/2}
xr1 in sum 0 sky130_fd_pr__res_high_po w=0.69 l=846.4

* bias and ladder
xbias avdd 0 ib_amp ib_cmp ib_pk ib_thr bias_gen
xnamp ib_amp ib_amp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref avdd 0 vcm vth tap1 tap0 trim2 trim1 trim0 ref_ladder

* threshold path
xpk avdd 0 in vcm vpk ib_pk peak_detector
xthr avdd 0 vcore vpk vth above ib_thr thr_comparator
xbuf above 0 0 vcore vcore above_buf sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(in) v(vpk) v(above_buf) v(vth) v(vcm)
let u1_nom = (0.584848 - 0.5) * vdd_v
let half = 0.5 * vcore_v
let period = 100u

* A path that never trips prints an offset of 1000 mV, one already tripped before the
* tone -1000 mV, so that the trim row fails rather than the run.
set offset_s = 1000

* coarse pass, 4 mV a cycle from 28 mV under U(1) to 32 mV over it
let coarse_base = u1_nom - 0.028
alterparam base = $&coarse_base
alterparam rise = 0.004
reset
tran 0.5u 1.62m 0 0.5u
let coarse_trip = 0
meas tran above_start find v(above_buf) at=19u
meas tran u1_level find v(vth) at=19u
meas tran vcm_level find v(vcm) at=19u
meas tran coarse_trip when v(above_buf)=$&half rise=1
let coarse_k = floor((coarse_trip - t0) / period - 0.2)
let coarse_level = coarse_base + 0.004 * coarse_k
let ladder_mv = 1000 * (u1_level - vdd_v / 2 - u1_nom)
set ladder_s = $&ladder_mv
set u1_s = $&u1_level
set detector_s = 0
set comparator_s = 0
set fine_run = 0
if coarse_trip > 0
  set fine_run = 1
end
if above_start > half
  set offset_s = -1000
  set fine_run = 0
end

* fine pass, 0.25 mV a cycle from 5 mV under the coarse trip to 2 mV over it
if $fine_run = 1
  let fine_base = coarse_level - 0.005
  alterparam base = $&fine_base
  alterparam rise = 0.00025
  reset
  tran 0.5u 2.82m 0 0.5u
  let fine_trip = 0
  meas tran fine_trip when v(above_buf)=$&half rise=1
  if fine_trip > 0
    let fine_k = floor((fine_trip - t0) / period - 0.2)
    let cycle_from = t0 + fine_k * period
    let cycle_to = cycle_from + period
    meas tran fine_peak max v(in) from=$&cycle_from to=$&cycle_to
    meas tran held_peak max v(vpk) from=$&cycle_from to=$&cycle_to
    let offset = 1000 * (fine_peak - vdd_v / 2 - u1_nom)
    let detector_mv = 1000 * (held_peak - fine_peak)
    let comparator_mv = 1000 * (held_peak - $u1_s)
    set offset_s = $&offset
    set detector_s = $&detector_mv
    set comparator_s = $&comparator_mv
  end
end

* trim step, codes -4 then +3 with the tone off
alterparam base = 0
alterparam rise = 0
alterparam trim_test = 1
reset
tran 0.5u 80u 0 0.5u
let dth = 1000 * (v(vth) - v(vcm))
meas tran th_low find dth at=39u
meas tran th_high find dth at=79u
let step = (th_high - th_low) / 7
let offset = $offset_s
let steps = -offset / step

* The offset splits into the tap's error, plus the held peak over the tap at the trip,
* less the held peak over the input peak.
echo "ladder_mv = $ladder_s"
echo "detector_mv = $detector_s"
echo "comparator_mv = $comparator_s"
echo "offset_mv = $&offset"
echo "trim_step_mv = $&step"
echo "trim_needed_steps = $&steps"
.endc
.end
