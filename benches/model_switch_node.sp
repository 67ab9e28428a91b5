model_switch_node: charge and body-diode drop of the switch node, all three segments disabled
.include $ROOT/cells/segment.spice

.csparam vdd_v={vdd}

vpvdd pvdd 0 {vdd}

* The drivers hold every power gate off, so only junctions and gate overlap load sw.
* two copies: a ramped switch node, and one with a forced current
xseg1 pvdd 0 0 0 0 sw segment
xseg2 pvdd 0 0 0 0 sw segment
xseg3 pvdd 0 0 0 0 sw segment
xdiode1 pvdd 0 0 0 0 swd segment
xdiode2 pvdd 0 0 0 0 swd segment
xdiode3 pvdd 0 0 0 0 swd segment

* up from pvss to pvdd and back, 1 us each way
vramp sw 0 pwl(0 0 0.5u 0 1.5u {vdd} 2u {vdd} 3u 0 3.5u 0)

* positive out of swd
iforce swd 0 0

.option sparse
.control
set num_threads=1
save vramp#branch swd

tran 2n 3.5u 0 2n
let isw = -vramp#branch
meas tran q_up integ isw from=0.5u to=1.5u
meas tran q_down integ isw from=2u to=3u

* Leakage through the off switches adds the same charge to both ramps, so the
* difference holds only the stored charge.
let q = (q_up - q_down) / 2
let sw_charge_pc = q * 1e12
let sw_cap_pf = sw_charge_pc / vdd_v
echo "sw_charge_pc = $&sw_charge_pc"
echo "sw_cap_pf = $&sw_cap_pf"

dc iforce -10m 10m 20m
let diode_high_v = v(swd)[0] - vdd_v
let diode_low_v = -v(swd)[1]
let diode_drop_v = (diode_high_v + diode_low_v) / 2

echo "diode_low_v = $&diode_low_v"
echo "diode_high_v = $&diode_high_v"
echo "diode_drop_v = $&diode_drop_v"
.endc
.end
