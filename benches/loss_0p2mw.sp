loss_0p2mw: stage loss at 0.2 mW, one segment forced, then three in the same transient
* amp lands on 0.2 mW in the one-segment window at tt: 0.118 V gave 0.2055 mW in signoff sim
* signoff/draseg.toml loss_0p2mw --corner tt (extracted core, klu bypass=1)
.param amp=0.1164 offset=0 mode1_v=0 mode0_v=1 mode1_at=230u
* At trtol 7 the ratio read 0.8 point under trtol 1 at ss_hot, so this deck keeps the trtol of 1 that
* ngspice sets for XSPICE devices; the first xtrtol given is the one taken. At trtol 1 with a 50 ns
* step limit the deck stopped at ss_hot on a timestep too small, so the step is held to 2 ns.
.option xtrtol=1
.include $ROOT/benches/harness.spice
.tran 5n 460u 0 2n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save sw spk filt i(vsense) i(vpvdd) pvdd_s seg2 seg1 seg0
run
let i_l = i(vsense)
let p_pvdd = -v(pvdd_s)*i(vpvdd)
wrdata wave.dat sw spk filt i_l p_pvdd seg2 seg1 seg0
.endc
.end
