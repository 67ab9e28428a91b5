loop_polarity: input held 100 mV above mid-rail, one segment
.param amp=0 offset=0.1 mode1_v=0 mode0_v=1 mode1_at=1
.include $ROOT/benches/harness.spice
.tran 5n 60u 0 50n
.control
set num_threads=1
save sw vcm
run
meas tran sw_mean avg v(sw) from=40u to=60u
meas tran vcm_mean avg v(vcm) from=40u to=60u
let below_mv = 1e3*(vcm_mean - sw_mean)
echo "sw_below_vcm_mv = $&below_mv"
.endc
.end
