segment block: one enabled segment and two disabled ones behind the non-overlap generator
.include $ROOT/cells/segment.spice
.include $ROOT/benches/pin.spice
.include $ROOT/cells/decap.spice

* supplies, each through 0.1 ohm with 1 uF on the board, then a pin; the driver and switch
* rails each take one of the two pvdd pins
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd_b 0.1
cavdd avdd_b 0 1u
xpin_avdd avdd_b avdd pin
vvcore vcore_s 0 {vcore}
rvcore vcore_s vcore_b 0.1
cvcore vcore_b 0 1u
xpin_vcore vcore_b vcore pin
vdrive drive_s 0 {vdd}
rdrive drive_s drive_b 0.1
cdrive drive_b 0 1u
xpin_drive drive_b drive pin
vpower power_s 0 {vdd}
rpower power_s power_b 0.1
cpower power_b 0 1u
xpin_power power_b power pin
voff off_s 0 {vdd}
roff off_s off_b 0.1
coff off_b 0 1u
xpin_off off_b off pin

* returns to the board ground, each through pins of its own; pvss takes two
xpin_pvss 0 pvss pin_pair
xpin_avss 0 avss pin

* the chip's supply decoupling, split between the driver and switch rails as the bench splits pvdd
xdp1 power pvss decap
xdp2 power pvss decap
xdp3 power pvss decap
xdp4 power pvss decap
xdd1 drive pvss decap
xdd2 drive pvss decap
xdd3 drive pvss decap
xda1 avdd avss decap

* 1 MHz carrier-rate square wave through 200 ohm, on the chip ground as the comparator drives it
vin in_s avss pulse(0 {vdd} 100n 2n 2n 498n 1u)
rin in_s in 200

* enables from level shifters: segment under test on, the others off
ren_on vcore en_on_in 50
ren_off en_off_in avss 50
xshift_on avdd avss vcore en_on_in en_on en_on_b level_shifter
xshift_off1 avdd avss vcore en_off_in en_off1 en_off1_b level_shifter
xshift_off2 avdd avss vcore en_off_in en_off2 en_off2_b level_shifter

xphase avdd avss in hi lo nonoverlap

* segment under test, driver and switch on separate supplies to split gate drive from conduction
xdriver drive pvss hi lo en_on gp gn seg_driver
xswitch power pvss gp gn sw power_switch
xroutes pvss gp gn gate_routes

* disabled segments on the shared switch node
xsegment2 off pvss hi lo en_off1 sw segment
xsegment3 off pvss hi lo en_off2 sw segment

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

* on-resistance at |vgs| = vdd, 20 mA forced, sensed at the chip
vron ron_s 0 {vdd}
rron ron_s ron_b 0.1
cron ron_b 0 1u
xpin_ron ron_b ron pin
xron_p ron pvss pvss pvss swp power_switch
iron_p swp 0 20m
xron_n ron pvss ron ron swn power_switch
iron_n ron_s swn 20m

.csparam vdd={vdd}
.tran 0.1n 3.05u

.save v(gp) v(gn) v(vtn) v(vtp) v(ref_s) v(ron) v(swp) v(swn) v(hi) v(lo) v(sw) v(power) v(pvss)
.save i(vdrive) i(voff) i(vavdd)

.control
set num_threads=1
run

let i_drive = -i(vdrive)
let i_off = -i(voff)
let i_phase = -i(vavdd)
meas tran q_drive integ i_drive from=1u to=3u
meas tran q_off integ i_off from=1u to=3u
meas tran q_phase integ i_phase from=1u to=3u

* gate drive and thresholds as vgs of the power devices
let vgs_n = v(gn) - v(pvss)
let vth_n = v(vtn)
let vsg_p = v(power) - v(gp)
let vth_p = v(ref_s) - v(vtp)
meas tran rise_off when vgs_n=vth_n fall=1 td=1u
meas tran rise_on when vsg_p=vth_p rise=1 td=1u
meas tran fall_off when vsg_p=vth_p fall=1 td=1u
meas tran fall_on when vgs_n=vth_n rise=1 td=1u

let drop_p = v(ron) - v(swp)
let drop_n = v(swn) - v(pvss)
meas tran v_ron_p avg drop_p from=1u to=3u
meas tran v_ron_n avg drop_n from=1u to=3u

* rail across the enabled switch at the chip
let rail = v(power) - v(pvss)
meas tran rail_mean avg rail from=1u to=3u
meas tran rail_max max rail from=1u to=3u
meas tran rail_min min rail from=1u to=3u

let ron_p = v_ron_p / 20m
let ron_n = v_ron_n / 20m
let bounce = rail_max - rail_mean
if rail_mean - rail_min > bounce
  let bounce = rail_mean - rail_min
end
let bounce_mv = bounce * 1e3
let gate_energy = q_drive * vdd / 2 * 1e12
let disabled_energy = q_off * vdd / 4 * 1e12
let phase_current = q_phase / 2e-6 * 1e6
let dead_rise = (rise_on - rise_off) * 1e9
let dead_fall = (fall_on - fall_off) * 1e9
let dead_min = dead_rise
let dead_max = dead_fall
if dead_fall < dead_rise
  let dead_min = dead_fall
  let dead_max = dead_rise
end

echo "ron_p_ohm = $&ron_p"
echo "ron_n_ohm = $&ron_n"
echo "gate_energy_pj = $&gate_energy"
echo "disabled_energy_pj = $&disabled_energy"
echo "dead_time_ns_min = $&dead_min"
echo "dead_time_ns_max = $&dead_max"
echo "dead_time_rise_ns = $&dead_rise"
echo "dead_time_fall_ns = $&dead_fall"
echo "nonoverlap_current_ua = $&phase_current"
echo "rail_bounce_mv = $&bounce_mv"
.endc
.end
