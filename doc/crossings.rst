Crossings
=========

The rows of draseg are signed off at the four locked corners: tt (3.3 V, 27 C), ss_cold and ss_hot
(3.0 V, -40 and 85 C, high R and C) and ff_hot (3.6 V, 85 C, low R and C). The specification allows
every supply from 3.0 to 3.6 V at every temperature from -40 to 85 C, and the passives do not track the
transistors. Before the corners count as closed, the short bench of each block is therefore run once,
outside CI, at the crossings of those ranges that the locked corners leave out.

Configuration
-------------

The crossings have a configuration of their own, ``crossings/draseg_crossings.toml`` (kind ``models``,
kit ``sky130``). It carries the leaf cells of ``signoff/draseg.toml``, the benches ``comparator_edge``,
``integrator_ac``, ``segment_block``, ``peak_step``, ``startup``, ``ref_taps`` and ``thr_path``, and
the rows of the locked limits and of ``signoff/draseg.toml`` on those benches, with the exceptions
given below. It does not include the
locked limits, because their corners would be added to its own. The core rail is 1.98 V at 3.6 V and
1.62 V at 3.0 V.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 10 10 12

   * - Crossing
     - Process
     - vdd
     - vcore
     - Temperature
     - R and C
   * - ff_cold_3v6
     - ff
     - 3.6 V
     - 1.98 V
     - -40 C
     - low
   * - ff_hot_3v0
     - ff
     - 3.0 V
     - 1.62 V
     - 85 C
     - low
   * - ss_cold_3v6
     - ss
     - 3.6 V
     - 1.98 V
     - -40 C
     - high
   * - ff_cold_rc_high
     - ff
     - 3.6 V
     - 1.98 V
     - -40 C
     - high
   * - ss_hot_rc_low
     - ss
     - 3.0 V
     - 1.62 V
     - 85 C
     - low

ff_cold_3v6 gives the fastest thick-oxide delays and so the shortest dead time. The two passive
crossings set the transistors at their own extremes and the resistors and capacitors at the other end.
Fast transistors are placed at -40 C and 3.6 V, and slow ones at 85 C and 3.0 V (the supply and
temperature of ss_hot, where the switches are weakest and the dead time is longest). This gives the widest
split between what the transistors set (delays, on-resistance, gain) and what the passives set (the
bias current of the constant-gm generator, the ladder, the integrator's R1, R2 and C1, the hold
capacitor).

Three rows of ``signoff/draseg.toml`` are left out. ``switch_ron_tt`` and ``switch_ron_n_tt`` hold the
on-resistance budget at tt only, and no crossing is tt. ``switch_ron`` and ``switch_ron_n`` hold it at
every crossing. ``threshold_trim_mismatch`` is a mismatch row, which runs at tt. ``dead_time_floor`` is
held at the crossing's own temperature, without the temperature sweep that its row carries in
``signoff/draseg.toml``.

Run
---

The figures below come from one run of ``make crossings``, which calls::

   signoff run crossings/draseg_crossings.toml -j 2 --out build/crossings

The comparator, the non-overlap generator and the segment drivers are simulated from their extracted
layouts (capacitance only), and every other block from its schematic. The threshold path has the
matched sizes of the peak detector and the threshold comparator, and ``segment_block`` runs on package
pins with the chip's decoupling, and the integrator amplifier has the input stage that was enlarged for
the loop's offset. The run ended ``SIGNOFF PASS``, with 17 of 17 rows met at all five crossings, in
4.7 minutes on two cores. Only the phase margin moved from the run before that resizing (94 to 100 deg).

Results
-------

Every row held at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 22 14 8 11 11 11 11 11

   * - Row
     - Limit
     - Unit
     - ff_cold_3v6
     - ff_hot_3v0
     - ss_cold_3v6
     - ff_cold_rc_high
     - ss_hot_rc_low
   * - integrator_pm
     - at least 55
     - deg
     - 67.5
     - 66.1
     - 82.6
     - 83.8
     - 64.9
   * - comparator_edge
     - at most 5
     - ns
     - 0.607
     - 0.875
     - 0.639
     - 0.668
     - 0.787
   * - peak_detector_overshoot
     - at most 10
     - %
     - 1.00
     - 0.67
     - 0.79
     - 1.03
     - 0.72
   * - bias_startup
     - at most 150
     - us
     - 37.3
     - 39.4
     - 40.5
     - 38.3
     - 42.1
   * - peak_track
     - at most 3
     - %
     - 1.00
     - 0.67
     - 0.79
     - 1.03
     - 0.72
   * - peak_droop
     - at most 5
     - %
     - 2.61
     - 4.07
     - 1.00
     - 1.61
     - 3.16
   * - peak_above_u1
     - 1
     -
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - bias_settled
     - at most 10
     - %
     - 0.001
     - 0.002
     - 0.002
     - 0.058
     - 0.001
   * - bias_settled_slow_ramp
     - at most 10
     - %
     - 0
     - 0
     - 0
     - 0
     - 0
   * - integrator_dc
     - 1.2 to 2.1
     - V
     - 1.800
     - 1.500
     - 1.800
     - 1.800
     - 1.500
   * - switch_ron
     - at most 4.8
     - ohm
     - 2.30
     - 3.82
     - 2.53
     - 2.30
     - 4.28
   * - switch_ron_n
     - at most 4.8
     - ohm
     - 2.22
     - 3.75
     - 2.38
     - 2.22
     - 4.15
   * - dead_time_floor
     - at least 4
     - ns
     - 4.179
     - 6.059
     - 4.896
     - 4.180
     - 7.425
   * - dead_time_ceiling
     - at most 8
     - ns
     - 4.313
     - 6.274
     - 5.059
     - 4.317
     - 7.673
   * - vcm_error
     - at most 1
     - mV
     - 0.010
     - 0.012
     - 0.010
     - 0.001
     - 0.011
   * - trim_step
     - 3 to 5
     - mV
     - 4.44
     - 3.63
     - 4.38
     - 4.39
     - 3.63
   * - threshold_trim
     - -4 to 3
     - steps
     - -0.24
     - -0.07
     - 0.10
     - 0.15
     - -0.07

The least margin is in the dead time. The floor holds by 0.18 ns at ff_cold_3v6 and ff_cold_rc_high,
and the ceiling by 0.33 ns at ss_hot_rc_low. The peak detector droops most at ff_hot_3v0 (4.07 % against
5 %). The comparator edge is longest at ff_hot_3v0 (0.87 ns against 5 ns). The threshold path needs a
trim code between -0.24 and +0.15 steps at every crossing, well inside its range.
