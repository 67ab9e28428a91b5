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

 off chip:  sw ── 290 uH, 1 ohm ── filt ── 220 uF ── spk ── 32 ohm ── gnd
                                    filt ── 140 nF ── gnd
```

## Results

The comparator, the non-overlap generator and the segment drivers are drawn (`layout/core.py`) and every
whole-circuit deck simulates them from their extracted layouts (capacitance only). Every other block is
simulated from its schematic. Every supply and return reaches the chip through a package pin of 1.5 nH and
0.1 ohm, and the chip carries damped MIM decoupling (`cells/decap.spice`).

![Drawn core: non-overlap generator, PWM comparator and segment driver](doc/core_layout.png)

The drawn blocks, each from `signoff run signoff/NAME.toml` (extracted layout, the four locked corners):

| Block | Size | Row | Worst (corner) | Verdict |
|---|---|---|---|---|
| pwm_comparator | 48.7 x 16.6 um | comparator edge, at most 5 ns | 0.85 ns (ff_hot) | SIGNOFF PASS, with its planted layout fault caught by LVS |
| nonoverlap | 53.6 x 39.0 um | dead time at the power gates, 4 to 8 ns | 4.19 ns (ff_hot at -40 C), 7.68 ns (ss_hot) | DRC, LVS and both rows met |
| seg_driver | 42.5 x 31.2 um | gate edge, at most 1 ns | 0.64 ns (ss_hot) | SIGNOFF PASS |

Whole-circuit figures from the clean run of the whole configuration on commit 04f2af3 (`.ci/run` with
an empty HOME, extracted core, `klu bypass=1`, inputs 1.188, 0.3773 and 0.1164 V set from tt runs):

| Figure | tt | ff_hot | ss_cold | ss_hot | Limit |
|---|---|---|---|---|---|
| eff_20mw efficiency, three segments | 89.80 % | 88.84 % | 90.53 % | 88.82 % | at least 80 % |
| eff_20mw speaker power | 20.01 mW | 19.87 mW | 19.73 mW | 19.66 mW | 19.6 to 20.4 mW |
| eff_20mw least dead time at the power gates | 5.42 ns | 5.11 ns | 5.89 ns | 7.34 ns | at least 4 ns |
| eff_2mw efficiency, controller | 72.67 % | 67.67 % | 76.83 % | 72.78 % | at least 55 % |
| eff_2mw speaker power | 2.002 mW | 2.010 mW | 1.993 mW | 1.976 mW | 1.96 to 2.04 mW |
| eff_2mw least dead time at the power gates | 5.45 ns | 5.14 ns | 5.92 ns | 7.38 ns | at least 4 ns |
| loss_0p2mw stage loss, one over three segments | 52.4 % | 50.0 % | unfinished | 57.7 % | at most 75 % |
| loss_0p2mw speaker power, one segment | 0.1999 mW | 0.1837 mW | unfinished | 0.1762 mW | 0.196 to 0.204 mW, open |
| loop_polarity, switch node below mid-rail | 99.51 mV | 99.57 mV | 99.22 mV | 98.46 mV | 95 to 105 mV |

eff_20mw holds three segments and eff_2mw two all through their windows, and the loss deck one and then
three. With the energy stored off chip taken out, the supply current with no input is 0.143 mA at tt
and 0.132 to 0.179 mA at the other corners (`signoff sim signoff/draseg.toml quiescent`, after that run).
Rail bounce at 20 mW is 71 to 97 mV. A few edges near the tone's peaks were crossed by the solver in one
step of about 7 ns after a quiet stretch at the 50 ns step limit, which the dead-time measure read as an
overlap of up to 4.2 ns. With a 2 ns limit the same edge in `eff_20mw` at ff_hot gives 5.12 ns, and the
efficiency over 30 to 110 us moves from 89.934 to 89.937 % (two `signoff sim` runs of that deck cut to
110 us at ff_hot, one with each limit, extracted core), so the efficiency decks carry the 2 ns limit.

The efficiency figures leave out body-diode reverse recovery and substrate injection during the dead
time, because the kit's junctions carry no stored charge.

### Solver options

`make tolerance` (`tools/tolerance.py`) runs the two decks of least margin under each candidate set of
options, each in its own copy of the project, against a converged run at reltol 1e-4. The figures below
are from those runs on the schematic core with package pins (the reference and the default set were run
again with a longer limit after the first pass timed out at 30 minutes). CPU times were taken on a loaded
machine.

| Options | eff_2mw at ff_hot | CPU min | loss ratio at ss_hot | CPU min | Agrees within 0.5 point |
|---|---|---|---|---|---|
| `klu reltol=1e-4` (reference) | 67.51 % | 56 | 58.96 % | 84 | |
| `klu` | 67.50 % | 27 | 58.96 % | 38 | yes |
| `klu bypass=1` | 67.51 % | 24 | 58.97 % | 34 | yes |
| `klu bypass=1 abstol=1e-10 vntol=1e-5 chgtol=1e-13` | 67.39 % | 12 | 58.00 % | 15 | no |
| `klu reltol=2e-3` | 67.37 % | 17 | 56.10 % | 21 | no |
| `klu bypass=1 reltol=2e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13` | 67.22 % | 7 | 54.45 % | 7 | no |

Every looser set also let the power gates cross their thresholds out of order (least dead time -8 to -13 ns
at ff_hot), which the converged runs do not show. The decks use `klu bypass=1`, because `klu` alone
stopped `loss_0p2mw` at tt on a timestep too small in a quiet phase.

### CI time

The clean run of `.ci/run` on commit 04f2af3, faults included, ran on an 8-core machine with one job a core.
signoff starts the benches in the order of the locked rows, so the four 460 us loss decks waited about 35
minutes for the efficiency decks. The whole-circuit runs took about 815 CPU-minutes in all (eff_20mw 154,
eff_2mw 176, loss_0p2mw about 300 with 100 or more at ss_cold, loop_polarity with its 8 samples 127,
quiescent 27). After 135 minutes the loss deck at ss_cold was still running at about 100 CPU-minutes, and its
output had slowed to about 27 time points a second against 140 for the loss deck at tt, so it may be
crawling through a region of tiny steps. That is over the 120 minutes that CI is given and far over the
30-minute aim. The converged options do not fit that aim on 8 cores, nor
the 2-core budget. `make check` now runs 1.5 jobs a core so that the loss decks start with the efficiency
decks, which should bring a run near the 102 minutes that the CPU time sets on 8 cores; that has not been
measured yet.

### Other results

`doc/crossings.rst` holds the short benches at five crossings of supply, temperature and passives
(`make crossings`, extracted core, SIGNOFF PASS with 17 of 17 rows). The threshold path's offset before
trim has a sigma of 3.28 mV over 8 samples at tt, which needs trim codes from -2.95 to +1.98 steps at
three sigma against the range of -4 to +3 (`thr_path`, schematic). The dead time across three segments
over 8 mismatch samples at tt lies between 5.56 and 5.87 ns (`dead_time_spread`, schematic core). For a 100 mV input the switch
node settles 96.7 to 105.8 mV below mid-rail over 8 mismatch samples at tt, a sigma of 2.7 mV (`loop_polarity`
in the clean run above). The model and the logic's bench and flow are not built yet. Everything not met or
not built is listed in `signoff/pending`.

## Use

| Command | What it does |
|---|---|
| `make run-tt` | builds the controller and runs the whole circuit at tt with the controller active (`eff_2mw`); prints efficiency, gain, switching frequency and segment count |
| `make layout` | draws the core into `build/gds/` (`make layout-png` renders `doc/core_layout.png`) |
| `make check` | runs the tests (`python3 -m pytest -q tests`) and then `signoff run` on every configuration in `signoff/` |
| `make tolerance` | compares the whole-circuit solver options against a converged run, outside CI |
| `make crossings` | runs the short benches at the crossings, outside CI |

`make check` runs `signoff run` on every configuration in `signoff/` and fails on SIGNOFF FAIL or ERROR. `.ci/run` installs what it needs, builds, runs `make check` and prints `signoff/pending`.

The project needs `signoff`, the team's sign-off command, on the path. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`.

Other tools: ngspice 45 with XSPICE `d_cosim` and its `vlnggen` script, Verilator, the SKY130 kit under
`$PDK_ROOT`, and Python with numpy, scipy, matplotlib, gdstk and pytest (and the klayout module for the layout picture). Magic, Netgen and KLayout serve the drawn blocks' checks.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| pvdd, pvss | supply | 3.0 to 3.6 V | segment drivers and power switches |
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
| `benches/` | ngspice decks, the board and supply files, and `measure.py` for the whole-circuit figures |
| `tables/` | gm/ID and gate-delay tables of the g5v0d10v5 devices, generated by `tools/gmid_tables.py` |
| `signoff/` | the sign-off configurations, the copies of the locked limits and the pending list |
| `layout/` | `core.py`, the gdstk script of the drawn core |
| `crossings/` | the configuration of the crossings |
| `tools/` | table, tolerance and layout-picture scripts |
| `doc/` | design review and design failures |
| `tests/` | tests of the measurement code, and the planted faults in `tests/faults/` |
