quiescent: start-up from a 100 us avdd ramp with vcore 40 us late, no input, automatic mode
.param amp=0 offset=0 mode1_v=0 mode0_v=0 mode1_at=1
* Until vcore comes up, trapezoidal integration leaves the unpowered core's nodes changing sign from
* step to step and holds the step near 0.4 ns, so the deck at ss_cold ran over an hour. Gear damps
* that. At tt it read the pop, the release and the window dissipation within 0.3 % of the
* trapezoidal run and the supply current 1.4 % higher.
.option method=gear
.include $ROOT/benches/harness.spice
.param avdd_from=0 core_from=0 rail_ramp=100u core_delay=40u
* pvdd is up from the start. With the blocking capacitor at mid-rail, a pvdd ramp from zero would
* forward the high-side drain diode into the rail and discharge it through the speaker with the
* stage off.
* At trtol 7 with a 50 ns step limit the supply current read 12 % high at tt; a 2 ns limit brings
* it within 0.5 % of the run at trtol 1.
.tran 5n 280u 0 2n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vpvdd) i(vavdd) i(vvcore) pvdd_s avdd_s vcore_s seg2 seg1 seg0 i(vsense) filt spk sw
run
let i_l = i(vsense)
let p_pvdd = -v(pvdd_s)*i(vpvdd)
let p_avdd = -v(avdd_s)*i(vavdd)
let p_vcore = -v(vcore_s)*i(vvcore)
wrdata wave.dat p_pvdd p_avdd p_vcore seg2 seg1 seg0 i_l filt spk sw
.endc
.end
