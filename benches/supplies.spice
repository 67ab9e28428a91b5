* rails, each through 0.1 ohm with 1 uF on the board, then package pins; pvdd takes two
vpvdd pvdd_s 0 {vdd}
rpvdd pvdd_s pvdd_b 0.1
cpvdd pvdd_b 0 1u
xpin_pvdd pvdd_b pvdd pin_pair
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd_b 0.1
cavdd avdd_b 0 1u
xpin_avdd avdd_b avdd pin
vvcore vcore_s 0 {vcore}
rvcore vcore_s vcore_b 0.1
cvcore vcore_b 0 1u
xpin_vcore vcore_b vcore pin

* returns to the board ground, each on pins of its own; pvss takes two
xpin_pvss 0 pvss pin_pair
xpin_avss 0 avss pin
.include $ROOT/benches/pin.spice
