* rails, each through 0.1 ohm with 1 uF on the board, then package pins; pvdd takes two
* avdd and vcore ramp from a fraction of their level when a deck sets these after its include
.param avdd_from=1 core_from=1 rail_ramp=1u core_delay=1u
vpvdd pvdd_s 0 {vdd}
rpvdd pvdd_s pvdd_b 0.1
cpvdd pvdd_b 0 1u
xpin_pvdd pvdd_b pvdd pin_pair
vavdd avdd_s 0 pwl(0 {avdd_from*vdd} {rail_ramp} {vdd})
ravdd avdd_s avdd_b 0.1
cavdd avdd_b 0 1u
xpin_avdd avdd_b avdd pin
vvcore vcore_s 0 pwl(0 {core_from*vcore} {core_delay} {core_from*vcore} {core_delay+rail_ramp} {vcore})
rvcore vcore_s vcore_b 0.1
cvcore vcore_b 0 1u
xpin_vcore vcore_b vcore pin

* returns to the board ground, each on pins of its own; pvss takes two
xpin_pvss 0 pvss pin_pair
xpin_avss 0 avss pin
.include $ROOT/benches/pin.spice

* Decks with the rails already up start from the state that the chip holds long after power-up:
* the bias generator running and the release timer run out. Left to the operating point, the bias
* can settle at zero current, and the stage then waits about 36 us at tt for the timer.
.ic v(xdut.xbias.vn)={avdd_from*0.9} v(xdut.xrel.timer)={avdd_from*vdd}
