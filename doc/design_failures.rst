Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix.

PWM comparator without pulses at tt
   With L = 0.5 um mirrors the three-mirror OTA had a gain of about 30. At the 0.46 vdd end of the
   crossing range the carrier overdrive is only 33 mV, so no output pulse came. Every mirror is now
   L = 1 um. The delay is about 14 ns and the edge about 0.6 ns (``comparator_edge`` at tt, schematic).

Start-up pull-up beyond the model bins
   A pfet_g5v0d10v5 of L = 30 um has no model bin (the kit stops at L = 20 um), and ngspice stopped with
   "could not find a valid modelname". The pull-up is now two W = 0.42 um, L = 20 um devices in series.

Size notes broke device lines
   A ``*`` in mid-line is not a comment in ngspice, so the first size notes beside devices were read as
   parameters. Size notes now follow ``$``.

Peak-detector bleed spread of four to one
   The first bleed stack drooped 5.4 % at ff_hot and fell only 35 V/s at ss_cold, because the bias
   current itself runs from 1.4 uA (ss_cold) to 2.9 uA (ff_hot) on top of the weak-inversion mirror ratio.
   A ten-device stack (ratio 1/2260) keeps ff_hot under 5 %. The held level now takes about 10 ms to drain
   at ss_cold (``peak_step``, schematic).

Threshold comparator without hysteresis
   With the cross-coupled load pair at 0.35 of the diodes the positive-feedback loop never latched and the
   hysteresis was 0.2 mV. The cross pair is now 1.08 times the diodes, which gives 1.9 to 3.2 mV over the
   corners (``ref_taps``, schematic).

Mid-rail reference off by 0.85 mV at ss_hot
   The two ladder halves had different numbers of resistor heads, whose resistance does not track the body
   over corners. The lower half is now built from the same pieces as the upper half, and the error is
   0.012 mV (``ref_taps`` at ss_hot, schematic).

Ramp source ringing in the ladder bench
   Driving the comparator input as the threshold plus a ramp through a controlled source made a numerical
   loop through the comparator gate onto the high-impedance threshold node. The ramp is now placed around
   the nominal U(1) level from an independent source.

Power switch on-resistance over 3.5 ohm
   The first estimate of 600 um n and 1900 um p gave 3.86 and 3.79 ohm at tt. The switches are now 720 um
   and 2160 um, sized at ss_hot with small drain voltage, which gives 4.28 ohm there (``segment_block``,
   schematic).

Dead time under 4 ns
   The first delay lines of the non-overlap generator had 4 x 4 um gate loads and gave 2.5 ns at tt and
   1.8 ns at ff, -40 C, 3.6 V. The loads are now 6.4 x 6.4 um, set from a linear fit of dead time against
   load area at both extremes, which gives 4.2 ns there and 7.7 ns at ss_hot (``segment_block``, schematic).

Gate energy over the driver allowance
   With a fan-out of 6 in the last driver stages a segment took 71 pJ a cycle at tt, over the 66 pJ that
   20 uA at 1 MHz allows. A fan-out of 7 there and smaller early stages gave 67 pJ with edges under 1 ns
   (``segment_block`` at tt, schematic).

Control-section measures rejected
   ngspice's control-section ``meas`` rejects expressions such as ``avg v(a)-v(b)``. Each node is measured
   on its own and the difference is taken with ``let``.

Whole-circuit run too slow
   At the default tolerances a 60 us run of the whole circuit took 195 CPU-seconds, most of it in device
   evaluation around the switch-node edges (about 450 time points a period). The whole-circuit decks now
   use KLU, device bypass, looser tolerances (reltol 2e-3, abstol 1e-10, vntol 1e-5, chgtol 1e-13) and a
   50 ns step limit. ``eff_2mw`` at tt now takes 197 CPU-seconds (``make run-tt``, schematic), and
   ``eff_20mw`` at tt read 90.18 % against 90.02 % at the default tolerances.

Extra pulse counted at 20 mW
   With the looser tolerances ``eff_20mw`` at tt read 1005 kHz. The switch node turned back up for 0.3 ns
   while crossing mid-rail on a falling edge, and a single mid-rail threshold counted it as a rising edge.
   Edges are now counted only when the switch node passes 75 % of vdd after having been below 25 %.

Speaker power under its nominal
   The efficiency decks deliver 1 to 6 % less than 20, 2 and 0.2 mW (``signoff run``, schematic). The
   switch-node fundamental is 0.57 % under the input at 2 mW and tt, while the filter passes exactly its
   calculated 0.957. The dead time of 5 to 8 ns takes about 28 mV off the fundamental at sw, and the
   first-order loop, with a gain of about 13 at 10 kHz, leaves about 2 mV of it. This is not fixed. The
   dead-time floor of 4 ns and the loop gain set by the integrator and the carrier leave too little room,
   and the rows stay in ``signoff/pending``.

Supply rails on package pins
   With every supply and return through a pin of 1.5 nH and 0.1 ohm and no decoupling on the chip,
   pvdd-pvss swung from 1.88 to 4.33 V at 20 mW and tt (a 25 us run of the whole circuit, schematic). The
   chip now carries MIM decoupling across both rails. 200 pF held the swing to 0.16 V and 500 pF to
   0.10 V, but the undamped banks rang for about 30 ns after every edge and made a quiescent run four
   times slower (4 minutes for 60 us). Each bank now pairs 50 pF with 100 pF behind a 24 ohm
   ``res_generic_po``, so the rail is damped near sqrt(L/C). Ten banks on pvdd and two on avdd hold the
   bounce to about 45 mV in ``segment_block`` at tt and 59 mV in ``eff_2mw`` at ff_hot (schematic), and the
   quiescent run is back to about a minute.

Comparator delay after extraction
   The drawn comparator's internal nets carry 11 to 14 fF of wiring against the 5 fF that the schematic
   estimated, and the coupling of ``oa`` to ``ob`` is multiplied by the first inverter's gain. The first
   drawing gave a 0.93 ns edge at tt. Same-net gates are joined in poly and the inverters' diffusion
   straps are widened to 0.6 um, which gives 0.73 ns at tt and at most 0.85 ns at ff_hot, with the delay
   grown from 12.7 to 17.2 ns (``signoff run signoff/pwm_comparator.toml``, extracted layout).

Converged whole-circuit runs over the time-out
   With the package pins and the decoupling in place, ``eff_2mw`` at ff_hot and ``loss_0p2mw`` at
   ss_hot did not finish within the default 30-minute limit of a bench at reltol 1e-4 or at the default
   tolerances (``make tolerance``, schematic). The whole-circuit benches now set ``minutes``, and the
   tolerance comparison was run again with a longer limit.

Threshold path offset beyond the trim range
   Before trim the threshold path's offset had a sigma of 10.0 mV over 8 samples at tt, so three sigma
   of the trim code spanned -7.4 to +7.6 steps against -4 to +3 (``thr_path``, run ``build/match/base_mm``,
   schematic). The cause was the input pairs and pmos loads of the peak detector and the threshold
   comparator, at 5 to 10 um2 each. They now have 16 times that area at the same W/L and current, the
   comparator's loads only 4 times because their gate capacitance slows the latch, and the sigma is
   3.3 mV with -2.9 to +2.0 steps (run ``build/match/final_mm``, schematic).

Non-overlap dead time over its ceiling once drawn
   The wiring of the drawn generator, about 9 fF on each delay-line node and 22 fF on each late phase,
   raised the longer dead time at ss_hot from 7.70 ns on the schematic to 8.23 ns on the extracted layout,
   and the shorter one at ff_hot and -40 C from 4.18 ns to 4.51 ns (``nonoverlap_block``). The n and p
   loads of the delay stage are now 6.15 um square instead of 6.4 um, which gives 4.19 ns and 7.68 ns
   (run ``build/layout_nov/run``, extracted layout), while the schematic alone now gives 3.89 ns at
   ff_hot and -40 C.

Overlap read at the power gates on the shortest pulses
   With the extracted core, two edges in about 400 near the tone's peaks read an overlap of 2 to 4.2 ns
   (``eff_20mw`` at ff_hot and ss_cold, ``eff_2mw`` at tt), with and without device bypass. After a
   quiet stretch at the 50 ns step limit, the solver crossed the whole edge, both gates and the switch
   node, in one step of about 7 ns, and the measure interpolated across it. The same deck run to 110 us
   at ff_hot with a 2 ns step limit resolves that edge at 5.12 ns, and its efficiency moves from 89.934
   to 89.937 % for 10 % more CPU time (runs ``eff_b`` and ``eff_a``, extracted core). The efficiency
   decks now limit the step to 2 ns. The other decks keep 50 ns because they print averages only.

Loss deck stopped on a timestep too small
   With ``.option klu`` alone, ``loss_0p2mw`` at tt stopped at 173.75 us, at the end of a clock edge
   in a quiet high phase, on a timestep too small (clean run of the whole configuration). The decks are
   back on ``klu bypass=1``, which agreed with the reference at reltol 1e-4 within 0.01 point
   (``make tolerance``) and finished the same deck at tt before.

Loop offset over mismatch
   Over 8 mismatch samples at tt the switch node settled 83.7 to 130.7 mV below mid-rail for a 100 mV
   input, a sigma of 14.6 mV (``loop_polarity``, schematic integrator). The integrator amplifier's offset
   appears twice at the switch node, and its input pair (10/1) and mirror (5/1) were small. The pair is
   now 50/4 and the mirror 5/4 in strong inversion, with the output device 28/4 at the same density.
   The larger pair cut the phase margin to 36 deg at ff_hot, so the Miller capacitor went from 0.85 to
   1.5 pF and the zero resistor from 8 to 16 kohm, which gives 66 to 82 deg at the four corners. The
   samples now give 96.7 to 105.7 mV, a sigma of 2.7 mV (both from
   ``signoff sim signoff/draseg.toml loop_polarity --corner tt --samples 8``).

Quiescent current read the filter's start-up
   Once the integrator's input stage was enlarged, ``quiescent`` at tt read -0.097 mA (clean run of the
   whole configuration). Its figure was the raw mean of the supply currents from 20 to 60 us, while the
   filter and the 220 uF blocking capacitor were still settling from the start of the run, and a drift of
   40 uV on that capacitor over the window carries 0.2 mA either way. The figure now leaves out the change
   of energy stored in the inductor and both capacitors, as the efficiency figure does, and prints it.
   The four corners now read 0.132 to 0.179 mA, 0.143 mA at tt (``signoff sim signoff/draseg.toml
   quiescent``, extracted core).

Speaker power at 0.2 mW over the corners
   With the extracted core the one-segment window delivers 0.2055 mW at tt and 0.1839 mW at ss_hot for the
   same 0.118 V input (``loss_0p2mw``, default tolerances at ss_hot). The input is now set for 0.2 mW at tt,
   so the ss corners stay about 10 % under the 2 % window, and the row is listed in ``signoff/pending``.

Whole configuration over the CI limit
   The clean run of the whole configuration did not finish within 120 minutes on 8 cores, because its
   whole-circuit runs took about 815 CPU-minutes. Two causes were found in a 14 us cut of ``eff_20mw`` at
   tt (``signoff sim`` in a scratch copy, extracted core). Magic writes every drawn finger as a device of
   its own, so each segment driver had 74 devices against 24 in its schematic and the comparator 50
   against 14. And ngspice cuts the truncation-error tolerance trtol from 7 to 1 wherever an XSPICE
   device is present (the controller's bridges), which gave about 1,700 time points a carrier period,
   most of them at the switching edges. The cut took 138 CPU-seconds, 107 with the fingers of each device
   merged (``layout/merge_fingers.py``) and 58 with trtol 7 on top. The whole-circuit decks now simulate
   the merged netlists, and every deck but the loss deck runs at trtol 7 (``xtrtol``).

Means drifted at trtol 7 with long steps
   At trtol 7 the decks that had kept the 50 ns step limit moved: ``loop_polarity`` at tt read 106.2 mV
   against 99.3 mV at trtol 1, ``quiescent`` at tt 0.164 mA against 0.147 mA, and ``loss_0p2mw`` at
   ss_hot a ratio of 52.8 % against 57.7 % (``signoff sim``, extracted core). Every whole-circuit deck
   now limits its step to 2 ns, as the efficiency decks already did, which gives 98.7 mV and 0.147 mA.
   The loss ratio at ss_hot still read 56.9 % at trtol 7 against 57.7 % at trtol 1 with the same 2 ns
   limit, more than the 0.5 point that a solver option may move a figure, so the loss deck keeps trtol 1.

Loss deck stopped on a timestep too small with merged fingers
   At trtol 1 and the 50 ns step limit, ``loss_0p2mw`` at ss_hot on the merged netlists stopped at
   55.25 us on a timestep too small, at a body node of a delay-line load in the non-overlap generator
   (``make tolerance``). The loss deck now limits its step to 2 ns, and the same corner finishes with a
   ratio of 57.68 %, against 57.7 % before the merge at 50 ns (clean run of the whole configuration on
   commit 04f2af3).

Loss deck stopped at a co-simulation event at trtol 3
   With the deck's trtol at 3, ``loss_0p2mw`` at ss_hot stopped at 364.25 us on a timestep too small at
   the midpoint of the pvss package pin, 2 ns after a clock edge, where d_cosim repeated the message that
   the analog time had not passed its own (``signoff sim`` in a copy of the project, extracted core). The
   same run at trtol 1 and 2 finishes. The loss bench keeps trtol 1, because trtol 2 moved the speaker
   power at ss_hot by more than its tolerance.

Loss bench started after the efficiency decks
   With its two halves in one 460 us run, the loss deck at ss_cold set the length of the whole
   configuration, which took 104 minutes on 8 cores at landing. The halves then ran as two fresh runs at
   once. signoff starts benches in the order of their names, so they still began after the efficiency
   decks, and the whole run took 61 minutes. They now run one after the other, because a command bench
   that starts two runs at once loads its worker's core twice.

Three segments for the first clock period
   The count register powers up at 0 in the co-simulation, and the co-simulated logic first sees its
   reset at the first clock edge. A count of 0 decoded to three segments, so every whole-circuit run
   enabled all three segments for its first 0.25 us. The decode now reads every count that reset cannot
   reach as one segment, and a count of 0 can only step up. The controller's testbench checks the
   outputs in the power-up state before the first reset.

Speaker kicked when the stage started at a phase edge
   The first release cell started the stage at the rising edge of a low phase. The inductor current
   of a settled 50 % duty is then at its negative peak, not at zero, and the speaker took a 28 mV step
   at tt (``quiescent``, extracted core). The release now waits about 250 ns into the low phase, where
   the carrier peaks and the current of a settled duty crosses zero, and the pop at tt is 3.6 mV.

Bias at zero current in decks with the rails already up
   Left to the operating point, the bias generator of a deck whose rails are up from t = 0 can settle
   at zero current, and the release timer then held the stage off for about 36 us at tt. Those decks
   now start from the state that the chip holds long after power-up, with the bias running and the
   timer run out (an initial condition in ``benches/supplies.spice``). The start-up deck ramps avdd
   from zero and sets neither.

Speaker pulled by a pvdd ramp with the stage off
   With the blocking capacitor started at mid-rail, as the specification's bench has it, a pvdd ramp
   from zero forwards the high-side drain diode of every segment into the rail, which discharges the
   capacitor through the speaker while both switches are off. The release cannot prevent it, so the start-up
   deck keeps pvdd up from the start and ramps avdd, with vcore 40 us later.

Rail bounce at 20 mW inside the area budget
   With the decoupling cut to seven banks of 57 pF on pvdd and each of pvdd and pvss on two pins,
   pvdd-pvss dipped by 134.9 mV at tt and 153.1 mV at ff_hot against the 100 mV row. The worst dip
   comes 0.3 ns after the high side turns on into the low side's body diode at the tone's peak. It is
   about 70 pC of gate and switch-node charge followed by the 36 mA inductor current, and it rings at
   188 MHz against the two pin pairs. MIM plates drawn over each switch array, with the banks grown
   into the area left, gave 118.7 mV at tt and 135.6 mV at ff_hot. Moving the avdd bank onto pvdd
   gave 108.3 and 128.7 mV, but left avdd undamped and 18 % smaller, so it was not kept. A replay of
   the chip's draw against the pin network showed no gain from the damping resistor and about 4 % from
   halving the edge rate (``eff_20mw``, extracted core). The banks then gave up 7 % of their
   capacitance to make room for the release cell inside 0.15 mm2. The row stays open.

Faster rail ring made the 20 mW deck dearer
   The former ten banks of 150 pF rang at 85 MHz and were damped within a cycle. The budgeted
   decoupling rings at about 180 MHz with a Q of about 7, and the solver spends about 200 points on
   each edge against 136, so ``eff_20mw`` at tt went from 205 k to 281 k points and from about 12 to
   17 CPU-minutes. The plates over the switch arrays brought it back to 268 k points. Not fixed.

Speaker power at 0.2 mW with more loop gain
   A 6.25 pF integrating capacitor raised the loop gain at 10 kHz about 1.5 times (the phase lag at
   the switch node fell from 5.8 to 3.8 degrees at tt). The speaker power rose alike at tt
   (0.2061 mW) and ss_hot (0.1999 mW), so ss_hot stayed at 0.970 of tt (one-segment half of
   ``loss_0p2mw``, extracted core). About 1.4 % of the switch node's 10 kHz amplitude at ss_hot does
   not follow the loop gain. Forcing a second segment recovers 0.5 % of the power, and the input pin
   and the summing node carry no error. The body diodes conduct for 4.5 ns an edge at ss_hot against
   2.9 ns at tt, which points at the dead time, but that is not shown. The capacitor is back at
   10 pF and the row stays open.

Speaker pulled when released during the avdd ramp
   At ff_hot the bias runs fastest, and the release timer let the stage go at 93.8 us, while avdd was
   still ramping. The loop then held the switch node at the rising avdd/2, under the blocking
   capacitor's pvdd/2, and the speaker went to -52 mV (``quiescent`` at ff_hot in the clean run of
   commit 9c180de, extracted core). The timer capacitor is now 3.2 pF in place of 2.3 pF, so the
   release comes at 120.5 us at ff_hot, 20 us after the ramp's end, and the pop there is 15.0 mV
   (``signoff sim`` of ``quiescent`` at ff_hot, extracted core). The start-up deck runs to 280 us so
   that ss_cold, the slowest release, still has a settled window.

Start-up deck over its time-out
   In the clean run of commit 9c180de the start-up deck at tt and ss_cold did not finish inside the
   30 minutes that a bench run may take without ``minutes``, with eight runs sharing the machine, so
   its rows had no value there. The bench now sets ``minutes = 100``, as the other whole-circuit
   decks do.

Held peak level after the avdd ramp
   With the rails ramped from zero, the peak detector's charge device runs open loop while the bias
   comes up, and the held level ends over the lowest threshold. The bleed takes milliseconds to remove
   it, so at ss_cold the controller stepped to two segments at 127 us with no input, and the start-up
   deck's segment rows would miss there (``signoff sim`` of ``quiescent`` at ss_cold with gear
   integration, extracted core). Emptying the capacitor to avss while the stage is held was not enough:
   the controller still stepped to two segments 34 us after the release. The release cell now ties
   the held level to the input pin until it lets the stage go, so the peak detector starts balanced.

Trapezoidal ringing before vcore
   Until vcore comes up, the logic inputs and the kit models' body nodes of the unpowered core cells
   have time constants far under the step, and trapezoidal integration left them changing sign from
   step to step. The solver held its step near 0.4 ns through that stretch, so the start-up deck at
   ss_cold had not finished after 63 CPU-minutes, against 25.8 at tt. A damped capacitor on vcore, or
   a clock that follows the vcore rail, did not change the step (45 us runs at ss_cold). Gear
   integration damps the ringing and ran the first 45 us in 31 k points against 65 k. At tt it reads
   the pop, the release time and the window dissipation within 0.3 % of the trapezoidal run, and the
   supply current 1.4 % higher (0.1302 against 0.1284 mA, with the row at 0.5 mA).

CI over its two hours
   The clean run of commit 9c180de took 122.5 minutes on 8 cores, over CI's 120. signoff starts the
   benches in the order in which the rows first name them, the locked rows first, so the loss bench
   began when the first ``eff_20mw`` run ended, about 23 minutes in, and its two halves, run one after
   the other, ended about 113 minutes in. The Makefile's note had the order by name. The one-segment
   half now runs at trtol 3, which agrees with trtol 1 at every corner and shortens that chain by
   about a third, and the start-up deck, the 2 mW deck and every point of the whole circuit cost less
   (see ``ci_time`` in ``signoff/pending``).

Thick-oxide marker short of the tap rings
   The hvi marker was drawn over each cell's bounding box. Where an nfet row's p-tap ring is the
   cell's outer edge, that box reaches only the ring's psdm, 0.125 um past the tap, against the
   0.18 um of rule diff/tap.22; the kit's KLayout deck (``sky130A.lydrc`` with its front-end rules on)
   found it on the bottom edge of the non-overlap generator and the bottom and left edges of the PWM
   comparator, and Magic's deck did not. ``layout/core.py`` now draws the marker at least 0.18 um past
   every diff and tap, and ``tests/test_layout.py`` holds it. The extracted netlists are unchanged.
