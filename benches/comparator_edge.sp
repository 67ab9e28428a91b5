pwm comparator edge and delay against a moving carrier

.csparam vddc={vdd}

.include $ROOT/cells/bias_gen.spice
.include $ROOT/cells/nonoverlap.spice

* supply
vsup raw 0 {vdd}
rsup raw avdd 0.1
csup avdd 0 1u

* carrier, 1 MHz triangle, 0.6 vdd centre, 0.3 vdd peak to peak
vcar car_src 0 pulse({0.45*vdd} {0.75*vdd} 0 500n 500n 1p 1u)

* integrator side held at the low end of the crossing range
vlo lo_src 0 {0.46*vdd}
rlo lo_src inp_lo 1k
rcar_lo car_src inn_lo 200
xb_lo avdd 0 nc_lo ib_lo pk_lo thr_lo bias_gen
xd1_lo nc_lo nc_lo 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2_lo pk_lo pk_lo 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3_lo thr_lo thr_lo 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_lo avdd 0 inp_lo inn_lo out_lo ib_lo pwm_comparator
xn_lo avdd 0 out_lo hi_lo lo_lo nonoverlap

* integrator side held at the high end of the crossing range
vhi hi_src 0 {0.74*vdd}
rhi hi_src inp_hi 1k
rcar_hi car_src inn_hi 200
xb_hi avdd 0 nc_hi ib_hi pk_hi thr_hi bias_gen
xd1_hi nc_hi nc_hi 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2_hi pk_hi pk_hi 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3_hi thr_hi thr_hi 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_hi avdd 0 inp_hi inn_hi out_hi ib_hi pwm_comparator
xn_hi avdd 0 out_hi hi_hi lo_hi nonoverlap

.control
set num_threads=1
save inp_lo inn_lo out_lo inp_hi inn_hi out_hi
tran 0.05n 2.6u 0 0.2n

let v10 = 0.1 * vddc
let v50 = 0.5 * vddc
let v90 = 0.9 * vddc
let dlo = v(inp_lo) - v(inn_lo)
let dhi = v(inp_hi) - v(inn_hi)

* the second period only; out rises when the carrier falls below inp
meas tran rise_lo trig v(out_lo) val=v10 rise=1 td=1.1u targ v(out_lo) val=v90 rise=1 td=1.1u
meas tran fall_lo trig v(out_lo) val=v90 fall=1 td=1.1u targ v(out_lo) val=v10 fall=1 td=1.1u
meas tran rise_hi trig v(out_hi) val=v10 rise=1 td=1.1u targ v(out_hi) val=v90 rise=1 td=1.1u
meas tran fall_hi trig v(out_hi) val=v90 fall=1 td=1.1u targ v(out_hi) val=v10 fall=1 td=1.1u
meas tran rdel_lo trig dlo val=0 rise=1 td=1.1u targ v(out_lo) val=v50 rise=1 td=1.1u
meas tran fdel_lo trig dlo val=0 fall=1 td=1.1u targ v(out_lo) val=v50 fall=1 td=1.1u
meas tran rdel_hi trig dhi val=0 rise=1 td=1.1u targ v(out_hi) val=v50 rise=1 td=1.1u
meas tran fdel_hi trig dhi val=0 fall=1 td=1.1u targ v(out_hi) val=v50 fall=1 td=1.1u

let edge = max(max(rise_lo, fall_lo), max(rise_hi, fall_hi)) * 1e9
let delay = max(max(rdel_lo, fdel_lo), max(rdel_hi, fdel_hi)) * 1e9
echo "edge_ns = $&edge"
echo "delay_ns = $&delay"
.endc
.end
