bias generator start-up on a supply ramp

* fast ramp, 100 us
vrf rawf 0 pwl(0 0 100u {vdd})
rsf rawf avddf 0.1
csf avddf 0 1u
xbf avddf 0 ampf cmpf pkf thrf bias_gen
vmf ampf ampf_d 0
xdf ampf_d ampf_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcf cmpf cmpf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpf pkf pkf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtf thrf thrf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* slow ramp, 10 ms
vrs raws 0 pwl(0 0 10m {vdd})
rss raws avdds 0.1
css avdds 0 1u
xbs avdds 0 amps cmps pks thrs bias_gen
vms amps amps_d 0
xds amps_d amps_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs cmps cmps 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xps pks pks 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts thrs thrs 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* release after the bias in each rail order: 100 us avdd ramp, vcore late, first or with it
* The phases run at 100 kHz for 400 us only, so that the 10 ms ramp above stays cheap; the
* latches only need an edge of each.
vhi hi_s 0 pulse(0 {vdd} 1u 2n 2n 4.5u 10u 40)
rhi hi_s hi 200
vlo lo_s 0 pulse(0 {vdd} 6u 2n 2n 4.5u 10u 40)
rlo lo_s lo 200

* vcore 40 us after avdd
vr_late raw_late 0 pwl(0 0 100u {vdd})
rs_late raw_late avdd_late 0.1
cs_late avdd_late 0 1u
vc_late rawc_late 0 pwl(0 0 40u 0 140u {vcore})
rc_late rawc_late vcore_late 0.1
cc_late vcore_late 0 1u
xb_late avdd_late 0 amp_late cmp_late pk_late thr_late bias_gen
vm_late amp_late amp_late_d 0
xd_late amp_late_d amp_late_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_late cmp_late cmp_late 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_late pk_late pk_late 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt_late thr_late thr_late 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xls_late avdd_late 0 vcore_late vcore_late en_late_h en_late_l level_shifter
xrel_late avdd_late 0 amp_late_d hi lo 0 0 en_late_h g2_late g1_late g0_late sum_late 0 vpk_late release
xpk_late vpk_late 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
cg_late g0_late 0 40f
csum_late sum_late 0 10p
bon_late on_late 0 v = v(g0_late) - 0.5*v(avdd_late) - 0.1

* vcore already up
vr_first raw_first 0 pwl(0 0 100u {vdd})
rs_first raw_first avdd_first 0.1
cs_first avdd_first 0 1u
vc_first rawc_first 0 pwl(0 {vcore} 1 {vcore})
rc_first rawc_first vcore_first 0.1
cc_first vcore_first 0 1u
xb_first avdd_first 0 amp_first cmp_first pk_first thr_first bias_gen
vm_first amp_first amp_first_d 0
xd_first amp_first_d amp_first_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_first cmp_first cmp_first 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_first pk_first pk_first 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt_first thr_first thr_first 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xls_first avdd_first 0 vcore_first vcore_first en_first_h en_first_l level_shifter
xrel_first avdd_first 0 amp_first_d hi lo 0 0 en_first_h g2_first g1_first g0_first sum_first 0 vpk_first release
xpk_first vpk_first 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
cg_first g0_first 0 40f
csum_first sum_first 0 10p
bon_first on_first 0 v = v(g0_first) - 0.5*v(avdd_first) - 0.1

* vcore with avdd
vr_with raw_with 0 pwl(0 0 100u {vdd})
rs_with raw_with avdd_with 0.1
cs_with avdd_with 0 1u
vc_with rawc_with 0 pwl(0 0 100u {vcore})
rc_with rawc_with vcore_with 0.1
cc_with vcore_with 0 1u
xb_with avdd_with 0 amp_with cmp_with pk_with thr_with bias_gen
vm_with amp_with amp_with_d 0
xd_with amp_with_d amp_with_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_with cmp_with cmp_with 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_with pk_with pk_with 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt_with thr_with thr_with 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xls_with avdd_with 0 vcore_with vcore_with en_with_h en_with_l level_shifter
xrel_with avdd_with 0 amp_with_d hi lo 0 0 en_with_h g2_with g1_with g0_with sum_with 0 vpk_with release
xpk_with vpk_with 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
cg_with g0_with 0 40f
csum_with sum_with 0 10p
bon_with on_with 0 v = v(g0_with) - 0.5*v(avdd_with) - 0.1
.control
set num_threads=1
save vmf#branch vms#branch avddf avdds vm_late#branch vm_first#branch vm_with#branch on_late on_first on_with
tran 0.2u 10.4m 0 2u

* a measure that finds nothing leaves these failing values in place
let t_fast = 1
let t_slow = 1
meas tran t_fast when vmf#branch=1u rise=1
meas tran t_slow when vms#branch=1u rise=1

* settled level and worst deviation over the last 100 us of each window
meas tran end_fast find vmf#branch at=400u
meas tran max_fast max vmf#branch from=300u to=400u
meas tran min_fast min vmf#branch from=300u to=400u
meas tran low_fast min vmf#branch from=150u to=400u
meas tran end_slow find vms#branch at=10.4m
meas tran max_slow max vms#branch from=10.3m to=10.4m
meas tran min_slow min vms#branch from=10.3m to=10.4m
meas tran low_slow min vms#branch from=10.1m to=10.4m

let err_fast = 100 * max(max_fast - end_fast, end_fast - min_fast) / end_fast
let err_slow = 100 * max(max_slow - end_slow, end_slow - min_slow) / end_slow

* a current that falls below half of 2 uA after the ramp counts as no start
let start_fast = t_fast * 1e6
let start_slow = t_slow * 1e3
if low_fast < 1u
  let start_fast = 1e6
end
if low_slow < 1u
  let start_slow = 1e6
end

echo "start_us = $&start_fast"
echo "bias_error_pct = $&err_fast"
echo "slow_start_ms = $&start_slow"
echo "bias_error_slow_pct = $&err_slow"
let settled = end_fast * 1e6
echo "settled_ua = $&settled"

* release against bias start in each rail order; a release that never comes reads as one at 0
let t_bias_late = 1
let t_on_late = 0
meas tran t_bias_late when vm_late#branch=1u rise=1
meas tran t_on_late when on_late=0 rise=1
let margin_late = (t_on_late - t_bias_late) * 1e6
let release_late = t_on_late * 1e6
echo "release_late_us = $&release_late"
let t_bias_first = 1
let t_on_first = 0
meas tran t_bias_first when vm_first#branch=1u rise=1
meas tran t_on_first when on_first=0 rise=1
let margin_first = (t_on_first - t_bias_first) * 1e6
let release_first = t_on_first * 1e6
echo "release_first_us = $&release_first"
let t_bias_with = 1
let t_on_with = 0
meas tran t_bias_with when vm_with#branch=1u rise=1
meas tran t_on_with when on_with=0 rise=1
let margin_with = (t_on_with - t_bias_with) * 1e6
let release_with = t_on_with * 1e6
echo "release_with_us = $&release_with"
let margin = min(margin_late, min(margin_first, margin_with))
echo "release_margin_us = $&margin"
.endc
.end
