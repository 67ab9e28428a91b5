* whole-circuit test harness; the deck sets amp, offset, mode1_v, mode0_v and mode1_at
.include $ROOT/benches/solver.spice
.include $ROOT/benches/supplies.spice

* audio input at mid-rail through 1 kohm
vin in_s 0 sin({vdd/2+offset} {amp} 10k 0 0 0)
rin in_s in 1k

* carrier 1 MHz, 0.6 vdd centre, 0.3 vdd peak to peak, through 200 ohm
vcar carrier_s 0 pulse({0.45*vdd} {0.75*vdd} 0 499.5n 499.5n 0.5n 1u)
rcar carrier_s carrier 200

* clock and reset on vcore, 2 ns edges through 50 ohm
vclk clk_s 0 pulse(0 {vcore} 250n 2n 2n 498n 1u)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 2u 0 2.002u {vcore})
rrst rst_s rst_n 50

* mode and trim pins
* mode1 can rise at mode1_at inside the run, so that one transient holds two forced modes;
* d_cosim keeps its state across reset, so a deck that holds it is never rerun
vmode1 mode1_s 0 pwl(0 {mode1_v*vcore} {mode1_at} {mode1_v*vcore} {mode1_at+2n} {vcore})
rmode1 mode1_s mode1 50
vmode0 mode0_s 0 {mode0_v*vcore}
rmode0 mode0_s mode0 50
vtrim2 trim2_s 0 0
rtrim2 trim2_s trim2 50
vtrim1 trim1_s 0 0
rtrim1 trim1_s trim1 50
vtrim0 trim0_s 0 0
rtrim0 trim0_s trim0 50

.include $ROOT/cells/integrator.spice
.include $ROOT/cells/segment.spice
.include $ROOT/cells/draseg.spice
xdut pvdd pvss avdd avss vcore in carrier sw vcm clk rst_n mode1 mode0 trim2 trim1 trim0 seg2 seg1 seg0 draseg

.include $ROOT/benches/board.spice

* blocking capacitor starts at mid-rail
.ic v(filt)={vdd/2} v(spk)=0

* gate thresholds of the power devices for the dead-time measure, biased as segment_block
* biases them; they sit on copies of the chip's power rails so that they draw nothing from them
eref_p ref_p 0 pvdd 0 1
eref_n ref_n 0 pvss 0 1
itn ref_p vtn 15u
xrefn vtn vtn ref_n ref_n sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
itp vtp ref_n 2u
xrefp vtp vtp ref_p ref_p sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
