Port note
=========

draseg takes its architecture from *Design of a Class D Audio Amplifier with Optimized Efficiency for
Low Input Power* (D. Barba, undergraduate research scholars thesis, Texas A&M University, 2016). The
thesis designs a single-ended class-D amplifier in a 130 nm CMOS process and shows that a power stage
split into three equal parallel stages raises the efficiency at low output power without adding area.
It leaves the block that chooses the number of stages to later work. draseg ports the design to SKY130
and adds that block. This note lists each change and its reason.

Kept from the original
----------------------

* A first-order loop: an inverting integrator on a Miller two-stage amplifier, with R1 = R2 = 400 kohm
  and C1 = 10 pF for a 40 kHz unity gain, feedback taken from the switch node (chapter II, "Compensator
  design" and "Filter stage design and feedback network").
* The three-current-mirror OTA as the PWM comparator (chapter II, "Modulator design").
* A NAND-latch non-overlap generator ahead of the power stage (chapter II, "Power stage design").
* Three equal parallel power stages, the loss split of equations II.15 and II.16 (chapter II,
  "Dominant power losses"), and the rule that the stage count follows the output power.
* A second-order LC filter at 25 kHz with a DC-blocking capacitor, off chip.

Changes
-------

.. list-table::
   :header-rows: 1
   :widths: 18 30 30 40

   * - Item
     - Original
     - draseg
     - Reason
   * - Process and devices
     - 130 nm CMOS, power devices at minimum length, analog devices at five times minimum
     - SKY130 nfet and pfet_g5v0d10v5 at L = 0.5 um in every analog block and the power stage
     - The speaker rail runs to 3.6 V, above the kit's 1.8 V core devices. L = 0.5 um is the thick-oxide
       minimum; the analog blocks use longer devices where matching or gain needs them.
   * - Supply
     - not stated in the thesis
     - pvdd and avdd from 3.0 to 3.6 V, the controller on a 1.62 to 1.98 V core rail, each through a
       package pin with its own return
     - A microcontroller's battery rail and core rail. The pin models and the on-chip MIM decoupling
       keep the bounce of the power stage inside the budget of the dead time.
   * - Load
     - 8 ohm speaker
     - 32 ohm micro-speaker, 0.2 to 20 mW
     - Prompts and alarms from a microcontroller. At the same power the current into 32 ohm is half that
       into 8 ohm, so the conduction loss allows smaller switches.
   * - Filter
     - L1 and C2 for 25 kHz into 8 ohm, C3 blocking the DC
     - 290 uH with 1 ohm, 140 nF, 220 uF started at mid-rail, into 32 ohm
     - The same 25 kHz corner scaled to the 32 ohm load. The inductor's resistance is modelled because it
       is a large share of the loss at 20 mW.
   * - Segment sizing
     - 1.2 ohm a stage (PMOS 1.27 mm, NMOS 312.9 um), sized for the widest power range (chapter III)
     - 2160 um PMOS and 720 um NMOS a segment, at most 3.5 ohm at tt and 4.8 ohm at ss_hot
     - Sized by the stage-loss ratio at 0.2 mW at ss_hot, where the gate drive of one segment must
       outweigh its conduction loss and the losses common to every count. The on-resistance over the
       load (3.5 ohm over 32 ohm) stays near the original's 1.2 ohm over 8 ohm.
   * - Drivers
     - the non-overlap clock drives the power devices
     - a tapered inverter chain (taper about 4) for each segment, gated by its enable through a NAND and
       a NOR, after level shifters
     - The 4.6 pF gate of each switch needs a driver of its own, and a disabled segment must hold both
       switches off while the others run.
   * - Non-overlap generator
     - 2 NAND and 5 NOT gates
     - a NAND latch with two delay lines of four identical stages, loaded by MOS capacitors
     - The dead time at the power gates must stay between 4 and 8 ns over every corner, the crossing at
       ff, -40 C and 3.6 V included, with three drivers behind it.
   * - Controller
     - none; a peak detector, an ADC and digital logic proposed as future work (chapter III)
     - a peak detector, a resistor ladder with four threshold taps and a 3-bit trim, a threshold
       comparator, and a SystemVerilog state machine on the core rail
     - A single comparator against a selected tap replaces the ADC. Hysteresis in level (D about 2 dB
       under U) and in time (256 quiet down-samples) keeps the count from hunting, and the trim cancels
       the offset of the threshold path once per part.
   * - Carrier
     - a triangle wave of unstated frequency, chosen between quiescent current and THD
     - 1 MHz from the board, centred at 0.6 vdd with 0.3 vdd peak to peak
     - The centre keeps both crossings of the comparator inside the range of its NMOS input pair at
       3.0 V and the longest duty cycle. 1 MHz keeps the ripple current in 290 uH near 3 mA.
   * - Loop
     - gain set by R2, unity gain at 40 kHz
     - the same R1, R2 and C1 in res_high_po and cap_mim_m3_1, with the feedback from the switch node
       through R2
     - Unchanged, so the loop gain at 10 kHz stays about 13, and the kit's resistors and capacitors
       stand in for ideal ones.
