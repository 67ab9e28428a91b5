step_down: automatic record from 20 mW down to 0.2 mW, segments chosen by the controller
* The tone is 1.188 V peak (the eff_20mw input) until 0.6 ms, then 0.1208 V (the loss_0p2mw input),
* changed at a zero crossing. The harness source holds mid-rail (amp=0) and the tone enters as a
* current into in, which with the harness's 1 kohm is the same as a source of that voltage behind it.
.param amp=0 offset=0 mode1_v=0 mode0_v=0 mode1_at=1
.param amp_high=1.188 amp_low=0.1208 t_drop=0.6m
.include $ROOT/benches/harness.spice
btone 0 in i = (time < {t_drop} ? {amp_high} : {amp_low}) * sin(2 * 3.14159265358979 * 10k * time) / 1k
* A record of the segment count, not an efficiency figure: the step limit is 10 ns, not 2 ns.
.tran 10n 16m 0 10n
.csparam t_drop_v={t_drop}
.csparam vcore_v={vcore}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save seg2 seg1 seg0 xdut.vpk vcm
run
let half = 0.5 * vcore_v
let held = v(xdut.vpk) - v(vcm)
wrdata record.dat held seg2 seg1 seg0
let t_three = -1
let t_two = -1
let t_one = -1
meas tran t_three when v(seg2)=$&half rise=1
meas tran t_two when v(seg2)=$&half fall=1
meas tran t_one when v(seg1)=$&half fall=1 from=$&t_drop_v
let up_us = 1e6 * t_three
let two_ms = 1e3 * (t_two - t_drop_v)
let one_ms = 1e3 * (t_one - t_drop_v)
echo "three_segments_at_us = $&up_us"
echo "two_segments_after_ms = $&two_ms"
echo "one_segment_after_ms = $&one_ms"
.endc
.end
