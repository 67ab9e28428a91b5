model_noise: integrator noise at sw with the modulator as its small-signal gain
.include $ROOT/cells/integrator.spice

.csparam vdd_v={vdd}

* supply and bias
vavdd avdd 0 {vdd}
xbias avdd 0 ib_amp ib_cmp ib_pk ib_thr bias_gen
xdcmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdpk ib_pk ib_pk 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdthr ib_thr ib_thr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vcm from the ladder at trim code 0, unbypassed as in the chip
xref avdd 0 vcm vth 0 0 0 0 0 ref_ladder

* input at mid-rail through 1 kohm
vin in_s 0 dc {vdd/2} ac 1
rin in_s in 1k

xint avdd 0 in sw vcm vint ib_amp integrator

* modulator: sw is high while vint is above the carrier (0.45 to 0.75 vdd), so the mean of
* sw rises by 1/0.3 V for each volt on vint and the inverting integrator closes the loop
bsw sw 0 v = {vdd/2} + (v(vint) - {0.6*vdd}) / 0.3

* R1 and R2 alone: copies around a noiseless amplifier, with 0.1 V across them to read their values
vin_r in_r 0 dc {vdd/2 + 0.1} ac 1
vcm_r vcm_r 0 {vdd/2}
xr1_r in_r sum_r 0 sky130_fd_pr__res_high_po w=0.69 l=846.4
xr2_r sw_r sum_r 0 sky130_fd_pr__res_high_po w=0.69 l=846.4
c1_r sum_r vint_r 10p
eamp_r vint_r 0 vcm_r sum_r 1e6
bsw_r sw_r 0 v = {vdd/2} + (v(vint_r) - {0.6*vdd}) / 0.3

* absolute temperature of the run
btemp kelvin 0 v = temper + 273.15

* KLU gives wrong .noise results
.option sparse

.control
set num_threads=1

op
let current = -vin_r#branch
let r1 = (v(in_r) - v(sum_r)) / current
let r2 = (v(sum_r) - v(sw_r)) / current

* both resistors to sw at the in-band gain R2/R1
let expected = sqrt(4 * 1.380649e-23 * v(kelvin) * (r2 * r2 / r1 + r2) * (20e3 - 20))
let expected_resistor_noise_uv = expected * 1e6
let r1_kohm = r1 / 1e3
let r2_kohm = r2 / 1e3
set expected_s = $&expected_resistor_noise_uv
set r1_s = $&r1_kohm
set r2_s = $&r2_kohm

* band and spot figures, each read from the plot that its run leaves current
noise v(sw) vin dec 20 20 20k
let total = onoise_total * 1e6
set total_s = $&total
noise v(sw) vin dec 1 1k 1k
let spot = onoise_spectrum * 1e9
set spot_s = $&spot
noise v(sw_r) vin_r dec 20 20 20k
let resistors = onoise_total * 1e6
set resistors_s = $&resistors

echo "noise_sw_uv = $total_s"
echo "noise_density_nv = $spot_s"
echo "resistor_noise_uv = $resistors_s"
echo "expected_resistor_noise_uv = $expected_s"
echo "r1_kohm = $r1_s"
echo "r2_kohm = $r2_s"

* A nan, zero or negative noise voids the run.
let sane = 1
if $total_s > 0
else
  let sane = 0
end
if $resistors_s > 0
else
  let sane = 0
end
if $spot_s > 0
else
  let sane = 0
end
if sane = 0
  echo "error: noise is nan, zero or negative"
  quit 1
end
.endc
.end
