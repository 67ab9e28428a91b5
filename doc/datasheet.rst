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

Every figure from here to the end of the controller's section comes from the clean run of the whole
configuration on commit 93d64b7 (``.ci/run`` with an empty HOME), whose circuits, benches and logic are
those of the design as it stands. The whole-circuit decks simulate the drawn core from its extracted
layout, with the inputs of 1.188, 0.3773 and 0.1208 V set from tt runs. Efficiency counts every supply
and corrects the supply energy for the energy stored in the off-chip parts over the window of two 10 kHz
periods.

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
     - 5.04, 5.41 ns
     - 5.83, 6.27 ns
     - 7.24, 7.78 ns
     - 4 to 8 ns
   * - Gain, speaker over input at 10 kHz, controller
     - -0.44 dB
     - -0.42 dB
     - -0.47 dB
     - -0.49 dB
     - -1 to +1 dB
   * - Switch-node frequency at 2 and 20 mW
     - 1000 kHz
     - 1000 kHz
     - 1000 kHz
     - 1000 kHz
     - 996 to 1004 kHz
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
The switch node makes 200 pulses in each 200 us window at 2 and 20 mW, as many as the carrier. Each
window holds its segment count: three at 20 mW, two at 2 mW, one and three in the two halves of the
0.2 mW bench, and one with no input. With no input, the speaker's largest excursion while avdd ramps
and the stage starts is 3.6 mV at tt and at most 12.4 mV (ss_hot), against 20 mV.

Block results
-------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst (corner)
     - Limit
     - Netlist, bench
   * - Integrator phase margin, loaded by the comparator
     - 66.5 deg (ff_hot)
     - at least 55 deg
     - schematic amplifier, extracted comparator, ``integrator_ac``
   * - Comparator 10 to 90 % edge
     - 0.85 ns (ff_hot); 0.89 ns (ff_hot) on the netlists of the whole-circuit decks
     - at most 5 ns
     - extracted layout, ``signoff/pwm_comparator.toml``; ``comparator_edge`` in
       ``signoff/draseg.toml``
   * - Dead time of the non-overlap generator at the power gates
     - 4.18 ns (ff_hot at -40 C) to 7.67 ns (ss_hot)
     - 4 to 8 ns
     - extracted layout, ``signoff/nonoverlap.toml``
   * - Dead time over the three segments, 8 mismatch samples
     - 5.445 to 5.730 ns at tt, 4.135 to 4.347 ns at ff_hot and -40 C, 7.312 to 7.729 ns at ss_hot
     - 4 to 8 ns
     - extracted core, ``dead_time_spread``
   * - Segment driver gate edge
     - 0.64 ns (ss_hot)
     - at most 1 ns
     - extracted layout, ``signoff/seg_driver.toml``
   * - Bias start-up from the start of a 100 us ramp
     - 48.4 us (ss_cold)
     - at most 150 us
     - schematic, ``startup``
   * - Release of the power stage after the bias starts
     - 93.4 us (ff_hot)
     - at least 10 us
     - schematic, ``startup``
   * - Peak detector overshoot and droop in 100 us
     - 1.26 % (ss_cold), 4.14 % (ff_hot)
     - droop at most 5 %
     - schematic, ``peak_step``
   * - Threshold offset before trim, 8 mismatch samples at tt
     - -4.69 to +4.54 mV, mean +1.57 mV, sigma 3.03 mV, so the trim needs -2.66 to +1.88 steps at three
       sigma
     - trim range -4 to +3 steps
     - schematic, ``thr_path``
   * - Switch-node offset for 100 mV input offset, 8 mismatch samples at tt
     - 97.7 to 102.9 mV, sigma 1.6 mV, three sigma 94.9 to 104.6 mV
     - three sigma within 90 to 110 mV
     - extracted core, ``loop_polarity``

The comparator's two edges come from the same deck on two netlists: ``signoff/pwm_comparator.toml``
simulates Magic's extraction of the comparator, each finger a device, driving the non-overlap
generator's schematic; the whole-circuit configuration simulates both blocks from their extractions with
the parallel fingers merged (``layout/merge_fingers.py``).

Controller
----------

The controller holds one segment after reset and with no input, steps up after two consecutive highs on
the up threshold of the present count, and steps down after 256 down-samples (about 4 ms) with no high on
its down threshold. The forced modes bypass the count. Its testbench and reset test show no failure over 4
seeds, and the routed block has 798.7 ns of setup slack, 0.207 ns of hold slack and no route violation at
its slow and fast libraries with a 5 % derate, and draws 1.64 uW at 1 MHz (benches ``logic`` and
``flow``).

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
