==========================================================
lizard-tick: 10-bit 10 MS/s asynchronous SAR ADC, SKY130
==========================================================

1. Description
==============

lizard-tick converts a fully differential input to a 10-bit straight-binary
word at 10 MS/s on SKY130 (sky130A, 1.8 V devices). It runs from 1.71 to
1.89 V over -40 to 85 C with a 1.6 V board reference, which gives a 3.2 Vpp
differential full scale and an LSB of 3.125 mV.

The input is sampled on the bottom plates of two binary-weighted arrays of
512 MIM units through CMOS transmission gates. Inverter drivers switch each
bottom plate between VREF and ground, a StrongARM comparator decides, and its
own valid signal clocks the SAR controller. The host supplies only the sample
clock. Each decision toggles a replica of a driver slice with its capacitor
units, and a delay cell releases the next decision once that replica has
switched and one current-starved stage, biased through a copy of the DAC's
switch device, has timed the rest of the settling. The wait follows the
drivers and the controller at the corner itself, and no internal clock is
needed.

The block diagram is shown below.

::

               +------------+ botp[9:0] +-----------+ topp  +---------------+ outp  +----------+
    VINP -50R->| lt_sampler |<=========>| lt_cdac p |------>|               |------>|          |-> dec (SR latch)
    VINN -50R->| input TGs  | botn[9:0] | lt_cdac n |------>| lt_comparator | outn  | lt_valid |-> valid
    SAMPLE --->| top-plate  |<=========>+-----------+ topn  |  (StrongARM)  |------>|  (NAND)  |
               | switches   |  vcm        ^^ bottom plates  +-------^-------+       +----+-----+
               | VCM, phases|             ||                        | clkc             |
               +--+------+--+     +-------++------+         +-------+--------+         |
    drv_en, drv_en_b     |sample_d| lt_driver x2  | VREF    | lt_delay       |<-valid--+
                  +------|------->| NAND/NOR and  | (1 nF,  | driver replica |
                         |        | split-gate inv|  damped)| starved stage  |<-done---+
                         |        +-------^-------+         +----------------+<-step---+
                         |                | dac_p, dac_n                               |
                         |        +-------+--------------------------------------------+--+
                         +------->| lt_sar (SystemVerilog) in d_cosim, clocked by delayed  |
                                  | valid, reset while SAMPLE is high: dout[9:0], done, late|
                                  +---------------------------------------------------------+

2. Pins
=======

The pins of the top level (lt_adc) are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - core supply, 1.71 to 1.89 V, and ground
   * - VREF
     - supply
     - 1.6 V reference from the board, with 1 nF of damped decap on chip
   * - VINP, VINN
     - analog in
     - differential input at a common mode of 0.8 V, 3.2 Vpp differential full scale
   * - SAMPLE
     - in
     - sample clock, high while the input is tracked, the falling edge samples
   * - RST_N
     - in
     - reset, active low
   * - DOUT[9:0]
     - out
     - conversion result, straight binary
   * - DONE
     - out
     - high from the tenth decision until SAMPLE rises
   * - LATE
     - out
     - high for a word whose conversion SAMPLE cut short

The benches drive VINP and VINN through 50 ohm with 1 pF at each pin, drive
SAMPLE and RST_N with 200 ps edges through 50 ohm into a kit buffer, and load
each output with 2 fF. VDD, VSS and VREF reach the pins through 10 ohm, a
100 nF board capacitor, 0.5 ohm and 1 nH.

3. Operation
============

3.1 Conversion
--------------

While SAMPLE is high the input gates conduct, the top plates are held at
VDD/2 and the controller is held in its start state. SAMPLE falling turns
off the top-plate switches, which is the sampling instant, then the input
gates, then enables the drivers with C9 at VREF on both sides, and finally
releases the loop. The comparator decides ten times. After each decision the
controller moves the array by one step of the switching table, and the delay
cell fires the next decision once the DAC has settled. After the tenth
decision DONE rises and DOUT holds the new word.

SAMPLE rising stops the loop, turns the drivers off, shorts the top plates to
each other and to VDD/2, and only then turns the input gates on. DONE falls
with SAMPLE rising. DOUT and LATE hold until the next word is loaded, so the
host can read them at any time in that interval.

3.2 Transfer function
---------------------

Code c covers

    (c - 512) LSB <= VINP - VINN < (c - 511) LSB

with an LSB of VREF / 512 (3.125 mV). Every code from 0 to 1023 occurs once,
and the thresholds lie at whole LSB from -511 to +511 LSB. An input below
-511 LSB gives code 0 and an input at or above +511 LSB gives code 1023, so
the output saturates beyond full scale and never wraps. The comparator
offset is not trimmed. It shifts every threshold by the same amount and
costs input range at one end of the scale.

3.3 Late conversions
--------------------

A conversion that has not finished when SAMPLE rises is cut short, and the
loop never hangs. On that SAMPLE edge DOUT loads the SAR register as it
stands: the decided bits, the bit under trial at 1 and the bits below it
at 0. LATE is set with that word and stays high until the next conversion
finishes, when DOUT takes the new word and LATE falls. DONE does not rise for
a cut conversion. A late word can differ from the full code by up to the
weight of the bit under trial.

3.4 Reset and power-up
----------------------

While RST_N is low the controller is cleared, DOUT is 0, DONE and LATE are
low, and the controller's step output is held. The delay cell then releases one decision
after SAMPLE falls and stops, so the loop does not free-run in reset. The
first conversion after RST_N rises starts at the next falling edge of SAMPLE.
The delay-cell bias has its own start-up circuit and settles within the
time given in section 5.2.

4. Timing
=========

The waveforms below are the pins of two runs of conv16 at tt on commit
cf6462c (``signoff sim signoff/lizard-tick.toml conv16 --corner tt``, and the
same with ``--at fs_mhz=25``), drawn by doc/timing_diagram.py. clkc is the
comparator clock inside lt_adc. At 10 MS/s every conversion finishes. At
25 MS/s SAMPLE rises 30 ns after it falls, eight decisions are made, and
every word is loaded late.

.. image:: timing_diagram.png

The timing figures are given in the table below. The conversion time is the
worst of 16 conversions, from the falling edge at the SAMPLE source to DONE
rising, with the extracted core, in the CI runs of section 5. The other
figures are from the two tt runs above.

.. list-table::
   :header-rows: 1
   :widths: 46 30 24

   * - parameter
     - value
     - limit
   * - conversion time, tt / ss_cold / ss_hot / ff_cold
     - 36.3 / 57.3 / 53.6 / 26.0 ns
     - at most 70 ns
   * - SAMPLE high time in the converter benches
     - 25 ns at 10 MS/s, 20 ns at 12.5 MS/s
     -
   * - SAMPLE rising to DONE falling, tt
     - 0.92 ns
     -
   * - DOUT edges ahead of DONE rising at the pins, tt
     - 0.11 ns
     -
   * - SAMPLE rising to LATE rising on a cut conversion, tt
     - 0.77 ns
     -

DOUT and DONE leave the controller on the same edge. The margin of DOUT over
DONE is measured at tt only, so the host should read DOUT after DONE has
risen rather than on the rising edge itself.

The worst conversion time at each corner and at each crossing point of
section 5.5 is plotted below (doc/conversion_time.py, with the figures typed
in from the CI runs and from doc/crossings.rst). Every conversion ends inside the 60 ns that
the 12.5 MS/s stretch leaves after a 20 ns SAMPLE high time.

.. image:: conversion_time.png

5. Characteristics
==================

Corners are tt (1.80 V, 27 C, typical passives), ss_cold (1.71 V, -40 C,
resistors and capacitors high), ss_hot (1.71 V, 85 C, resistors low,
capacitors high) and ff_cold (1.89 V, -40 C, resistors and capacitors low).
VREF is 1.6 V at every corner. Unless a table names another run, the figures
are from the CI runs (.ci/run in a clean clone) of commits 5502026 and
3c8dbeb, which have the same circuits and benches. The SNDR, error, power
and mismatch figures are from 3c8dbeb. "Extracted core" means that
lt_comparator, lt_valid and lt_delay are simulated from the netlists
extracted from their layout, with capacitance only, while every other block
is a SPICE schematic of kit devices with junction areas and estimated wire
loads. The controller runs in d_cosim with the delays of the corner's
Liberty.

5.1 Converter
-------------

The figures of the 64-sample record at tt are given in the table below,
with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - parameter
     - value
     - limit
   * - SNDR, 64 samples, 2.03 MHz, -0.5 dBFS, tt
     - 57.6 dB
     - at least 55 dB
   * - missing bits, same record
     - 0
     - 0

The figures of the 16-conversion record and the settling bench at each
corner are given in the table below, with the extracted core. The error rows
are from the CI run of 3c8dbeb. The reference error and the dec slack are
from ``signoff sim`` runs of conv16 on the sources of commit cf6462c, whose
error rows and conversion times agree with the CI runs at the precision
given here. The settling residue is from ``signoff sim`` runs of settle on
commit 8d485cf, whose circuits and settle bench are those of 3c8dbeb.

.. list-table::
   :header-rows: 1
   :widths: 36 11 11 11 11 20

   * - parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - limit
   * - error after best-fit offset and gain, 16 samples (LSB)
     - 0.85
     - 1.13
     - 0.72
     - 1.52
     - at most 2
   * - same at 12.5 MS/s, stretch (LSB)
     - 0.75
     - 1.31
     - 0.86
     - 1.34
     - at most 2
   * - reference error at a decision, scaled by abs(Dp - Dn) / 512 (LSB)
     - 0.078
     - 0.062
     - 0.065
     - 0.103
     - at most 0.25
   * - DAC settling residue at a decision, reltol 1e-4 (LSB)
     - 0.034
     - 0.036
     - 0.031
     - 0.036
     - at most 0.25
   * - lead of dec over the controller clock less its dec setup (ns)
     - 0.43
     - 0.14
     - 0.20
     - 0.34
     - at least 0

Missing bits are output bits that never change over the record. A stuck or
tied bit shows there, but a single missing code does not, so missing codes
are read from the code-density DNL of the behavioural model. ngspice devices
make no noise in a transient, so the transistor SNDR holds quantisation,
distortion, settling and reference errors but no thermal noise.

The spectrum of the 64-sample record at tt, from the same run, is shown
below.

.. image:: sine64_spectrum.png

5.2 Comparator and delay cell
-----------------------------

The figures of the comparator and the delay cell inside the converter are
given in the table below, with the extracted core. They are from
``signoff sim`` runs of comp_delay, comp_noise and startup on the sources of
commit cf6462c, whose worst values equal those of the CI runs.

.. list-table::
   :header-rows: 1
   :widths: 36 11 11 11 11 20

   * - parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - limit
   * - comparator decision at 1 mV in the self-timed loop (ns)
     - 0.50
     - 1.12
     - 0.80
     - 0.34
     - at most 2
   * - comparator input-referred noise, .noise estimate (mV rms)
     - 0.36
     - 0.25
     - 0.40
     - 0.32
     - at most 1
   * - delay-cell bias start-up after a 10 us supply ramp (ns)
     - 189
     - 406
     - 308
     - 96
     - at most 1000
   * - delay-cell bias current (uA)
     - 20.4
     - 16.6
     - 13.0
     - 30.6
     - 6 to 60
   * - clkc edges after power-up with the controller in reset
     - 1
     - 1
     - 1
     - 1
     - exactly 1

The noise figure is an estimate from a .noise run at the integration-phase
operating point, integrated over 1/(2 t_int), because ngspice has no
periodic noise analysis.

The drawn cells are also checked alone in signoff/lt_core.toml, at tt and
the two process extremes, and passed DRC and LVS in the CI runs. Their
figures with the extracted cells are given in the table below, from
``signoff sim`` runs of core_comp, core_valid and core_delay on the sources
of commit cf6462c. The ss_cold and ff_cold values equal those of the CI run
of 5502026.

.. list-table::
   :header-rows: 1
   :widths: 43 12 12 12 21

   * - parameter
     - tt
     - ss_cold
     - ff_cold
     - limit
   * - comparator decision at 1 mV into lt_valid (ns)
     - 0.439
     - 1.065
     - 0.287
     - at most 2
   * - dec and decb settled after valid (ns)
     - 0.106
     - 0.135
     - 0.081
     - at most 0.25
   * - delay-cell wait from step to clkc (ns)
     - 1.46
     - 2.34
     - 1.02
     - at most 2.5

5.3 Sampler
-----------

The sampler's figures are given in the table below. They are from
``signoff sim`` runs of track and lag on the sources of commit cf6462c, whose
worst values equal those of the CI runs. The sampler, drivers and arrays are
schematics. The lag is that of the charge held on the array behind the
top-switch gate's mid-rail crossing, at a 50 mV/ns input slope.

.. list-table::
   :header-rows: 1
   :widths: 36 11 11 11 11 20

   * - parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - limit
   * - lag, worst of five levels (ns)
     - 0.127
     - 0.217
     - 0.218
     - 0.069
     - -0.25 to 0.25
   * - spread of the lag over the levels (ns)
     - 0.025
     - 0.061
     - 0.041
     - 0.016
     - at most 0.064
   * - top-plate gain at mid-scale
     - 0.861
     - 0.886
     - 0.884
     - 0.829
     -
   * - lowest top plate over both SAMPLE edges near Nyquist (V)
     - 0.236
     - 0.161
     - 0.174
     - 0.291
     - at least -0.3
   * - highest top plate over both SAMPLE edges near Nyquist (V)
     - 1.595
     - 1.567
     - 1.593
     - 1.617
     - at most 2.0
   * - time with an input gate and a driver conducting together (ns)
     - 0
     - 0
     - 0
     - 0
     - 0

5.4 Mismatch
------------

The mismatch rows run eight fixed seeds at each corner, with every MIM unit
of both arrays given its own random draw. Their figures are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 34 24 18 24

   * - parameter
     - worst of 32 runs
     - sigma at a corner
     - limit
   * - comparator input-referred offset (extracted core)
     - 25.6 mV (ff_cold)
     - 12.4 to 14.3 mV
     - at most 30 mV
   * - DNL estimated from the bit weights of both arrays (schematic)
     - 0.249 LSB (ff_cold)
     - 0.045 to 0.053 LSB
     - at most 0.5 LSB

5.5 Crossing points
-------------------

``make crossings`` runs every converter bench once, outside CI, at nine points
beyond the locked corners: slow devices with low passives at both
temperatures, fast devices with high passives cold and at the low supply
hot, the fast analog blocks against the slow controller, and sf and fs at
both temperatures. doc/crossings.rst records every figure with the commit it
ran on. Every row is met there except at ff_cold_slow_logic, which pairs the
clock chain at ff with the controller's dec setup at ss_n40C_1v60 (conversion
error 345 LSB, dec slack -0.064 ns). One die cannot have that pairing, and it
stays a listed miss (doc/design_review.rst, R12).

6. Error budget
===============

The error budget near Nyquist at the worst corner with mismatch, referred to
the input, is given in the table below. Each term comes from the behavioural
model, whose parameters are taken from block simulations at the same corner
and seed, and the table names the simulation that sets each one.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - term
     - set by
   * - quantisation
     - LSB / sqrt(12)
   * - comparator noise
     - .noise estimate of lt_comparator, divided by the top-plate gain
   * - kT/C of both arrays
     - array capacitance at the corner's temperature
   * - sampler distortion
     - the sampler's measured transfer at a near-Nyquist input
   * - capacitor mismatch
     - bit weights of both arrays at the seed
   * - reference and settling residue
     - VREF error and settling residue at each decision
   * - late conversions
     - the per-bit timing of the comparator and delay cell against the
       conversion window

7. Power
========

The power at 10 MS/s and tt, from the 64-sample record of the CI run of
3c8dbeb, is given by supply in the table below. The specification's limit is
1.7 mW. Each supply's power is its
current through the package into the pin times the pin voltage to the chip's
VSS, averaged over whole sampling periods. The logic's share comes from
OpenSTA on the synthesised controller at the activity of the same record.

.. list-table::
   :header-rows: 1
   :widths: 16 60 24

   * - supply
     - blocks
     - power
   * - VDD
     - sampler and VCM, comparator, valid detector, delay cell, driver
       predrivers, kit buffers around the controller
     - 0.238 mW
   * - VREF
     - array charge through the driver output devices
     - 0.087 mW
   * - logic
     - lt_sar
     - 0.256 mW
   * - total
     - reference charge included
     - 0.580 mW

The VDD share is not split further between the blocks, because they share
one supply net in the converter runs.

8. Area
=======

Area is reported only. The drawn cells are measured as bounding boxes of
their layout (layout/lt_core.py on commit cf6462c, the same areas as the CI
run of 3c8dbeb). The blocks that are not drawn are estimated from their unit
counts and device sizes, as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 30 46 24

   * - part
     - basis
     - area
   * - lt_comparator
     - layout, 8.46 um x 17.97 um
     - 152 um2
   * - lt_valid
     - layout, 8.95 um x 14.27 um
     - 128 um2
   * - lt_delay
     - layout, 70.90 um x 45.79 um, its 64 MIM units included
     - 3247 um2
   * - lt_cdac, both arrays
     - 1024 units of 1 um x 1 um at the 1.84 um pitch of the drawn delay cell,
       before the routing of the bottom-plate nets
     - 3470 um2
   * - VREF and VDD decap of both drivers
     - per side 50000 um2 of MOS under five 100 um MIM plates, two more
       100 um MIM plates and 20000 um2 of MOS
     - 0.18 mm2
   * - VCM decap in lt_sampler
     - five 30 um MIM plates
     - 4500 um2

The sampler's switches, the drivers and the kit buffers are not estimated,
and the controller's area comes from its place-and-route run. The decap sets
the size of the whole, at about 0.19 mm2 without those parts.

9. Blocks
=========

The blocks and their sizes are summarised in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - cell
     - content
   * - lt_sampler
     - LVT transmission gates scaled with the capacitor they charge (60 um NMOS, 120 um PMOS a side), top-plate switches with a 96 um NMOS short, half-size dummies that take back the switches' gate charge, VDD/2 from two 200 kohm poly strings, phase generator
   * - lt_cdac
     - 512 cap_mim_m3_1 units of 1 um x 1 um a side (C9 to C1 of 256 to 1, C0 of 1), typed out by lt_cdac_gen.py
   * - lt_driver
     - NAND2/NOR2 predrivers and split-gate inverters sized for a 150 ps time constant at tt, bits 9 to 7 at 1.25 times that width, bit 6 with bit 7's devices, 0.5 nF of damped VREF decap and 160 pF of VDD decap a side
   * - lt_comparator
     - StrongARM latch with a four-finger LVT input pair a side, drawn common-centroid, inner nodes and outputs precharged
   * - lt_valid
     - valid = NAND(outp, outn) with a dummy for balance, dec and decb from a NAND SR latch behind output inverters
   * - lt_delay
     - two copies of the bit-6 driver slice at half its output width with 32 MIM units each, switched by the controller's step output, one starved stage started once valid has fallen and both copies have switched, beta-multiplier bias degenerated by the DAC switch device, start-up circuit
   * - lt_sar
     - SystemVerilog controller with a one-hot position register and a step output, in ngspice through d_cosim with the clock-to-DAC delay and the dec setup of the corner's Liberty

10. Verification status
=======================

Every locked row of the converter whose parts are built is met at each
corner where it runs. lt_comparator, lt_valid and lt_delay are drawn, pass DRC and
LVS, and are simulated extracted by every converter bench. The controller
meets the switching table, over-range inputs and every cut point in an
Icarus testbench with an ideal comparator, on the RTL and on the synthesised
netlist (tests/test_sar_rtl.py).

The following is not verified.

* The behavioural model is not built, so the SNDR near Nyquist and the DNL
  at the worst corner with mismatch, the model's agreement with the
  transistors, missing codes and the values of the error budget are not
  measured.
* The controller's self-checking bench around the model, its Icarus reset
  test and the OpenROAD flow are not built. Its setup and hold slack, its
  routing and its area are therefore open, and the d_cosim delay comes from
  the synthesised netlist rather than the routed one.
* The planted faults of the model and of the logic come with those parts.
* A simulated conversion costs 40.5 s of CPU against a budget of 10 s.
* The crossing point ff_cold_slow_logic gives wrong codes (section 5.5).
* The third harmonic that holds the SNDR at tt 2.6 dB above its limit, and
  the transfer error near codes 652 and 370 that sets the worst error at
  ff_cold, are not traced (doc/design_notes.rst, 1.16 and 3.8).
* The sampler, drivers and arrays are not drawn, so their parasitics are
  estimated wire loads. The drawn cells are extracted with capacitance only,
  and the DRC of lt_core runs neither antenna nor density rules.
* The converter runs hold no device noise, because devices are silent in a
  transient. The comparator noise is a .noise estimate, and the noise terms
  of the error budget come from the model.
* The converter benches use an input common mode of 0.8 V, 50 ohm sources
  and SAMPLE high for 25 ns or 20 ns. The run of the timing diagram at
  25 MS/s (10 ns high) shows the late words only, and its codes are not
  judged.

The open rows and parts among them are listed in signoff/pending, and
doc/design_review.rst keeps each finding with its state.
