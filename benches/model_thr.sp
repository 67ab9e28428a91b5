model_thr: threshold path trip levels with the controller's tap alternation, trim code, errors after trim

.param amp=0.28 pk_start=0.27 lead=0 slot=0 test1=0 test0=1 other1=0 other0=1 code=0 code_late=0
.func bit2(c) {floor((c + 8) / 4) - 2 * floor((c + 8) / 8)}
.func bit1(c) {floor((c + 8) / 2) - 2 * floor((c + 8) / 4)}
.func bit0(c) {c + 8 - 2 * floor((c + 8) / 2)}
.csparam vdd_v={vdd}
.csparam vcore_v={vcore}

* rails, each through 0.1 ohm with 1 uF
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 0.1
cavdd avdd 0 1u
vvcore vcore_s 0 {vcore}
rvcore vcore_s vcore 0.1
cvcore vcore 0 1u

* taps alternate in 8 us slots as the controller drives them, and a slot of the tap under
* test opens slot_offset before the tone peak (U(1) and D(3) are their own partner)
.param first_test={lead*100u+25u+slot-16u*floor((lead*100u+25u+slot)/16u)}
vtap1 tap1_s 0 pulse({other1*vcore} {test1*vcore} {first_test} 2n 2n {8u-2n} 16u)
vtap0 tap0_s 0 pulse({other0*vcore} {test0*vcore} {first_test} 2n 2n {8u-2n} 16u)

* trim code, stepping to code_late at the tone peak in the trim step run; the corner
* also puts a time point on the peak, where the input amplitude is read
.param peak={lead*100u+25u}
vtrim2 trim2_s 0 pwl(0 {bit2(code)*vcore} {peak} {bit2(code)*vcore} {peak+2n} {bit2(code_late)*vcore})
vtrim1 trim1_s 0 pwl(0 {bit1(code)*vcore} {peak} {bit1(code)*vcore} {peak+2n} {bit1(code_late)*vcore})
vtrim0 trim0_s 0 pwl(0 {bit0(code)*vcore} {peak} {bit0(code)*vcore} {peak+2n} {bit0(code_late)*vcore})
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

* 10 kHz tone through 1 kohm, peaks at 25 us and every 100 us after
vtone in_s 0 sin({vdd/2} {amp} 10k 0 0 0)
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

* hold capacitor at its level at the tone's zero crossing, learned per tap
.ic v(vpk)={vdd/2+pk_start}
.option trtol=1

.control
set num_threads=1
save v(in) v(vpk) v(vth) v(above_buf)

* corner conditions, read before the trim pass changes them
set vdd_corner = "$&vdd_v"
set vcore_corner = "$&vcore_v"
set temp_corner = $temp

* taps by select code D(2) U(1) D(3) U(2), in ladder steps above vcm out of 826
compose tap_steps values 55 70 100 125
compose trips values 0 0 0 0 0 0 0 0
compose gaps values 5m 5m 5m 5m
compose needs values 0 0 0 0
let period = 100u
let resolution = 0.25m
* The alternating trips move by up to 2.5 mV with the sample phase. The slot opening 1 us
* before the peak (sample 4 us after it) read lowest of the phases scanned at tt.
let slot_offset = -1u
let trim_code = 0
let trim_step = 0

let pass = 0
while pass lt 2
  if pass = 0
    set vdd_run = 3.3
    set vcore_run = 1.8
    set temp_run = 27
  else
    set vdd_run = $vdd_corner
    set vcore_run = $vcore_corner
    set temp_run = $temp_corner
  end
  alterparam vdd = $vdd_run
  alterparam vcore = $vcore_run
  alterparam code = $&trim_code
  alterparam code_late = $&trim_code
  let half = 0.5 * $vcore_run
  let amp_ceiling = 0.45 * $vdd_run

  let tap = 0
  while tap lt 4
    let test1 = floor(tap / 2)
    let test0 = tap - 2 * test1
    let partner = tap
    if tap = 0
      let partner = 3
    end
    if tap = 3
      let partner = 0
    end
    let other1 = floor(partner / 2)
    let other0 = partner - 2 * other1
    alterparam test1 = $&test1
    alterparam test0 = $&test0
    alterparam other1 = $&other1
    alterparam other0 = $&other0
    let nominal = tap_steps[tap] / 826 * $vdd_run

    * first run settles the detector over three periods from a guessed hold level
    let amp_try = nominal
    let pin_gain = 1
    let gap = gaps[tap]
    let lead = 2
    let found_low = 0
    let found_high = 0
    let amp_low = 0
    let amp_high = 0
    let width = 1m
    if pass = 1
      let width = resolution / 2
    end
    let trials = 0
    let trip = 0
    let searching = 1
    while searching = 1
      let pk_try = pin_gain * amp_try - gap
      alterparam amp = $&amp_try
      alterparam pk_start = $&pk_try
      alterparam lead = $&lead
      alterparam slot = $&slot_offset
      reset
      * reset restores the header's .temp, so the run temperature is set after it
      option temp = $temp_run
      let t_peak = lead * period + 25u
      let t_sample = t_peak + slot_offset + 5u
      let t_from = t_peak - 5u
      let t_to = t_peak + 25u
      let t_stop = t_sample + 0.5u
      if partner = tap
        let t_stop = t_to
      end
      if lead gt 0
        let t_stop = (lead + 1) * period
      end
      tran 0.1u $&t_stop 0 1u
      meas tran trial_in find v(in) at=$&t_peak > /dev/null
      meas tran trial_vth find v(vth) at=$&t_sample > /dev/null
      * the last time point can fall a rounding short of t_stop
      let t_end = t_stop - 1n
      meas tran trial_end find v(vpk) at=$&t_end > /dev/null
      if partner = tap
        meas tran trial_above max v(above_buf) from=$&t_from to=$&t_to > /dev/null
        meas tran trial_pk max v(vpk) from=$&t_from to=$&t_to > /dev/null
      else
        meas tran trial_above find v(above_buf) at=$&t_sample > /dev/null
        meas tran trial_pk find v(vpk) at=$&t_sample > /dev/null
      end
      let trial_amp = trial_in - $vdd_run / 2
      let trial_margin = trial_pk - trial_vth
      let trial_gap = trial_in - trial_end
      set s_amp = "$&trial_amp"
      set s_margin = "$&trial_margin"
      set s_gap = "$&trial_gap"
      set s_above = "$&trial_above"
      destroy all

      let pin_gain = $s_amp / amp_try
      let margin = $s_margin / pin_gain
      let high = $s_above gt half
      let trials = trials + 1
      echo "trial $&pass $&tap $&trials amp $&amp_try above $&high margin $&margin"
      if high
        let amp_high = amp_try
        let margin_high = margin
        let found_high = 1
      else
        let amp_low = amp_try
        let margin_low = margin
        let found_low = 1
      end

      * next amplitude: the margin's estimate first, then widening steps to a bracket, then halving
      if lead gt 0
        let gap = $s_gap
        let gaps[tap] = gap
        let lead = 0
        let amp_try = amp_try - margin + needs[tap]
        if high & (amp_try ge amp_high)
          let amp_try = amp_high - width
        end
        if not(high) & (amp_try le amp_low)
          let amp_try = amp_low + width
        end
      else
        if found_low & found_high
          let amp_try = (amp_low + amp_high) / 2
          if (amp_high - amp_low) * pin_gain lt resolution
            let trip = pin_gain * amp_try
            let needs[tap] = (margin_low + margin_high) / 2
            let searching = 0
          end
        else
          if found_high
            let amp_try = amp_high - width
          else
            let amp_try = amp_low + width
          end
          let width = 2 * width
        end
      end

      * A path that never trips reads 1000 V, one that reads high with no tone -1000 V.
      if amp_try gt amp_ceiling
        let trip = 1000
        let searching = 0
      end
      if amp_try lt 1m
        let trip = -1000
        let searching = 0
      end
      if trials gt 20
        let trip = 1000
        let searching = 0
      end
    end
    let trips[4 * pass + tap] = trip
    let tap = tap + 1
  end

  * trim step, code -4 then +3 at U(1) with the tone off
  if pass = 0
    alterparam amp = 0
    alterparam pk_start = 0
    alterparam lead = 0
    alterparam test1 = 0
    alterparam test0 = 1
    alterparam other1 = 0
    alterparam other0 = 1
    alterparam code = -4
    alterparam code_late = 3
    reset
    option temp = $temp_run
    tran 0.1u 50u 0 1u
    meas tran vth_low find v(vth) at=24.9u > /dev/null
    meas tran vth_high find v(vth) at=49.9u > /dev/null
    let vth_span = vth_high - vth_low
    set s_span = "$&vth_span"
    destroy all
    let trim_step = $s_span / 7
    compose offsets values 0 0 0 0
    let offsets[0] = trips[0] - tap_steps[0] / 826 * 3.3
    let offsets[1] = trips[1] - tap_steps[1] / 826 * 3.3
    let offsets[2] = trips[2] - tap_steps[2] / 826 * 3.3
    let offsets[3] = trips[3] - tap_steps[3] / 826 * 3.3
    let offset = mean(offsets)
    let trim_code = floor(0.5 - offset / trim_step)
    if trim_code gt 3
      let trim_code = 3
    end
    if trim_code lt -4
      let trim_code = -4
    end
  end
  let pass = pass + 1
end

compose errors values 0 0 0 0
let errors[0] = trips[4] - tap_steps[0] / 826 * $vdd_corner
let errors[1] = trips[5] - tap_steps[1] / 826 * $vdd_corner
let errors[2] = trips[6] - tap_steps[2] / 826 * $vdd_corner
let errors[3] = trips[7] - tap_steps[3] / 826 * $vdd_corner
let offsets_mv = 1000 * offsets
let errors_mv = 1000 * errors
let offset_mv = 1000 * offset
let error_mv = 1000 * mean(errors)
let step_mv = 1000 * trim_step
let offset_u1_mv = offsets_mv[1]
let offset_d2_mv = offsets_mv[0]
let offset_u2_mv = offsets_mv[3]
let offset_d3_mv = offsets_mv[2]
let trim_step_mv = step_mv
let u1_trip_v = trips[5]
let d2_trip_v = trips[4]
let u2_trip_v = trips[7]
let d3_trip_v = trips[6]
let u1_error_mv = errors_mv[1]
let d2_error_mv = errors_mv[0]
let u2_error_mv = errors_mv[3]
let d3_error_mv = errors_mv[2]
echo "offset_mv = $&offset_mv"
echo "offset_u1_mv = $&offset_u1_mv"
echo "offset_d2_mv = $&offset_d2_mv"
echo "offset_u2_mv = $&offset_u2_mv"
echo "offset_d3_mv = $&offset_d3_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_code = $&trim_code"
echo "u1_trip_v = $&u1_trip_v"
echo "d2_trip_v = $&d2_trip_v"
echo "u2_trip_v = $&u2_trip_v"
echo "d3_trip_v = $&d3_trip_v"
echo "u1_error_mv = $&u1_error_mv"
echo "d2_error_mv = $&d2_error_mv"
echo "u2_error_mv = $&u2_error_mv"
echo "d3_error_mv = $&d3_error_mv"
echo "error_mv = $&error_mv"
.endc
.end
