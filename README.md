# draseg

draseg is a single-ended class-D speaker driver on SKY130, in transistors, for a microcontroller that plays
prompts and alarms into a 32 ohm micro-speaker. It runs from a 3.0 to 3.6 V rail over -40 to 85 C. The
power stage is split into three equal segments, and a level-sensing controller switches only as many of
them as the output power needs, so the gate-drive loss falls at light load while the conduction loss stays
low at full power.

The modulator is a first-order PWM loop. An inverting integrator sums the audio input and the switch node,
a comparator slices its output against the 1 MHz carrier from the board, and a non-overlap generator feeds
one tapered driver and one power switch pair per segment. A peak detector and a threshold comparator tell
the controller (SystemVerilog, on the 1.8 V core rail) whether the signal is above the up or the down
threshold of the present segment count.

```
                      avdd                                          pvdd
 in ──R1 400k──┐       │                                             │
               ├──[int_amp]──vint──[pwm_comparator]──[nonoverlap]────┼──[segment 1: seg_driver + power_switch]──┐
 sw ──R2 400k──┘  C1 10p           carrier ─┘           hi, lo       ├──[segment 2]─────────────────────────────┼── sw
 vcm ──(+)                                                           └──[segment 3]─────────────────────────────┘
                                                      en[2:0] through level_shifter
 in ──[peak_detector]──vpk──[thr_comparator]──above──► seg_ctrl (vcore, d_cosim) ◄── clk, rst_n, mode1..0
 [ref_ladder] vcm, vth (tap select, trim2..0)                │
 [bias_gen] to every analog block                            └──► tap select, en[2:0], seg2..0
 [release] holds every segment off until the bias has run, then starts the stage in a low phase

 off chip:  sw ── 290 uH, 1 ohm ── filt ── 220 uF ── spk ── 32 ohm ── gnd
                                    filt ── 140 nF ── gnd
```

## Results

The comparator, the non-overlap generator and the segment drivers are drawn (`layout/core.py`) and every
whole-circuit deck simulates them from their extracted layouts (capacitance only), with the parallel
fingers that Magic writes as separate devices merged into multi-finger devices (`layout/merge_fingers.py`,
run by `make layout` on the netlists of `signoff extract`). Every other block is
simulated from its schematic. Every supply and return reaches the chip through a package pin of 1.5 nH and
0.1 ohm, and pvdd and pvss through two each. The chip carries seven decoupling banks on pvdd and one on
avdd, each of two stacked MIM layers over a thick-oxide MOS capacitor damped by its own resistor
(`cells/decap.spice`), and MIM plates over each segment's switch array.

![Drawn core: non-overlap generator, PWM comparator and segment driver](doc/core_layout.png)

The drawn blocks, each from `signoff run signoff/NAME.toml` in the clean run of commit 93d64b7
(extracted layout, the four locked corners). The sizes are the bounding boxes of the layouts that
`make layout` draws now; their thick-oxide marker lies 0.18 um past every diff and tap (rule
diff/tap.22), and Magic extracts the same netlists from them, byte for byte, as from that run's:

| Block | Size | Row | Worst (corner) | Verdict |
|---|---|---|---|---|
| pwm_comparator | 48.8 x 16.7 um | comparator edge, at most 5 ns | 0.85 ns (ff_hot) | SIGNOFF PASS, with its planted layout fault caught by LVS |
| nonoverlap | 53.6 x 39.1 um | dead time at the power gates, 4 to 8 ns | 4.18 ns (ff_hot at -40 C), 7.67 ns (ss_hot) | SIGNOFF PASS |
| seg_driver | 42.5 x 31.2 um | gate edge, at most 1 ns | 0.64 ns (ss_hot) | SIGNOFF PASS |

Whole-circuit figures from the clean run of the whole configuration on commit 93d64b7 (`.ci/run` with
an empty HOME, extracted core with merged fingers, options as under "Solver options", inputs 1.188,
0.3773 and 0.1208 V set from tt runs).

| Figure | tt | ff_hot | ss_cold | ss_hot | Limit |
|---|---|---|---|---|---|
| eff_20mw efficiency, three segments | 89.87 % | 88.92 % | 90.65 % | 88.91 % | at least 80 % |
| eff_20mw speaker power | 19.85 mW | 19.92 mW | 19.79 mW | 19.74 mW | 19.6 to 20.4 mW |
| eff_20mw dead time at the power gates, least and longest | 5.34, 5.77 ns | 5.03, 5.43 ns | 5.83, 6.29 ns | 7.25, 7.80 ns | 4 to 8 ns |
| eff_20mw rail bounce, pvdd-pvss at the chip | 118.6 mV | 138.8 mV | 101.7 mV | 99.8 mV | at most 100 mV, open |
| eff_2mw efficiency, controller | 72.48 % | 67.43 % | 76.69 % | 72.60 % | at least 55 % |
| eff_2mw speaker power | 2.000 mW | 2.008 mW | 1.989 mW | 1.980 mW | 1.96 to 2.04 mW |
| eff_2mw dead time at the power gates, least and longest | 5.38, 5.76 ns | 5.04, 5.41 ns | 5.83, 6.27 ns | 7.24, 7.78 ns | 4 to 8 ns |
| eff_2mw model agreement | 0.25 point | 0.37 point | 0.16 point | 0.14 point | at most 3 points |
| loss_0p2mw stage loss, one over three segments | 53.17 % | 51.06 % | 56.31 % | 58.83 % | at most 75 % |
| loss_0p2mw speaker power, one segment | 0.2000 mW | 0.2025 mW | 0.1998 mW | 0.1976 mW | 0.196 to 0.204 mW |
| loop_polarity, switch node below mid-rail | 99.20 mV | 99.58 mV | 99.79 mV | 99.53 mV | 95 to 105 mV |

The speaker's DC power is at most 0.019 % of the load power in every efficiency and loss window (rows
`speaker_dc_*`, at most 0.5 %).

eff_20mw holds three segments and eff_2mw two all through their windows, the loss bench's two halves
one and three, and quiescent one. The loss bench runs its halves as two fresh ngspice runs of 230 us,
one after the other (`benches/loss_0p2mw.py`), each measured over 30 to 230 us. The quiescent figure leaves out the energy stored off chip. A few edges near the tone's peaks were crossed by the solver in one
step of about 7 ns after a quiet stretch at the 50 ns step limit, which the dead-time measure read as an
overlap of up to 4.2 ns. With a 2 ns limit the same edge in `eff_20mw` at ff_hot gives 5.12 ns, and the
efficiency over 30 to 110 us moves from 89.934 to 89.937 % (two `signoff sim` runs of that deck cut to
110 us at ff_hot, one with each limit, extracted core), so the efficiency decks carry the 2 ns limit.

The 0.2 mW input was first set from the tt run at the 2 ns step limit, where 0.1164 V gave 0.1813 mW
(clean run of commit 039a0ca). The 0.1223 V that this gave landed on 0.2006 mW at tt, but the corners
spanned 4.3 % (0.1946 mW at ss_hot to 0.2029 mW at ff_hot), more than the 4 % width of the 2 % window. A
6.25 pF integrating capacitor raised the loop gain at 10 kHz about 1.5 times but moved tt and ss_hot
alike (0.2061 and 0.1999 mW, one-segment halves of `signoff sim loss_0p2mw` on commit eb7e7d3), so the
capacitor is back at 10 pF. With the quiet start the same input gave 0.2024 to 0.2079 mW, a span of
2.7 % with tt 0.5 % over the window (clean run of commit 9c180de). The input is now set again from the
tt run, as the other decks' inputs are: 0.1208 V gave 0.1999 mW at tt (`signoff sim` on commit 7d49071),
and the clean run of commit 93d64b7 reads 0.1976 to 0.2025 mW, inside the window at every corner.

### Start-up

The `release` cell holds both switches of every segment off until the bias has run for about 120 us at
tt (about 85 us at ff_hot, where the bias runs fastest), and meanwhile closes the integrator's loop through a copy of the switch node made from the low phase,
so the modulator waits at its own operating point. It also ties the peak detector's held level to the
input pin, so the controller does not come up on a level left by the ramp. It then starts the stage
about 250 ns into a low phase, where the inductor current of a settled 50 % duty crosses zero. The
release needs no pin. The start-up deck (`quiescent`) ramps avdd in 100 us with vcore 40 us later and no
input, and opens its current window once the speaker stays within 2 mV until the end at 280 us. pvdd is
up from the start in that deck, because with the blocking capacitor started at mid-rail a pvdd ramp from
zero forwards the high-side drain diode and discharges the capacitor through the speaker with the stage
off. Decks with the rails up from t = 0 start with the bias running and the release timer run out.

The table is from `signoff sim signoff/draseg.toml quiescent` on each corner (extracted core, gear
integration, on the tree of commit afaabcd), with eight to ten runs sharing the machine. The clean run
of that commit reads the same pop at every corner and the same figures at tt.

| Figure | tt | ff_hot | ss_cold | ss_hot | Limit |
|---|---|---|---|---|---|
| speaker's largest excursion during start-up | 3.6 mV | 5.4 mV | 8.7 mV | 12.4 mV | at most 20 mV |
| first switching edge | 155.7 us | 120.7 us | 205.7 us | 174.8 us | |
| window start, speaker settled | 180 us | 140 us | 232 us | 203 us | |
| speaker dissipation in the window, share of the supply power | 0.0065 % | 0.0055 % | 0.0080 % | 0.0061 % | at most 1 % |
| supply current with no input | 0.131 mA | 0.188 mA | 0.095 mA | 0.125 mA | at most 0.5 mA at tt |
| segments in the window | 1 | 1 | 1 | 1 | 1 |
| wall minutes of the run | 15 | 18 | 17 | 16 | |

The `startup` bench (schematic) puts the release 116.7 us (tt), 93.4 us (ff_hot), 157.8 us (ss_cold) and
133.4 us (ss_hot) after the bias starts, the same in every rail order, against a row of at least 10 us.

The efficiency figures leave out body-diode reverse recovery and substrate injection during the dead
time, because the kit's junctions carry no stored charge.

### Area

The IP is budgeted at 0.15 mm2 with its decoupling. Only the three drawn blocks have a layout, so the
table below is an estimate (`python3 tools/area.py`, which prints it): a drawn block is its layout's
bounding box, and every other block is its devices' area times an allowance for wiring of 5 for
transistors, 2 for resistors, 1.1 for MIM plates and 1.4 for MOS capacitors under them. A block with
plates over its devices takes the larger of the two footprints, and the controller is its synthesised
cells over the flow's utilisation.

| Block | Count | Each, um2 | Total, mm2 | From |
|---|---|---|---|---|
| decap | 8 | 9708 | 0.0777 | estimate |
| power_switch | 3 | 7200 | 0.0216 | estimate |
| ref_ladder | 1 | 9698 | 0.0097 | estimate |
| peak_detector | 1 | 9479 | 0.0095 | estimate |
| integrator_passives | 1 | 7813 | 0.0078 | estimate |
| release | 1 | 5170 | 0.0052 | estimate |
| int_amp | 1 | 4418 | 0.0044 | estimate |
| seg_driver | 3 | 1327 | 0.0040 | layout |
| seg_ctrl | 1 | 2548 | 0.0025 | estimate, synthesis |
| thr_comparator | 1 | 2542 | 0.0025 | estimate |
| nonoverlap | 1 | 2092 | 0.0021 | layout |
| bias_gen | 1 | 963 | 0.0010 | estimate |
| pwm_comparator | 1 | 812 | 0.0008 | layout |
| level_shifter | 8 | 76 | 0.0006 | estimate |
| sky130_fd_sc_hd__buf_2 | 10 | 5 | 0.0001 | kit cell |
| total | | | 0.1494 | budget 0.15 |

### Solver options

The whole-circuit decks use KLU with device bypass and limit the step to 2 ns (`benches/solver.spice`).
ngspice cuts the truncation-error tolerance trtol from 7 to 1 wherever an XSPICE device is present, here
the controller's bridges. The decks keep 7 (`xtrtol=7`), which halves their time points, except the loss
bench, whose one-segment half runs at 3 and three-segment half at 2.

`make tolerance` (`tools/tolerance.py`) runs the two decks of least margin under candidate sets of
options, each in its own copy of the project with the loss deck's own xtrtol removed, against a tighter
set. The first comparison ran on the
schematic core with package pins, against reltol 1e-4. CPU times were taken
on a loaded machine.

| Options | eff_2mw at ff_hot | CPU min | loss ratio at ss_hot | CPU min | Agrees within 0.5 point |
|---|---|---|---|---|---|
| `klu reltol=1e-4` (reference) | 67.51 % | 56 | 58.96 % | 84 | |
| `klu` | 67.50 % | 27 | 58.96 % | 38 | yes |
| `klu bypass=1` | 67.51 % | 24 | 58.97 % | 34 | yes |
| `klu bypass=1 abstol=1e-10 vntol=1e-5 chgtol=1e-13` | 67.39 % | 12 | 58.00 % | 15 | no |
| `klu reltol=2e-3` | 67.37 % | 17 | 56.10 % | 21 | no |
| `klu bypass=1 reltol=2e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13` | 67.22 % | 7 | 54.45 % | 7 | no |

Every looser set also let the power gates cross their thresholds out of order (least dead time -8 to -13 ns
at ff_hot), which the converged runs do not show. `klu` alone stopped `loss_0p2mw` at tt on a timestep too
small in a quiet phase, so the decks use `klu bypass=1`.

The second comparison ran on the extracted core with merged fingers, against trtol 1
(`python3 tools/tolerance.py --against bypass xtrtol`, with the loss deck's step limit then at 50 ns). The
efficiency deck agrees within 0.23 point, 0.10 ns of dead time and 0.004 mW. The loss deck at trtol 1
stopped at 55.25 us on a timestep too small.

| Options | eff_2mw at ff_hot | dead time | speaker power | CPU min | loss ratio at ss_hot | CPU min |
|---|---|---|---|---|---|---|
| `klu bypass=1` (trtol 1) | 67.72 % | 5.138 ns | 2.010 mW | 31 | stopped | 44 |
| `klu bypass=1 xtrtol=7` | 67.50 % | 5.037 ns | 2.006 mW | 16 | 52.82 % | 7 |

With the 2 ns limit in the loss deck (`signoff sim signoff/draseg.toml loss_0p2mw`, extracted core, trtol 2
and 3 in copies of the project with the deck's xtrtol changed), trtol 1 to 7 give these figures. At trtol 7
the ratio moves up to 0.82 point, more than 0.5.

| Loss deck, 2 ns step | ratio at tt | speaker power at tt | ratio at ss_hot | speaker power at ss_hot | CPU min a run |
|---|---|---|---|---|---|
| trtol 1 | 52.32 % | 0.1813 mW | 57.68 % | 0.1759 mW | 41 to 44 |
| trtol 2 | 52.29 % | 0.1809 mW | 57.72 % | 0.1768 mW | 34 to 36 |
| trtol 3 | 52.29 % | 0.1808 mW | stopped at 364.25 us | | 31 |
| trtol 7 | 51.69 % | 0.1804 mW | 56.86 % | 0.1765 mW | 22 |

Those runs held both halves in one 460 us transient with the 0.1164 V input. On the two fresh halves with
the 0.1223 V input, trtol 2 was run at every corner (`signoff sim signoff/draseg.toml loss_0p2mw` in a copy
of commit b6d7088 with the deck's xtrtol at 2) against the clean run at trtol 1:

| Loss bench, two halves | tt | ff_hot | ss_cold | ss_hot | CPU min a corner, both halves |
|---|---|---|---|---|---|
| trtol 1, ratio | 53.13 % | 50.70 % | 56.11 % | 58.91 % | 52 to 62 |
| trtol 2, ratio | 53.11 % | 50.68 % | 56.11 % | 58.99 % | 37 to 44 |
| trtol 1, speaker power | 0.2008 mW | 0.2031 mW | 0.1981 mW | 0.1945 mW | |
| trtol 2, speaker power | 0.2003 mW | 0.2029 mW | 0.1980 mW | 0.1955 mW | |

The ratio agrees within 0.08 point, but the speaker power at ss_hot moves 0.00105 mW, over the 0.001 mW
that `make tolerance` allows it, and trtol 3 stopped at ss_hot on a timestep too small at a co-simulation
event in the 460 us transient. The three-segment half holds only the ratio's denominator and runs at
trtol 2. Its speaker DC row (`speaker_dc_0p2mw_three`) was not compared between the two.

The one-segment half ran again at trtol 3 and 7 from the decks of the clean run of commit 9c180de (0.1223 V
input, ngspice on that run's one-segment deck with its xtrtol changed, read with that run's three-segment
half at trtol 2). At trtol 3 it ran through at every corner and agrees with trtol 1 within 0.41 point of
ratio and 0.0006 mW of speaker power, so the one-segment half now runs at trtol 3. At trtol 7 its stage
loss reads 2.7 % high at ss_hot, with or without a 1 ns step limit. The three-segment half at trtol 3 moved
the ratio at ss_hot by 0.28 point against trtol 2 and was not taken.

| One-segment half | tt | ff_hot | ss_cold | ss_hot | CPU min a run |
|---|---|---|---|---|---|
| trtol 1, ratio | 52.97 % | 50.87 % | 56.17 % | 59.16 % | 42 to 49, eight runs at once |
| trtol 3, ratio | 53.37 % | 51.01 % | 56.22 % | 59.09 % | 23 to 33, seven to ten at once |
| trtol 7, ratio | | | | 60.76 % | 15 |
| trtol 7 with a 1 ns limit, ratio | | | | 60.72 % | 18 |
| trtol 1, speaker power | 0.2050 mW | 0.2079 mW | 0.2048 mW | 0.2024 mW | |
| trtol 3, speaker power | 0.2047 mW | 0.2074 mW | 0.2042 mW | 0.2023 mW | |
| trtol 7, speaker power | | | | 0.2026 mW | |

The start-up deck runs with gear integration (see `doc/design_failures.rst`). Against the trapezoidal run
at tt (extracted core, 3.2 pF timer), gear reads the pop 3.740 against 3.747 mV, the same release time,
the window dissipation 0.00656 against 0.00654 % and the supply current 0.1302 against 0.1284 mA, and takes
17.4 against 25.8 CPU-minutes; at ss_cold the trapezoidal run had not finished after 63 CPU-minutes.

At trtol 7 with the 50 ns limit, `loop_polarity` at tt read 106.2 mV and `quiescent` at tt 0.164 mA, against
99.3 mV and 0.147 mA at trtol 1. With the 2 ns limit they read 98.7 mV and 0.147 mA (`signoff sim`, extracted
core, runs recorded in commit d35a3d4 on the design before the release cell), so every whole-circuit deck
carries that limit.

### CI time

The clean run of `.ci/run` on commit afaabcd, faults included, took 95.9 minutes on an 8-core machine with
one job a core, and 622 CPU-minutes in all (`/usr/bin/time -v` over the whole run, with an empty HOME:
37197 s user and 126 s system). The spec check of `signoff/draseg.toml` took 87 of those minutes and the
faults 6.6. Its only failures were the open rail bounce and the 0.2 mW speaker power's pending row, which
that run met at every corner and which is now removed. signoff starts the benches in the order in which
the rows first name them, the locked rows first, so `eff_20mw` and `eff_2mw` start at once (20 to 25
minutes each) and the loss bench as soon as the first of them ends. Its one-segment halves took 28 to 31
minutes and its three-segment halves 30 to 33, so the last ended 88 minutes in. The start-up deck took 15
to 18 minutes a corner. The clean run of commit fbd7e02, which removed that pending row, took 95.5
minutes and 651 CPU-minutes (38952 s user and 128 s system) and ended SIGNOFF OPEN, with the rail
bounce its one open row, and SIGNOFF PASS for the three drawn blocks. The clean run of commit 93d64b7, on the same
circuits, took 92.8 minutes and 600 CPU-minutes (35893 s user and 123 s system) and ended the same way,
its spec check taking 83 minutes and its faults 7. The clean run of commit 36a9078, which changes
only text, gave the same figures to the last digit in 118.4 minutes and 776 CPU-minutes (46425 s user and
158 s system), its spec check taking 110 minutes: the same work on the same 8-core machine took 29 % more
CPU time. CI's own run of commit e9b8f86, the next after it, which also changes only text, did not
finish inside its 120 minutes. The clean run of commit 5feed4d, which adds only text, gave the same
figures again in 137.2 minutes and 923 CPU-minutes (55176 s user and 184 s system), its spec check
taking 128 minutes and its faults 6.5. Its first eight jobs, `eff_20mw` and `eff_2mw` at the four
corners, took 41 to 51 minutes against 25 to 31 in the run of 36a9078, so the loss bench started 41 to
47 minutes in, and its corners then took 73 to 85 minutes against 76 to 85. The clean run of commit
e9e3b4b, which changes the drawn cells' thick-oxide marker and leaves their extracted netlists the same
byte for byte, took 170.9 minutes and 897 CPU-minutes (53621 s user and 203 s system) on an 8-core
machine and ended SIGNOFF FAIL: the loss bench passed its 120-minute time-out at every corner, so its
six rows had no value. Its first eight jobs took 30 to 38 minutes, but its one-segment halves took 53
to 62 minutes, against 28 to 31 in the run of afaabcd, and its three-segment halves had not ended 55 to
66 minutes after they started. Every row that gave a value gave the figures above, the spec check took
158 minutes and the faults 9.4 (4 of 4), and the three drawn blocks ended SIGNOFF PASS. On the same
machine with nothing beside it, `signoff sim signoff/draseg.toml loss_0p2mw --corner tt` took 97.8
minutes, 46.7 for its one-segment half (against 28 to 31 with eight runs sharing the machine in the run
of afaabcd) and 51.0 for its three-segment half, and gave the figures above. The loss bench's time-out is
now 180 minutes. The clean run of commit f99870e, which makes that change alone, took 169.7 minutes and
1092 CPU-minutes (65327 s user and 216 s system) on an 8-core machine and ended SIGNOFF OPEN, with the
rail bounce its one open row, and SIGNOFF PASS for the three drawn blocks. Its spec check took 159
minutes (65 of 66 rows) and its faults 8.3 (4 of 4), and every figure of the table above is the same. Its
first eight jobs took 36 to 49 minutes, and the loss bench's corners 101 to 119 minutes (one-segment
halves 47 to 55, three-segment halves 54 to 64). On that machine the first 20 us of `eff_20mw` at tt
alone (the deck of the clean run of e9e3b4b, the same as that of f99870e, cut to 20 us, `rusage all`,
extracted core) took 166 s for 23.5 k points and 88 k iterations, 1.9 ms an iteration against the about 1
ms given below. Run again alone five hours later, the same deck took 146 s, of which 93 s went to loading the
matrix (the device models), 21 s to factoring it and 5 s to solving it. The clean run of commit a6f122b,
which changes only text, took 169.9 minutes and 1116 CPU-minutes (66738 s user and 219 s system) on an
8-core machine and ended SIGNOFF OPEN with the same figures: spec check 160 minutes (65 of 66 rows),
faults 7.1 (4 of 4), first eight jobs 38 to 47 minutes, loss corners 110 to 121 (one-segment halves 51 to
58, three-segment halves 58 to 64). Its jobs, one core each, add up to about 1090 minutes by the times of
their folders' files, so on 8 cores of that speed the spec check takes at least 136 minutes in any order.

The clean run of commit 9c180de took 122.5 minutes and 785 CPU-minutes, over CI's 120, with the start-up
deck past its time-out at two corners. These changes brought it down: the loss bench's one-segment half
runs at trtol 3 (see "Solver options"), the start-up deck with gear integration, the 2 mW window opens at
50 us in a 250 us deck, and the reference ladder's switches are lone pfets, which took 62 of about 560
transistors out of every whole-circuit run and 6 % of its time (20 us of `eff_20mw` at tt, 105 against
112 s with the same load beside it).

Earlier clean runs took 61 minutes and 422 CPU-minutes (commit b6d7088), 66 minutes and 433 CPU-minutes
with the controller's benches (commit 0d1ec55), and 72.6 minutes and about 545 CPU-minutes with the model
(commit 6859f77). `eff_2mw` runs the whole circuit, the model's block decks and the model in one bench,
command benches run their decks one at a time, and the loss bench's three-segment half runs at trtol 2.
The quiet start's release cell and the budgeted decoupling, whose rail rings at about 180 MHz against
85 MHz before, made every whole-circuit point dearer. The whole run is still over the 160 CPU-minutes of
this step, the 200 that 2 cores allow in 120 minutes, and the 30 minutes aimed at on 8 cores (`ci_time`
in `signoff/pending`). A Newton iteration of the whole circuit costs about 1 ms, 0.6 ms of it in device
evaluation, nearly in proportion to the transistors, and the 2 ns step limit sets about 40 % of the
points; the 20 mW deck at tt takes 23.6 k points and 90 k iterations for its first 20 us.

More than half of the points go to the ring of the package pins against the on-chip capacitance. The
deck of `eff_20mw` at tt from the clean run of commit 36a9078 (extracted core), cut to 30 us, takes 48.7 k
time points, 13.2 k of them rejected on truncation error, and 135 k iterations. With the inductance of
every pin at 1 pH it takes 21.4 k points, with only the pvdd and pvss pins at 1 pH 34.0 k, and with only
the avdd, avss and vcore pins at 1 pH 35.8 k. A larger Newton limit (itl4 40) gives the same points,
gear integration 55.7 k points, and bypass off 226 k iterations. Moving each bank's MIM plates behind the
damping resistor and its MOS capacitor across the rail cut the points to 40.4 k at 4 ohm a bank, with
the pvdd excursion over 20 to 30 us at 90.1 against 89.2 mV, and to 37.2 k at 8 ohm, with 99.7 mV. It was
not kept, because the MOS capacitor's channel resistance, which the kit's model leaves out, would then
sit in the path of the first dip, so that the simulated bounce would read low. A damped 3.4 pF
capacitor on vcore (thin oxide, about 30 ohm) cut the ring there from 89 to 28 mV peak to peak (2 to 3 us
of a 3 us run of the same deck) but took 59.7 k points.

### Other results

`doc/crossings.rst` holds the short benches at five crossings of supply, temperature and passives
(`make crossings`, extracted core, SIGNOFF PASS with 17 of 17 rows). Over 8 mismatch samples at tt in
the clean run of commit 93d64b7: the threshold path's offset before trim has a sigma of 3.03 mV, which
needs trim codes from -2.66 to +1.88 steps at three sigma against the range of -4 to +3 (`thr_path`,
schematic); the dead time across three segments lies between 5.445 and 5.730 ns (`dead_time_spread`,
extracted core); and for a 100 mV input the switch node settles 97.7 to 102.9 mV below mid-rail, a sigma
of 1.6 mV (`loop_polarity`, extracted core). The model's rows (`tracking_loss`, `tracking_loss_mismatch`,
`model_agreement` and `thd_n_1khz_10mw`) are held in sign-off, and their figures are not yet written into
the datasheet. Everything not met or not built is listed in `signoff/pending`.

### Controller

`seg_ctrl` is checked by a Verilator testbench (`tb/seg_ctrl_tb.sv`) against a cycle model of its rules:
reset to one segment, the tap alternating every 8 clocks, up after two highs on U(n), down after 256 quiet
down-samples, no step past one or three, and the four modes. Directed cases come first, then 400 seeded
random stretches of loud, quiet and mixed input with mode changes and asynchronous resets, compared on
every clock. Icarus runs a reset test (`tb/seg_ctrl_reset_tb.sv`) that fails on any unknown output after
reset in each mode. A count of 0, which reset never leaves, decodes to one segment, and the testbench
checks it in the power-up state before the first reset.

The controller goes through the kit's stock OpenROAD flow on sky130hd (`flow/flow.py`) with the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries and a 5 % derate. These figures are from
`signoff sim signoff/draseg.toml logic` and `signoff sim signoff/draseg.toml flow`:

| Figure | Value | Limit |
|---|---|---|
| testbench and reset-test failures, 4 seeds | 0 | 0 |
| up and down steps seen over the 4 seeds | 359 and 294 | |
| setup slack at 1 MHz | 798.7 ns | at least 0 |
| hold slack | 0.207 ns | at least 0 |
| detailed-route violations | 0 | 0 |
| power at 1 MHz, worse corner | 1.64 uW | at most 10 uW |
| standard cells | 124 | |

The power comes from OpenSTA's default switching activity. It is the figure that the efficiency decks
may add for the logic, against the 10 uW allowance.

## Use

| Command | What it does |
|---|---|
| `make run-tt` | builds the controller and runs the whole circuit at tt with the controller active (`eff_2mw`); prints efficiency, gain, switching frequency and segment count |
| `make layout` | draws the core into `build/gds/` and writes its merged extracted netlists into `build/pex/` (`make layout-png` renders `doc/core_layout.png`) |
| `make check` | runs the tests (`python3 -m pytest -q tests`) and then `signoff run` on every configuration in `signoff/` |
| `make tolerance` | compares the whole-circuit solver options against a converged run, outside CI |
| `make crossings` | runs the short benches at the crossings, outside CI |
| `make logic` | runs the controller's testbench over its seeds and the reset test into `build/logic/` |
| `make flow` | runs the controller through the stock OpenROAD flow into `build/flow/` |

`make check` runs `signoff run` on every configuration in `signoff/` and fails on SIGNOFF FAIL or ERROR. `.ci/run` installs what it needs, builds, runs `make check` and prints `signoff/pending`.

The project needs `signoff`, the team's sign-off command, on the path. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`.

Other tools: ngspice 45 with XSPICE `d_cosim` and its `vlnggen` script, Verilator, Icarus Verilog, the
OpenROAD flow scripts (`$FLOW_HOME`) with OpenROAD and Yosys, the SKY130 kit under
`$PDK_ROOT`, and Python with numpy, scipy, matplotlib, gdstk and pytest (and the klayout module for the layout picture). Magic, Netgen and KLayout serve the drawn blocks' checks.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| pvdd, pvss | supply | 3.0 to 3.6 V | segment drivers and power switches; two package pins each |
| avdd, avss | supply | 3.0 to 3.6 V | every other analog block and the level shifters |
| vcore | supply | 1.62 to 1.98 V | controller and its kit buffers (ground avss) |
| in | input | analog | audio input, DC at vdd/2, 400 kohm |
| carrier | input | analog | 1 MHz triangle, centred at 0.6 vdd, 0.3 vdd peak to peak |
| sw | output | analog | switch node to the LC filter |
| vcm | output | analog | mid-rail reference |
| clk | input | vcore | 1 MHz clock |
| rst_n | input | vcore | asynchronous reset, active low; starts at one segment |
| mode1, mode0 | input | vcore | 00 automatic, 01 one segment, 10 two, 11 three |
| trim2, trim1, trim0 | input | vcore | threshold trim, two's complement, about 4 mV a step |
| seg2, seg1, seg0 | output | vcore | segment enables |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file; `integrator`, `segment` and `draseg` are levels included by the decks |
| `rtl/` | `seg_ctrl.sv` and its d_cosim wrapper |
| `tb/` | the controller's Verilator testbench, its Icarus reset test and `logic.py`, which runs both |
| `flow/` | the controller's ORFS configuration and constraints, and `flow.py`, which runs the flow and reads its reports |
| `benches/` | ngspice decks, the board and supply files, and `measure.py` for the whole-circuit figures |
| `tables/` | gm/ID and gate-delay tables of the g5v0d10v5 devices, generated by `tools/gmid_tables.py` |
| `signoff/` | the sign-off configurations, the copies of the locked limits and the pending list |
| `layout/` | `core.py`, the gdstk script of the drawn core, and `merge_fingers.py` for its extracted netlists |
| `crossings/` | the configuration of the crossings |
| `tools/` | table, tolerance and layout-picture scripts |
| `doc/` | datasheet, port note, design review, design failures and the crossings |
| `tests/` | tests of the measurement code, the loss bench's decks, the controller's figures, the finger merge and the tolerance table, and the planted faults in `tests/faults/` |
