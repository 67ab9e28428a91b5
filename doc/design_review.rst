Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. A
second reading of the plan against the specification followed. Each fault below was shown with a failing
case, and the plan carries its fix. No limit was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - With sw high while the integrator output is below the carrier, the inverting integrator runs
       away from the carrier and sw latches high within about 4 us.
     - sw is high while the integrator output is above the carrier. The comparator's ``inp`` is the
       integrator output and its ``out`` leads to the PMOS phase, with every inversion counted once.
     - ``loop_polarity`` deck (input 100 mV above mid-rail, sw mean settles 100 mV below it, row
       ``loop_polarity``); ``function_tt`` and ``loop_stability`` in ``eff_2mw``.
   * - R2
     - high
     - At 20 mW and 3.0 V the duty reaches 0.94 and the crossings reach 1.11 and 1.89 V, outside the
       range of a PMOS input pair at ss_cold.
     - Carrier centred at 0.6 vdd (crossings 1.38 to 2.22 V at 3.0 V), NMOS input pairs in every
       amplifier and comparator, shortest pulse of about 60 ns.
     - ``comparator_edge`` at 0.46 and 0.74 vdd at every corner; row ``switching_20mw``.
   * - R3
     - high
     - An OTA driving one inverter gives a 5.8 to 7.7 ns edge at ff_hot.
     - Two inverters inside ``pwm_comparator``; 3 ns edge budget.
     - ``comparator_edge`` with only the carrier moving, at every corner (schematic now, the extracted
       layout once drawn).
   * - R4
     - high
     - With 5 ohm segments the gate drive is too small against the losses common to one and three
       segments, and the 0.2 mW ratio reaches 75.5 % at ss_hot.
     - Segments sized from the ratio at ss_hot: at most 3.5 ohm at tt and 4.8 ohm at ss_hot, dead time
       at most 8 ns at ss_hot.
     - ``loss_0p2mw`` at every corner; ``segment_block`` deck printing Ron and gate energy a cycle, rows
       ``switch_ron*`` and ``dead_time_*``.
   * - R5
     - medium
     - The filter passes 0.957 at 10 kHz, so inputs set for the speaker voltage give 18.3 mW instead
       of 20 mW.
     - Inputs of 1.182, 0.374 and 0.118 V peak; each efficiency deck prints ``load_power_mw``.
     - Rows ``load_power_20mw``, ``load_power_2mw`` and ``load_power_0p2mw`` at every corner.
   * - R6
     - medium
     - An inverted ``above`` drives the controller to three segments and no locked row notices.
     - ``above`` is high when vpk is above vth; ``eff_2mw`` and ``quiescent`` print the settled
       segment count.
     - Rows ``segments_2mw`` and ``segments_quiet`` at every corner. The long step-down record runs
       with the model and is not run yet.
   * - R7
     - medium
     - A DC offset of a few mV keeps charging the 220 uF capacitor through 33 ohm for milliseconds and
       moves the 2 mW efficiency by about a point per mV.
     - Supply energy corrected by the change of energy stored in the inductor and both capacitors; the
       speaker's mean current is printed.
     - ``eff_2mw`` at tt with the input DC moved by +3 and -3 mV
       (``signoff sim signoff/draseg.toml eff_2mw --corner tt --at offset=0.003,-0.003``, schematic):
       72.51 and 72.54 %, within 0.3 point.
   * - R8
     - medium
     - With C1 the only path from output to summing node, the amplifier's DC point sits at a rail in
       an AC bench.
     - ``integrator_ac`` closes the DC loop through R2 and a large inductor, keeps C1 and the
       comparator load, and prints ``output_dc_v``.
     - ``integrator_ac`` at every corner; row ``integrator_dc``.
   * - R9
     - medium
     - Only positive peaks are sensed, so a 10 % duty pulse tone stays on one segment, 6.8 points
       below the best fixed count.
     - No circuit change: the specification's rows use sine tones. Full-wave sensing is the first
       extension.
     - The model's pulse-tone case, not built yet (listed in ``signoff/pending``).
   * - R10
     - medium
     - A working bias generator starts before the ramp ends and a damped peak detector stops short of
       the peak, so the old figures came out negative.
     - ``start_us`` counts from the start of the ramp; ``overshoot_pct`` is max(0, held over peak less
       100 %).
     - ``startup`` and ``peak_step`` at every corner. The planted removal of the start-up device is
       not built yet.
   * - R11
     - medium
     - The fastest thick-oxide delays are at ff, -40 C, 3.6 V, where a 4 ns dead-time floor set at
       ff_hot falls to about 3.2 ns.
     - Dead-time floor held at that crossing.
     - Row ``dead_time_floor`` runs ``segment_block`` at -40 C and 85 C at every corner, ff_hot at
       -40 C included.
   * - R12
     - medium
     - The faults phase was left out of the CI time estimate.
     - Every fault points at a bench of at most 2 minutes.
     - One whole CI run with its faults phase timed, once the faults are built.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - S1
     - high
     - The comparator edge limit binds on the extracted layout at every corner, but the extracted
       comparator was planned at three corners only, and ss_cold, where the input pair has the least
       headroom, was not among them.
     - ``comparator_edge`` runs at all four locked corners on whatever netlist the cell has, so once
       the comparator is drawn it runs extracted, with its real load and both held levels, at ss_cold
       too.
     - ``comparator_edge`` on the extracted comparator, not built yet (listed).
   * - S2
     - high
     - Correcting the supply for stored energy also in the stage loss subtracts the charging of the
       220 uF capacitor twice, so a 77 % ratio reads 71 %.
     - The correction applies to efficiency only. Stage loss is the uncorrected pvdd power less the
       mean of switch-node voltage times inductor current over the same window.
     - ``loss_0p2mw``; ``tests/test_measure.py`` holds a known stage loss.
   * - S3
     - high
     - With each drawn block judged alone and every whole-circuit deck on schematics, a 1 ns overlap
       of the switches between extracted drivers is never seen.
     - The efficiency decks run with the extracted comparator, non-overlap generator and segment
       drivers in place at every corner, and the overlap at the power gates is checked.
     - Not built yet (listed).
   * - S4
     - medium
     - A start-up circuit that injects current only while the supply ramps reaches half the bias and
       then collapses, and the start time still passes.
     - ``startup`` runs to 400 us and prints the worst deviation from the settled current over the
       last 100 us, with a second 10 ms ramp. A collapse prints a start time of 1e6 us.
     - Rows ``bias_startup``, ``bias_settled`` and ``bias_settled_slow_ramp`` at every corner.
   * - S5
     - medium
     - A trim code searched again at each corner hides the drift of the threshold offset with
       temperature and supply, although a part has one code.
     - The code is chosen once for each process and mismatch sample, at 3.3 V and 27 C, and held while
       the same sample is evaluated at its supply and temperature corners.
     - The model's trim search, not built yet (listed).

Review of the first cut
-----------------------

The first cut was read against the specification and the plan, its CI was run again on a clean clone,
and the tightest binding row was run again at default and tight solver tolerances. Each finding was shown
with a failing case. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - F1
     - high
     - ``loss_0p2mw`` ran its three-segment half after ``alterparam`` and ``reset``. d_cosim keeps its
       state across ``reset``, so the enables read 110 and the binding ratio was one segment over two.
     - Two fresh ngspice runs of 230 us, one after the other (``benches/loss_0p2mw.py``, a command
       bench), one with one segment forced and one with three, each measured over 30 to 230 us. No deck that holds
       d_cosim is rerun. (A single transient of 460 us with mode1 rising at 230 us did the same at
       twice the length of the longest run.)
     - ``loss_0p2mw`` prints the lowest and highest count in each window; rows
       ``segments_loss_one`` and ``segments_loss_three``; ``tests/test_measure.py`` reads the windows
       and the two runs in both orders; ``tests/test_loss_command.py`` checks how each half's deck is
       made and that a failed half fails the bench.
   * - F2
     - high
     - Every bench tied pvss and avss to the ideal ground with the 1 uF at the pin, so the bounce of
       the package pins was in no figure.
     - Every supply and return of the whole-circuit harness and of the block benches reaches the chip
       through a pin of 1.5 nH and 0.1 ohm (``benches/pin.spice``). The chip carries ten damped MIM
       decoupling banks across pvdd-pvss and two across avdd-avss (``cells/decap.spice``).
     - ``eff_20mw`` and ``eff_2mw`` print ``rail_bounce_mv``; ``segment_block`` runs on pins.
   * - F3
     - medium
     - A peak detector that never charges still passed ``peak_step``.
     - Rows on the tracking error, the droop and ``above_at_u1`` at every corner.
     - Rows ``peak_track``, ``peak_droop`` and ``peak_above_u1``.
   * - F4
     - medium
     - The segment count was read at the last sample only, so a late step or a hunt inside the
       efficiency window went unseen.
     - The lowest and highest count inside the window and the time of the last change are printed.
     - Rows ``segments_2mw_low``, ``segments_2mw_high``, ``segments_quiet_low`` and
       ``segments_quiet_high``; ``tests/test_measure.py`` holds a count that changes inside the window.
   * - F5
     - medium
     - The dead time sat 0.23 ns above its floor and 0.29 ns under its ceiling on the schematic, while
       wiring and mismatch between the three drivers each move it by more.
     - The window is held over mismatch across three segments and on the extracted core, and the
       efficiency decks print the least dead time at the power gates.
     - ``dead_time_spread`` with 8 samples (rows ``dead_time_spread_floor`` and
       ``dead_time_spread_ceiling``); rows ``dead_time_20mw`` and ``dead_time_2mw`` on the extracted
       core with a 2 ns step limit.
   * - F6
     - medium
     - The kit's junctions carry no stored charge, so body-diode recovery and substrate injection are
       not simulated.
     - Stated beside the efficiency figures in the README.
     - None by simulation.
   * - F7
     - low
     - The alternating tap makes the threshold comparator approach U(n) and D(n) from opposite states,
       so its hysteresis narrows the gap between them.
     - The trim search measures the trip levels with the same alternation.
     - The model's trim search, not built yet (listed in ``signoff/pending``).
   * - F8
     - medium
     - The efficiency decks delivered 1 to 6 % under their nominal power.
     - Each deck's input amplitude is set from the gain measured at tt, so that it lands on its nominal
       power there. The 2 % window is held at every corner.
     - Rows ``load_power_20mw``, ``load_power_2mw`` and ``load_power_0p2mw``.
   * - F9
     - high
     - The loosened solver options of the whole-circuit decks moved the one-segment stage loss at
       ss_hot by 12 %.
     - The options are chosen by ``make tolerance`` against a run at reltol 1e-4 on ``eff_2mw`` at
       ff_hot and ``loss_0p2mw`` at ss_hot, within 0.5 point on each.
     - ``make tolerance`` (tables in the README): ``klu`` and ``klu bypass=1`` agree with reltol 1e-4
       within 0.01 point on both figures. ``klu bypass=1`` is used, because ``klu`` alone stopped the
       loss deck at tt on a timestep too small, and the efficiency decks add a 2 ns step limit so that
       no switching edge is crossed in one step. Every whole-circuit deck now has that 2 ns limit and
       keeps trtol at 7 where ngspice would cut it to 1 for the XSPICE devices, because ``eff_2mw`` at
       ff_hot agrees with trtol 1 (efficiency within 0.5 point, dead time within 0.25 ns). The loss
       deck keeps trtol 1, because its ratio at ss_hot moved 0.8 point at 7, its speaker power at
       ss_hot 0.00105 mW at 2, and at 3 it stopped at ss_hot on a timestep too small.

Review of the drawn core and the model
--------------------------------------

The drawn core and the model were read against the specification and the plan, and the clean run of
the whole configuration on commit 6859f77 was taken apart by bench and by time. Each finding was shown
with a failing case. No limit was eased. G2 and G6 to G9 concern the model's rows and citations and are
open (``model_review`` in ``signoff/pending``). G11, the stale records, is answered in the README, which
quotes the last clean run; the datasheet is open (``datasheet`` in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - G1
     - high
     - At power-up the switch node sat near ground while the bias and the integrator came up, which
       kicked the speaker to -0.46 V at tt, and the quiescent window (20 to 60 us) still held the
       start-up energy burnt in the speaker.
     - The ``release`` cell holds both switches of every segment off and runs the integrator on a
       copy of the switch node until the bias has run for about 120 us at tt, then starts the stage
       about 250 ns into a low phase. Until then it ties the peak detector's held level to the input
       pin, which the ramp had left over the thresholds at ss_cold. The quiescent deck is a start-up
       from a 100 us avdd ramp with vcore 40 us late, runs with gear integration, and opens its window
       once the speaker stays within 2 mV. pvdd is up from the start in that deck, because with the
       blocking capacitor started at mid-rail a pvdd ramp from zero forwards the high-side drain diode
       with the stage off, which no release can prevent.
     - Rows ``startup_pop``, ``quiescent_window_dissipation`` and ``release_after_bias``, and the
       speaker's DC power in every efficiency and loss window (``speaker_dc_20mw``,
       ``speaker_dc_2mw``, ``speaker_dc_0p2mw_one``, ``speaker_dc_0p2mw_three``). The planted
       ``release_ignores_bias.patch`` fails ``release_after_bias`` on the ``startup`` bench. The clean
       run of commit afaabcd reads a pop of 3.6 mV at tt, 5.4 mV at ff_hot, 8.7 mV at ss_cold and
       12.4 mV at ss_hot, window dissipation at most 0.0080 % of the supply power, one segment in every
       window, and the release 93.4 to 157.8 us after the bias starts (``startup``, schematic). The
       clean run of commit 9c180de, with the former 2.3 pF timer, read 52 mV at ff_hot, where the
       release came during the avdd ramp.
   * - G3
     - high
     - The clean run at review took 72.6 minutes on 8 cores and about 545 CPU-minutes, several times
       what 2 cores can run inside CI's 120 minutes.
     - ``eff_2mw`` is the one command bench at 2 mW that runs the whole circuit, the model's block
       decks and the model at the same corner, so model_check's four whole-circuit runs are gone.
       Command benches run their decks one at a time. The loss bench's three-segment half runs at
       trtol 2, where its ratio agreed within 0.08 point at every corner. The plates over the switch
       arrays took 5 % of the points back from the faster rail ring. The quiet start's release cell
       and the budgeted decoupling's ring made every whole-circuit point dearer, and the start-up deck
       is longer, so the total rose to 785 CPU-minutes. Then the loss bench's one-segment half went to
       trtol 3, which agrees with trtol 1 at every corner, the start-up deck to gear integration, the
       2 mW window to 50 to 250 us, and the reference ladder to lone pfet switches. ``ci_time`` stays
       open with its attempts.
     - The clean run of ``.ci/run`` on commit 9c180de: 122.5 minutes on 8 cores and 785 CPU-minutes
       (``/usr/bin/time -v``), with the spec check alone at 112 minutes. On commit afaabcd: 95.9
       minutes and 622 CPU-minutes, with the spec check at 87 minutes.
   * - G4
     - medium
     - ``cells/decap.spice`` put 150 pF of MIM in each of twelve banks, about 0.9 mm2, twenty to forty
       times the power devices, so it could not be drawn over the power stage.
     - The IP is budgeted at 0.15 mm2 with its decoupling. Seven banks on pvdd and one on avdd, each
       of two stacked MIM layers over a damped thick-oxide MOS capacitor, and MIM plates over each
       segment's switch array; pvdd and pvss come in on two pins each. The rail bounce at 20 mW misses
       its 100 mV row after three attempts inside the budget (``rail_bounce_20mw`` in
       ``signoff/pending``).
     - The README's area table (``tools/area.py``, an estimate, 0.1494 mm2); rows
       ``rail_bounce_20mw``, ``dead_time_20mw`` and ``dead_time_20mw_longest``. At tt before the
       release cell took its share: 118.7 mV, least dead time 5.35 ns and longest 5.77 ns
       (``signoff sim eff_20mw`` on commit 5638fd0, extracted core).
   * - G5
     - medium
     - The whole-circuit decks printed only the least dead time, so the 8 ns ceiling rested on
       ``segment_block`` alone, and the floor at ff, -40 C and 3.6 V had never run with mismatch.
     - The efficiency decks print and hold the longest dead time at the power gates, and
       ``dead_time_spread`` runs its 8 mismatch samples at ff, -40 C and 3.6 V and at ss_hot. The
       margins stay under 0.5 ns at both crossings. They were not widened: the delay stages of the
       drawn non-overlap generator follow the thick-oxide devices' speed, so the spread over supply,
       temperature and process takes about 3.6 ns of the 4 ns window, and a delay referenced to the
       bias or a dead time that waits for the switch node would need the generator designed and
       drawn again.
     - Rows ``dead_time_20mw_longest``, ``dead_time_2mw_longest`` (5.74 and 5.75 ns at tt, extracted
       core, ``signoff sim`` on commit f816950), ``dead_time_spread_floor_fast_cold`` and
       ``dead_time_spread_ceiling_ss_hot`` with their pairs (least 4.136 ns at ff, -40 C, longest
       7.716 ns at ss_hot over 8 samples, schematic core, ``signoff sim`` on commit 798e91a).
   * - G10
     - medium
     - The 0.2 mW speaker power spanned 4.3 % over the corners, so ss_hot missed its window by 0.7 %.
     - A 6.25 pF integrating capacitor raised the loop gain at 10 kHz about 1.5 times but moved tt
       and ss_hot alike, so the capacitor is back at 10 pF. The cause of the 1.4 % amplitude that
       ss_hot loses outside the loop's correction is not found. With the quiet start the span fell to
       2.7 % with tt 0.5 % over the window, and the input was set again from the tt run (0.1208 V),
       as every deck's input is set.
     - Row ``load_power_0p2mw``, met at every corner in the clean run of commit afaabcd (0.2000 mW at
       tt, 0.2025 mW at ff_hot, 0.1998 mW at ss_cold, 0.1976 mW at ss_hot); the one-segment halves
       of ``signoff sim loss_0p2mw`` at tt and ss_hot on commit eb7e7d3 (0.2061 and 0.1999 mW) and a
       second segment forced at ss_hot (0.2009 mW), extracted core.
