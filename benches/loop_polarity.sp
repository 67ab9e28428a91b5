loop_polarity: input held 100 mV above mid-rail, one segment
.param amp=0 offset=0.1 mode1_v=0 mode0_v=1 mode1_at=1
* the mean of the switch node moves 6.7 mV at trtol 7, so this deck keeps the trtol of 1 that
* ngspice sets for XSPICE devices; the first xtrtol given is the one taken
.option xtrtol=1
.include $ROOT/benches/harness.spice
* from 35 us on, the switch node at tt lies within 0.2 mV of its level at 60 us
.tran 5n 45u 0 50n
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
