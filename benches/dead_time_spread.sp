dead time spread: the non-overlap generator driving three enabled segments, each with its own mismatch
.include $ROOT/benches/pin.spice
.include $ROOT/cells/decap.spice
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

* three enabled segments on one switch node, every device drawn on its own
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
* Their own mismatch shifts every segment alike, so it leaves the spread alone.
vref ref_s 0 {vdd}
itn ref_s vtn 15u
xrefn vtn vtn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
itp vtp 0 2u
xrefp vtp vtp ref_s ref_s sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.csparam vdd={vdd}
.tran 0.1n 1.75u

.save v(gp1) v(gn1) v(gp2) v(gn2) v(gp3) v(gn3) v(pvdd) v(pvss) v(vtn) v(vtp) v(ref_s)

.control
set num_threads=1
run

let vth_n = v(vtn)
let vth_p = v(ref_s) - v(vtp)
let dead_min = 1e3
let dead_max = -1e3

* each segment's gates as vgs of its power devices
foreach k 1 2 3
  let vgs_n$k = v(gn$k) - v(pvss)
  let vsg_p$k = v(pvdd) - v(gp$k)
  meas tran n_off$k when vgs_n$k=vth_n fall=1 td=1u
  meas tran p_on$k when vsg_p$k=vth_p rise=1 td=1u
  meas tran p_off$k when vsg_p$k=vth_p fall=1 td=1u
  meas tran n_on$k when vgs_n$k=vth_n rise=1 td=1u
  let dead_rise$k = (p_on$k - n_off$k) * 1e9
  let dead_fall$k = (n_on$k - p_off$k) * 1e9
  let dead_min = min(dead_min, min(dead_rise$k, dead_fall$k))
  let dead_max = max(dead_max, max(dead_rise$k, dead_fall$k))
  let rise_ns = dead_rise$k
  let fall_ns = dead_fall$k
  echo "dead_time_rise_ns_$k = $&rise_ns"
  echo "dead_time_fall_ns_$k = $&fall_ns"
end

echo "dead_time_ns_min = $&dead_min"
echo "dead_time_ns_max = $&dead_max"
.endc
.end
