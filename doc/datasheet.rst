draseg datasheet
================

draseg is a single-ended class-D speaker driver for a 32 ohm micro-speaker, built in SKY130 thick-oxide
transistors. It runs from a 3.0 to 3.6 V rail over -40 to 85 C and delivers 0.2 to 20 mW. Its power stage
is split into three equal segments, and a level-sensing controller switches only the segments that the
output power needs, so the gate-drive loss falls at light load. The modulator is a first-order PWM loop
with an external 1 MHz carrier, and the filter and blocking capacitor sit off chip.

Every figure below names the run that made it and whether it comes from the schematic, the extracted
layout or both. The comparator, the non-overlap generator and the segment drivers are drawn, and the
whole-circuit decks simulate them from their extracted layouts (capacitance only) with every other block
from its schematic. These runs are called "extracted core" below.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - pvdd, pvss
     - supply
     - 3.0 to 3.6 V
     - segment drivers and power switches
   * - avdd, avss
     - supply
     - 3.0 to 3.6 V
     - every other analog block and the level shifters
   * - vcore
     - supply
     - 1.62 to 1.98 V
     - controller and its buffers, returned to avss
   * - in
     - input
     - analog
     - audio input, DC at vdd/2, 400 kohm
   * - carrier
     - input
     - analog
     - 1 MHz triangle, centred at 0.6 vdd, 0.3 vdd peak to peak
   * - sw
     - output
     - analog
     - switch node to the LC filter
   * - vcm
     - output
     - analog
     - mid-rail reference
   * - clk
     - input
     - vcore
     - 1 MHz clock
   * - rst_n
     - input
     - vcore
     - asynchronous reset, active low, starts at one segment
   * - mode1, mode0
     - input
     - vcore
     - 00 automatic, 01 one segment, 10 two, 11 three
   * - trim2, trim1, trim0
     - input
     - vcore
     - threshold trim, two's complement, about 4 mV a step
   * - seg2, seg1, seg0
     - output
     - vcore
     - segment enables

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - pvdd and avdd
     - 3.0 to 3.6 V
   * - vcore
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Carrier and clock
     - 1 MHz
   * - Off-chip filter
     - 290 uH with 1 ohm, 140 nF, 220 uF blocking capacitor, 32 ohm speaker
   * - Supply paths
     - 0.1 ohm and 1 uF on the board, then a package pin of 1.5 nH and 0.1 ohm on each supply and return

The four simulated corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, high R and C), ss_hot (3.0 V,
85 C, high R and C) and ff_hot (3.6 V, 85 C, low R and C), with vcore at 1.8, 1.62, 1.62 and 1.98 V.

Whole-circuit results
---------------------

From the clean run of the whole configuration on commit afaabcd (``.ci/run`` with an empty HOME,
extracted core, inputs of 1.188, 0.3773 and 0.1208 V set from tt runs). Later commits change only text,
so this is the design as it stands. Efficiency counts every supply and corrects the supply energy for the
energy stored in the off-chip parts over the window of two 10 kHz periods.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff_hot
     - ss_cold
     - ss_hot
     - Limit
   * - Efficiency at 20 mW, three segments
     - 89.87 %
     - 88.92 %
     - 90.65 %
     - 88.91 %
     - at least 80 %
   * - Speaker power at 20 mW
     - 19.85 mW
     - 19.92 mW
     - 19.79 mW
     - 19.74 mW
     - 19.6 to 20.4 mW
   * - Dead time at the power gates at 20 mW, least and longest
     - 5.34, 5.77 ns
     - 5.03, 5.43 ns
     - 5.83, 6.29 ns
     - 7.25, 7.80 ns
     - 4 to 8 ns
   * - Rail bounce at 20 mW, pvdd to pvss at the chip
     - 118.6 mV
     - 138.8 mV
     - 101.7 mV
     - 99.8 mV
     - at most 100 mV, not met
   * - Efficiency at 2 mW, controller
     - 72.48 %
     - 67.43 %
     - 76.69 %
     - 72.60 %
     - at least 55 %
   * - Speaker power at 2 mW
     - 2.000 mW
     - 2.008 mW
     - 1.989 mW
     - 1.980 mW
     - 1.96 to 2.04 mW
   * - Dead time at the power gates at 2 mW, least and longest
     - 5.38, 5.76 ns
     - 5.04, 5.42 ns
     - 5.83, 6.27 ns
     - 7.24, 7.78 ns
     - 4 to 8 ns
   * - Stage loss at 0.2 mW, one over three segments
     - 53.17 %
     - 51.06 %
     - 56.31 %
     - 58.83 %
     - at most 75 %
   * - Speaker power at 0.2 mW, one segment
     - 0.2000 mW
     - 0.2025 mW
     - 0.1998 mW
     - 0.1976 mW
     - 0.196 to 0.204 mW
   * - Switch-node offset for 100 mV input offset
     - 99.20 mV
     - 99.58 mV
     - 99.79 mV
     - 99.53 mV
     - 95 to 105 mV
   * - Supply current, no input
     - 0.131 mA
     - 0.188 mA
     - 0.095 mA
     - 0.125 mA
     - at most 0.5 mA at tt

The rail bounce is over its limit at tt, ff_hot and ss_cold, and stands as unmet in ``signoff/pending``.
The supply current comes from ``signoff sim signoff/draseg.toml quiescent`` at each corner on the tree of
afaabcd (extracted core, gear integration), whose figures the clean run matches at tt. Each window holds
its segment count: three at 20 mW, two at 2 mW, one and three in the two halves of the 0.2 mW bench, and
one with no input. In the same clean run the gain from the input to the speaker at 10 kHz under the
controller lies within the -1 to +1 dB of the rows ``function`` and ``function_tt``, and the switch
node's pulses over each 200 us window at 2 and 20 mW number the carrier's (rows ``loop_stability`` and
``switching_20mw``, 996 to 1004 kHz, where one pulse more or fewer reads 1005 or 995 kHz), at every
corner. That run's figures for these four rows were not recorded, so only their verdicts are given.

Block results
-------------

Each figure below names its run. The clean run of 0d1ec55 came before the release cell, the present
decoupling with two pins each on pvdd and pvss, and the lone-pfet switches of the reference ladder. The
clean run of afaabcd met every row below at every corner that the row is held at, and ended SIGNOFF PASS
for the three drawn blocks; its figures for these rows were not recorded.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst (corner)
     - Limit
     - Netlist, run
   * - Integrator phase margin, loaded by the comparator
     - 66.5 deg (ff_hot)
     - at least 55 deg
     - schematic, clean run of 0d1ec55
   * - Comparator 10 to 90 % edge
     - 0.85 ns (ff_hot)
     - at most 5 ns
     - extracted layout, ``signoff/pwm_comparator.toml`` in the clean run of 0d1ec55
   * - Dead time of the non-overlap generator at the power gates
     - 4.19 ns (ff_hot at -40 C) to 7.68 ns (ss_hot)
     - 4 to 8 ns
     - extracted layout, ``signoff/nonoverlap.toml`` in the clean run of 0d1ec55
   * - Dead time over the three segments, 8 mismatch samples at tt
     - 5.44 to 5.72 ns
     - 4 to 8 ns
     - schematic core, ``dead_time_spread`` in the clean run of 0d1ec55
   * - Segment driver gate edge
     - 0.65 ns (ss_hot)
     - at most 1 ns
     - extracted layout, ``signoff/seg_driver.toml`` in the clean run of 0d1ec55
   * - Bias start-up from the start of a 100 us ramp
     - 48.5 us (ss_cold)
     - at most 150 us
     - schematic, clean run of 0d1ec55
   * - Peak detector overshoot and droop in 100 us
     - 1.32 % (ss_cold), 4.13 % (ff_hot)
     - droop at most 5 %
     - schematic, clean run of 0d1ec55
   * - Threshold offset before trim, 8 mismatch samples at tt
     - -2.96 to +6.54 mV, mean +1.94 mV, sigma 3.28 mV, so the trim needs -2.95 to +1.98 steps at three
       sigma
     - trim range -4 to +3 steps
     - schematic, ``thr_path`` in the clean run of 0d1ec55
   * - Switch-node offset for 100 mV input offset, 8 mismatch samples at tt
     - 96.0 to 104.4 mV, sigma 2.5 mV
     - three sigma within 90 to 110 mV
     - extracted core, ``loop_polarity`` in the clean run of 0d1ec55

Controller
----------

The controller holds one segment after reset and with no input, steps up after two consecutive highs on
the up threshold of the present count, and steps down after 256 down-samples (about 4 ms) with no high on
its down threshold. The forced modes bypass the count. Its testbench and reset test show no failure over 4
seeds, and the routed block has 798.7 ns of setup slack, 0.207 ns of hold slack and no route violation at
its slow and fast libraries with a 5 % derate, and draws 1.64 uW at 1 MHz (``signoff sim`` of ``logic``
and ``flow``).

Limits of what was simulated
----------------------------

* The kit's junctions carry no stored charge, so body-diode reverse recovery and substrate injection
  during the dead time are not in any figure.
* Every block outside the drawn core, the power switches included, is simulated from its schematic with
  estimated wire loads.
* The efficiency against output power between the three transistor points, the threshold error after
  trim, THD+N and the shortfall for a pulse tone come from the loss and noise model and are not given
  here yet.
* The long step-down record from 20 mW to 0.2 mW is a 16 ms whole-circuit transient that has not been
  run to its end, and is not given here.
