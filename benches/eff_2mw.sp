eff_2mw: 2 mW in the speaker, segments chosen by the controller
* amp lands on 2 mW at tt: 0.374 V gave 1.965 mW in signoff sim signoff/draseg.toml eff_2mw --corner tt
* (extracted core, klu bypass=1)
.param amp=0.3773 offset=0 mode1_v=0 mode0_v=0 mode1_at=1
.include $ROOT/benches/harness.spice
* The 2 ns step limit keeps the solver from crossing a whole switching edge in one step after a
* quiet stretch, which the dead-time measure read as a gate overlap of about 4 ns.
.tran 5n 250u 0 2n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save sw spk filt in i(vsense) i(vpvdd) i(vavdd) i(vvcore) pvdd_s avdd_s vcore_s seg2 seg1 seg0
save pvdd pvss ref_p vtp vtn xdut.xseg1.gp xdut.xseg1.gn xdut.xseg2.gp xdut.xseg2.gn xdut.xseg3.gp xdut.xseg3.gn
run
let i_l = i(vsense)
let p_pvdd = -v(pvdd_s)*i(vpvdd)
let p_avdd = -v(avdd_s)*i(vavdd)
let p_vcore = -v(vcore_s)*i(vvcore)
let ovp1 = v(pvdd) - v(xdut.xseg1.gp) - v(ref_p) + v(vtp)
let ovp2 = v(pvdd) - v(xdut.xseg2.gp) - v(ref_p) + v(vtp)
let ovp3 = v(pvdd) - v(xdut.xseg3.gp) - v(ref_p) + v(vtp)
let ovn1 = v(xdut.xseg1.gn) - v(vtn)
let ovn2 = v(xdut.xseg2.gn) - v(vtn)
let ovn3 = v(xdut.xseg3.gn) - v(vtn)
wrdata wave.dat sw spk filt in i_l p_pvdd p_avdd p_vcore seg2 seg1 seg0 ovp1 ovn1 ovp2 ovn2 ovp3 ovn3

* supply bounce across the power stage at the chip
let rail = v(pvdd) - v(pvss)
meas tran rail_mean avg rail from=50u to=250u
meas tran rail_high max rail from=50u to=250u
meas tran rail_low min rail from=50u to=250u
let bounce = 1000 * max(rail_high - rail_mean, rail_mean - rail_low)
echo "rail_bounce_mv = $&bounce"
.endc
.end
