loss_0p2mw: one half of the stage-loss measure at 0.2 mW, one segment forced as written
* benches/loss_0p2mw.py runs this deck twice, one run after the other, as written (one segment) and
* with mode1_v=1 (three segments); d_cosim keeps its state across reset, so each half is a fresh run.
* amp lands on 0.2 mW in the one-segment window at tt: with the quiet start 0.1223 V gave 0.2050 mW
* in the clean run of commit 9c180de, and 0.1208 V gave 0.1999 mW (signoff sim at tt on commit
* 7d49071, extracted core, trtol 1, 2 ns step)
.param amp=0.1208 offset=0 mode1_v=0 mode0_v=1 mode1_at=1
* At trtol 7 the stage loss of the one-segment half read 2.7 % over trtol 1 at ss_hot, and the ratio
* 1.6 points over, so this deck runs at trtol 3 and benches/loss_0p2mw.py sets 2 in the three-segment
* half; the first xtrtol given is the one taken. At trtol 1 with a 50 ns step limit the deck stopped
* at ss_hot on a timestep too small, so the step is held to 2 ns.
.option xtrtol=3
.include $ROOT/benches/harness.spice
* 30 us to settle, then two whole periods of the 10 kHz tone
.tran 5n 230u 0 2n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save sw spk filt i(vsense) i(vpvdd) i(vavdd) i(vvcore) pvdd_s avdd_s vcore_s seg2 seg1 seg0
run
let i_l = i(vsense)
let p_pvdd = -v(pvdd_s)*i(vpvdd)
let p_avdd = -v(avdd_s)*i(vavdd)
let p_vcore = -v(vcore_s)*i(vvcore)
wrdata wave.dat sw spk filt i_l p_pvdd p_avdd p_vcore seg2 seg1 seg0
.endc
.end
