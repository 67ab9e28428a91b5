nonoverlap block: the non-overlap generator driving three enabled segments
.include $ROOT/benches/pin.spice
.include $ROOT/cells/decap.spice
.include $ROOT/cells/seg_driver.spice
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

* three enabled segments on one switch node
xdriver1 pvdd pvss hi lo pvdd gp1 gn1 seg_driver
xswitch1 pvdd pvss gp1 gn1 sw power_switch
xroutes1 pvss gp1 gn1 gate_routes
xdriver2 pvdd pvss hi lo pvdd gp2 gn2 seg_driver
xswitch2 pvdd pvss gp2 gn2 sw power_switch
xroutes2 pvss gp2 gn2 gate_routes
xdriver3 pvdd pvss hi lo pvdd gp3 gn3 seg_driver
xswitch3 pvdd pvss gp3 gn3 sw power_switch
xroutes3 pvss gp3 gn3 gate_routes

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

.save v(gp1) v(gn1) v(pvdd) v(pvss) v(hi) v(lo) v(avss) v(vtn) v(vtp) v(ref_s)

.control
set num_threads=1
run

* gate drive and thresholds as vgs of the power devices
let vgs_n = v(gn1) - v(pvss)
let vth_n = v(vtn)
let vsg_p = v(pvdd) - v(gp1)
let vth_p = v(ref_s) - v(vtp)
meas tran rise_off when vgs_n=vth_n fall=1 td=1u
meas tran rise_on when vsg_p=vth_p rise=1 td=1u
meas tran fall_off when vsg_p=vth_p fall=1 td=1u
meas tran fall_on when vgs_n=vth_n rise=1 td=1u

* phases at half the rail
let hi_a = v(hi) - v(avss)
let lo_a = v(lo) - v(avss)
let half = vdd / 2
meas tran lo_down when lo_a=half fall=1 td=1u
meas tran hi_up when hi_a=half rise=1 td=1u
meas tran hi_down when hi_a=half fall=1 td=1u
meas tran lo_up when lo_a=half rise=1 td=1u

let dead_rise = (rise_on - rise_off) * 1e9
let dead_fall = (fall_on - fall_off) * 1e9
let dead_min = dead_rise
let dead_max = dead_fall
if dead_fall < dead_rise
  let dead_min = dead_fall
  let dead_max = dead_rise
end
let gap_rise = (hi_up - lo_down) * 1e9
let gap_fall = (lo_up - hi_down) * 1e9

echo "dead_time_ns_min = $&dead_min"
echo "dead_time_ns_max = $&dead_max"
echo "dead_time_rise_ns = $&dead_rise"
echo "dead_time_fall_ns = $&dead_fall"
echo "phase_gap_rise_ns = $&gap_rise"
echo "phase_gap_fall_ns = $&gap_fall"
.endc
.end
