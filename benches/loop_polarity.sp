loop_polarity: input held 100 mV above mid-rail, one segment
.param amp=0 offset=0.1 mode1_v=0 mode0_v=1 mode1_at=1
.include $ROOT/benches/harness.spice
* from 35 us on, the switch node at tt lies within 0.2 mV of its level at 60 us
* At trtol 7 with a 50 ns step limit the switch node read 6.9 mV further below mid-rail at tt; a
* 2 ns limit brings it within 0.6 mV of the run at trtol 1.
.tran 5n 45u 0 2n
.control
set num_threads=1
save sw vcm
run
meas tran sw_mean avg v(sw) from=35u to=45u
meas tran vcm_mean avg v(vcm) from=35u to=45u
let below_mv = 1e3*(vcm_mean - sw_mean)
echo "sw_below_vcm_mv = $&below_mv"
.endc
.end
