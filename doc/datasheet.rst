==========================================================
lizard-tick: 10-bit 10 MS/s asynchronous SAR ADC, SKY130
==========================================================

1. Description
==============

lizard-tick converts a fully differential input to a 10-bit straight-binary
word at 10 MS/s. The input is sampled on the bottom plates of two
binary-weighted arrays of 512 MIM units through CMOS transmission gates.
Inverter drivers switch each bottom plate between VREF and ground, a
StrongARM comparator decides, and its own valid signal clocks the SAR
controller. Each decision toggles a replica of a driver slice with its
capacitor units, and a delay cell releases the next decision once that
replica has switched and one current-starved stage, biased through a copy of
the DAC's switch device, has timed the rest of the settling. The wait
therefore follows the drivers and the controller at the corner itself, and
no internal clock is needed.

2. Pins
=======

The pins of the top level (lt_adc) are listed in the table below.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V core supply and ground
   * - VREF
     - supply
     - 1.6 V reference from the board; 1 nF of damped decap is on chip
   * - VINP, VINN
     - analog in
     - differential input, common mode 0.8 V, 3.2 Vpp differential full scale
   * - SAMPLE
     - in
     - sample clock; high for tracking (25 % of the period), the falling edge samples
   * - RST_N
     - in
     - power-on reset, active low
   * - DOUT[9:0]
     - out
     - conversion result, straight binary, valid from DONE rising to the next one
   * - DONE
     - out
     - high after the tenth decision until SAMPLE rises
   * - LATE
     - out
     - set for a word whose conversion SAMPLE cut short

3. Operation
============

SAMPLE falling opens the top-plate switches, which is the sampling instant,
then the input gates, then enables the drivers with C9 at VREF on both sides,
and finally releases the loop. Each decision moves the array by the
switching table of the controller. Code c covers
(c - 512) LSB <= VINP - VINN < (c - 511) LSB with an LSB of 3.125 mV, and
inputs beyond full scale give 0 or 1023. SAMPLE rising stops the loop, turns
the drivers off, shorts the top plates to each other and to VDD/2, and only
then closes the input gates. A conversion that is still running when SAMPLE
rises loads its decided bits, the undecided ones at their trial value, and
sets LATE.

While RST_N is low the controller is cleared and holds its step output, so
the delay cell releases one decision after SAMPLE falls and then stops. The
loop does not free-run in reset, and the first conversion after RST_N rises
starts at the next falling edge of SAMPLE.

4. Characteristics
==================

The figures below are from the CI run of commit 3c8dbeb (.ci/run in a
clean clone), with lt_comparator, lt_valid and lt_delay extracted from their
layout and every other block a SPICE schematic of kit devices with junction
areas and estimated wire loads. Corners are tt (1.8 V, 27 C), ss_cold
(1.71 V, -40 C, passives high), ss_hot (1.71 V, 85 C, resistors low,
capacitors high) and ff_cold (1.89 V, -40 C, passives low).

.. list-table::
   :header-rows: 1

   * - parameter
     - condition
     - value
     - limit
   * - SNDR
     - 64 samples, 2.03 MHz, -0.5 dBFS, tt
     - 57.6 dB
     - at least 55 dB
   * - missing bits
     - same record
     - 0
     - 0
   * - power
     - 10 MS/s, tt, VREF charge and logic included
     - 0.580 mW
     - at most 1.7 mW
   * - conversion time
     - tt / ss_cold / ss_hot / ff_cold
     - 36.3 / 57.3 / 53.6 / 26.0 ns
     - at most 70 ns
   * - error after best-fit offset and gain
     - 16 samples, tt / ss_cold / ss_hot / ff_cold
     - 0.85 / 1.13 / 0.72 / 1.52 LSB
     - at most 2 LSB
   * - same at 12.5 MS/s
     - tt / ss_cold / ss_hot / ff_cold
     - 0.75 / 1.31 / 0.86 / 1.34 LSB
     - at most 2 LSB (stretch)
   * - comparator decision at 1 mV
     - worst corner (ss_cold)
     - 1.12 ns
     - at most 2 ns
   * - comparator noise, .noise estimate
     - worst corner (ss_hot)
     - 0.40 mV rms
     - at most 1 mV
   * - comparator offset
     - 8 seeds at each corner, worst
     - 25.6 mV (ff_cold)
     - at most 30 mV
   * - DNL estimated from the bit weights
     - 8 seeds at each corner, worst
     - 0.249 LSB (ff_cold)
     - at most 0.5 LSB
   * - delay-cell bias start-up
     - 10 us supply ramp, worst corner (ss_cold)
     - 406 ns
     - at most 1000 ns

Missing bits are output bits that never change over the record. A stuck or
tied bit shows there, but a single missing code does not, and missing codes
are read from the code-density DNL of the behavioural model. The comparator
offset is removed by the best-fit offset of the error rows and costs only
input range at one end of the scale.

The spectrum of the 64-sample record at tt is shown below.

.. image:: sine64_spectrum.png

5. Blocks
=========

The blocks and their first-cut sizes are summarised in the table below.

.. list-table::
   :header-rows: 1

   * - cell
     - content
   * - lt_sampler
     - LVT transmission gates scaled with the capacitor they charge (60 um NMOS, 120 um PMOS a side), top-plate switches with a 96 um NMOS short, half-size dummies that take back the switches' gate charge, VDD/2 from two 200 kohm poly strings, phase generator
   * - lt_cdac
     - 512 cap_mim_m3_1 units of 1 um x 1 um a side (C9 to C1 of 256 to 1, C0 of 1), typed out by lt_cdac_gen.py
   * - lt_driver
     - NAND2/NOR2 predrivers and split-gate inverters sized for a 150 ps time constant at tt (bits 7 and 6 share one size, because the narrower bit-6 NMOS settled slowest at 85 C), 0.5 nF of damped VREF decap and 160 pF of VDD decap a side
   * - lt_comparator
     - StrongARM latch with a four-finger LVT input pair a side, inner nodes and outputs precharged
   * - lt_valid
     - valid = NAND(outp, outn) with a dummy for balance, dec from a NAND SR latch behind output inverters
   * - lt_delay
     - two copies of the bit-6 driver slice at half its output width with 32 MIM units each, switched by the controller's step output, one starved stage started once valid has fallen and both copies have switched, beta-multiplier bias degenerated by the DAC switch device, start-up circuit
   * - lt_sar
     - SystemVerilog controller with a one-hot position register and a step output, in ngspice through d_cosim with the clock-to-DAC delay and the dec setup of the corner's Liberty

6. Status
=========

lt_comparator, lt_valid and lt_delay are drawn, pass DRC and LVS, and are
simulated extracted by every converter bench. Every row of the converter is
met at the four corners. At the crossing points of doc/crossings.rst every
row is met except at ff_cold_slow_logic, which pairs the analog blocks at ff
with the controller's dec setup at ss, a pairing that one die cannot have.
The behavioural model, the controller's self-checking bench, reset test and
routed flow, and the planted faults of the model and of the logic are not
built yet. They are listed in signoff/pending, and the error budget of this
datasheet waits for the model's block parameters.
