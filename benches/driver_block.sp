driver block: one enabled segment driver behind the non-overlap generator
.include $ROOT/benches/pin.spice
.include $ROOT/cells/decap.spice
.include $ROOT/cells/nonoverlap.spice
.include $ROOT/cells/power_switch.spice
.include $ROOT/cells/segment.spice

* supplies, each through 0.1 ohm with 1 uF on the board, then pins; pvdd takes two
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd_b 0.1
cavdd avdd_b 0 1u
xpin_avdd avdd_b avdd pin
vpvdd pvdd_s 0 {vdd}
rpvdd pvdd_s pvdd_b 0.1
cpvdd pvdd_b 0 1u
xpin_pvdd pvdd_b pvdd pin_pair

* returns to the board ground, each through pins of its own; pvss takes two
xpin_pvss 0 pvss pin_pair
xpin_avss 0 avss pin

* the chip's supply decoupling
xdp1 pvdd pvss decap
xdp2 pvdd pvss decap
xdp3 pvdd pvss decap
xdp4 pvdd pvss decap
xdp5 pvdd pvss decap
xdp6 pvdd pvss decap
xdp7 pvdd pvss decap
xda1 avdd avss decap

* comparator output: 1 MHz square with 0.5 ns edges through 1.7 kohm, the output
* inverter of pwm_comparator at mid-swing (tt)
vin in_s avss pulse(0 {vdd} 100n 0.5n 0.5n 499.5n 1u)
rin in_s in 1.7k

xphase avdd avss in hi lo nonoverlap

* driver under test with its switch and gate routes
xdriver pvdd pvss hi lo pvdd gp gn seg_driver
xswitch pvdd pvss gp gn sw power_switch
xroutes pvss gp gn gate_routes

* load: 200 ohm to mid-rail
vmid mid 0 {vdd/2}
rload sw mid 200

* threshold references: constant-current vth at W/L = 20, 1.5 uA/um n and 0.2 uA/um p (vth of the tt table)
* They sit on a quiet source off the chip rails, and the gates are compared as vgs at the chip.
vref ref_s 0 {vdd}
itn ref_s vtn 15u
xrefn vtn vtn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
itp vtp 0 2u
xrefp vtp vtp ref_s ref_s sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.csparam vdd={vdd}
.tran 0.1n 1.75u

.save v(gp) v(gn) v(pvdd) v(pvss) v(hi) v(lo) v(avss) v(vtn) v(vtp) v(ref_s)

.control
set num_threads=1
run

* gate drive and thresholds as vgs of the power devices
let vgs_n = v(gn) - v(pvss)
let vth_n = v(vtn)
let vsg_p = v(pvdd) - v(gp)
let vth_p = v(ref_s) - v(vtp)
meas tran n_off when vgs_n=vth_n fall=1 td=1u
meas tran p_on when vsg_p=vth_p rise=1 td=1u
meas tran p_off when vsg_p=vth_p fall=1 td=1u
meas tran n_on when vgs_n=vth_n rise=1 td=1u

* phases at half the rail
let hi_a = v(hi) - v(avss)
let lo_a = v(lo) - v(avss)
let half = vdd / 2
meas tran lo_down when lo_a=half fall=1 td=1u
meas tran hi_up when hi_a=half rise=1 td=1u
meas tran hi_down when hi_a=half fall=1 td=1u
meas tran lo_up when lo_a=half rise=1 td=1u

* gate edges, 10 to 90 % of the rail
let v10 = 0.1 * vdd
let v90 = 0.9 * vdd
meas tran gp_fall trig vsg_p val=v10 rise=1 td=1u targ vsg_p val=v90 rise=1 td=1u
meas tran gp_rise trig vsg_p val=v90 fall=1 td=1u targ vsg_p val=v10 fall=1 td=1u
meas tran gn_rise trig vgs_n val=v10 rise=1 td=1u targ vgs_n val=v90 rise=1 td=1u
meas tran gn_fall trig vgs_n val=v90 fall=1 td=1u targ vgs_n val=v10 fall=1 td=1u

let delay_p_on = (p_on - hi_up) * 1e9
let delay_p_off = (p_off - hi_down) * 1e9
let delay_n_on = (n_on - lo_up) * 1e9
let delay_n_off = (n_off - lo_down) * 1e9
let edge_gp_fall = gp_fall * 1e9
let edge_gp_rise = gp_rise * 1e9
let edge_gn_rise = gn_rise * 1e9
let edge_gn_fall = gn_fall * 1e9
let edge = max(max(edge_gp_fall, edge_gp_rise), max(edge_gn_rise, edge_gn_fall))

echo "delay_p_on_ns = $&delay_p_on"
echo "delay_p_off_ns = $&delay_p_off"
echo "delay_n_on_ns = $&delay_n_on"
echo "delay_n_off_ns = $&delay_n_off"
echo "edge_gp_fall_ns = $&edge_gp_fall"
echo "edge_gp_rise_ns = $&edge_gp_rise"
echo "edge_gn_rise_ns = $&edge_gn_rise"
echo "edge_gn_fall_ns = $&edge_gn_fall"
echo "gate_edge_ns = $&edge"
.endc
.end
