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
512 MIM units through NMOS switches whose gates are bootstrapped to the input
plus about 0.8 VDD, one bootstrap circuit a side. Inverter drivers switch each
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
    VINN -50R->| bootstrap  | botn[9:0] | lt_cdac n |------>| lt_comparator | outn  | lt_valid |-> valid
    SAMPLE --->| switches,  |<=========>+-----------+ topn  |  (StrongARM)  |------>|  (NAND)  |
               | top plates |  vcm        ^^ bottom plates  +-------^-------+       +----+-----+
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
     - differential input, 3.2 Vpp differential full scale, common mode VREF/2; at VREF/2 + 0.1 V the converter fails at ss_cold (section 10)
   * - SAMPLE
     - in
     - sample clock, high while the input is tracked, the falling edge samples. SAMPLE must stay low for at least the conversion time (at most 70 ns), so at 10 MS/s it is high for at most 30 ns. The converter is characterised with SAMPLE high for 25 ns.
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

2.1 Absolute maximum ratings
----------------------------

The absolute maximum ratings are given in the table below. Within them no
pin sources or sinks more than 10 uA of junction or channel current in any
supply state: VDD on or off, VREF on or off, SAMPLE high or low, the inputs
anywhere in their range. The supplies bench steps through those states and
judges every signal pin in every state and each supply pin while it is off
(section 5.7).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - pin
     - minimum
     - maximum
   * - VDD
     - -0.3 V
     - 1.95 V
   * - VREF
     - -0.3 V
     - VDD + 0.3 V
   * - VINP, VINN
     - -0.2 V
     - 1.9 V
   * - SAMPLE, RST_N
     - -0.3 V
     - 1.95 V, with VDD on or off (they meet kit buffer gates only)

The input range holds a 1.1 times full-scale input at both ends of the
common-mode window (-0.18 to 1.78 V). It stops at -0.2 V because the switch
and driver junctions leak more when hot below that.

2.2 Supply sequencing and power-up
----------------------------------

The supplies may come up in any order within the ratings. VREF above
VDD + 0.3 V, which includes VREF on with VDD off, is outside them: the
driver PMOS sources then forward-bias into their n-wells on VDD, and VREF
draws the current given in section 5.7 (tens of mA). The bootstrap
capacitors charge only while SAMPLE is low, so after power-up the host must
hold SAMPLE low for at least 10 ns before the first sampling edge; a sample
taken without it is not valid. The converter benches open with such a phase
(SAMPLE low from 2 to 12 ns in conv16), and the start-up bench gives the
bootstrap's charging time (section 5.2).

Until VCM has settled through its 200 kohm strings, which takes longer than
the delay-cell bias start-up, conversions are not valid: they read off their
steady codes, and at ss_cold they are cut with LATE set. The time to the
first valid conversion is not characterised.

3. Operation
============

3.1 Conversion
--------------

While SAMPLE is high the input switches conduct, the top plates are held at
VDD/2 and the controller is held in its start state. SAMPLE falling turns
off the top-plate switches, which is the sampling instant, then the input
switches (the bootstrap grounds its capacitor's lower plate and puts the
boosted gate on it), then enables the drivers with C9 at VREF on both sides,
and finally releases the loop, while the bootstrap capacitors recharge to
VDD. The comparator decides ten times. After each decision the
controller moves the array by one step of the switching table, and the delay
cell fires the next decision once the DAC has settled. After the tenth
decision DONE rises and DOUT holds the new word.

SAMPLE rising stops the loop, turns the drivers off, shorts the top plates to
each other and to VDD/2, and only then closes the input switches, first with
their gates at about 0.8 VDD, and then boosted once the plates follow the
input. DONE falls
with SAMPLE rising. DOUT and LATE hold until the next word is loaded, and
the host reads them in that interval, not on the rising edge of DONE
(section 4).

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
time given in section 5.2. The bootstrap capacitors charge while SAMPLE is
low, so the first sample after power-up needs SAMPLE low for at least 10 ns
before it, and conversions are not valid until VCM has settled (section
2.2).

4. Timing
=========

The waveforms below are the pins of two runs of conv16 at tt on commit
1949406 (``signoff sim signoff/lizard-tick.toml conv16 --corner tt``, and
the same with ``--at fs_mhz=25``), drawn by doc/timing_diagram.py. clkc is
the comparator clock inside lt_adc. At 10 MS/s every conversion finishes. At
25 MS/s SAMPLE rises 30 ns after it falls, seven decisions are made, and
every word is loaded late.

.. image:: timing_diagram.png

The timing figures are given in the table below. The conversion time is the
worst of 16 conversions, from the falling edge at the SAMPLE source to DONE
rising, with the extracted core and the routed controller, in the runs of
section 5. The other figures are from the two tt runs above, each edge read
at 50 % from the SAMPLE source.

.. list-table::
   :header-rows: 1
   :widths: 46 30 24

   * - parameter
     - value
     - limit
   * - conversion time, tt / ss_cold / ss_hot / ff_cold
     - 42.1 / 65.0 / 61.8 / 30.1 ns
     - at most 70 ns
   * - SAMPLE rising to DONE falling, tt
     - 1.42 ns
     -
   * - SAMPLE rising to LATE rising on a cut conversion, tt
     - 1.28 ns
     -

DOUT bits can settle after DONE rises, at every corner, and the d_cosim view
does not show it, because it gives every output the same delay. The rising
edge of DONE must not latch DOUT. DOUT holds until the next word is loaded
(section 3.1), so the host reads it later in that interval.

The worst conversion time at each corner and at each crossing point of
section 5.5 is plotted below (doc/conversion_time.py, with the figures typed
in from that run and from doc/crossings.rst, commit 1949406). At ss_cold the
conversion ends 5.0 ns past the 60 ns that the 12.5 MS/s stretch leaves
after a 20 ns SAMPLE high time, so those words are cut with LATE set. At
ss_hot the tenth decision reaches the controller 0.04 to 0.6 ns before the
SAMPLE source rises, and DONE follows 1.8 ns later, so at 12.5 MS/s those
words finish with no margin. At 10 MS/s every corner ends inside its
window.

.. image:: conversion_time.png

5. Characteristics
==================

Corners are tt (1.80 V, 27 C, typical passives), ss_cold (1.71 V, -40 C,
resistors and capacitors high), ss_hot (1.71 V, 85 C, resistors low,
capacitors high) and ff_cold (1.89 V, -40 C, resistors and capacitors low).
VREF is 1.6 V at every corner. Unless a table names another run, the figures
are copied from the bench logs of `signoff sim` runs on commit 1949406, one
bench and corner a run, with the samples that `signoff run` takes on both
configurations. The CI run of commit aabfa48 (.ci/run in a clean clone with
an empty HOME) gave the same figures. "Extracted core" means that
lt_comparator, lt_valid and lt_delay are simulated from the netlists
extracted from their layout, with capacitance only. The kit's standard cells around the controller and in the pin models
are simulated from the kit's layout, extracted in the same way, and every
other block is a SPICE schematic of kit devices with junction areas and
estimated wire loads. The controller runs in d_cosim with the routed
delays of the corner's Liberty. The converter benches run at xtrtol 3
(design notes, 2.14).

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
     - 60.7 dB
     - at least 55 dB
   * - third harmonic, same record
     - -81.6 dBc
     -
   * - missing bits, same record
     - 0
     - 0

The record read 61.6 dB in the first cut and 57.4 dB with the transmission
gates that followed (third harmonic -60.5 dBc); the bootstrapped switches
remove most of the sampler's odd error (design notes 6.8). The third
harmonic is read from an FFT of the run's 64 codes.

The figures of the 16-conversion record and the settling bench at each
corner are given in the table below, with the extracted core.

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
     - 0.55
     - 0.63
     - 0.88
     - 0.58
     - at most 2
   * - same at 12.5 MS/s, stretch (LSB)
     - 0.69
     - 1.03, every word cut
     - 0.92
     - 0.46
     - at most 2
   * - reference error at a decision, scaled by abs(Dp - Dn) / 512 (LSB)
     - 0.094
     - 0.086
     - 0.092
     - 0.116
     - at most 0.25
   * - DAC settling residue at a decision, reltol 1e-4 (LSB)
     - 0.030
     - 0.031
     - 0.027
     - 0.033
     - at most 0.25
   * - lead of dec over the controller clock less its dec setup (ns)
     - 0.65
     - 0.11
     - 0.41
     - 0.52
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
given in the table below, with the extracted core.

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
     - 1.13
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
     - 188
     - 405
     - 307
     - 95
     - at most 1000
   * - delay-cell bias current (uA)
     - 20.4
     - 16.6
     - 13.0
     - 30.6
     - 6 to 60
   * - bootstrap capacitors charged after the supply ramp (ns)
     - 3.7
     - 4.9
     - 5.3
     - 2.7
     - within the 1000 ns of start-up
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
the two process extremes, and passed DRC and LVS in the CI run named
above. Their figures with the extracted cells, from `signoff sim` runs on
commit 1949406, are given in the table below.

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
     - 1.42
     - 2.22
     - 1.02
     - at most 2.5

5.3 Sampler
-----------

The sampler's figures are given in the table below. The sampler, drivers
and arrays are schematics. The lag is that of the charge held on the array
behind the top-switch gate's mid-rail crossing, at a 50 mV/ns input slope.
The track bench runs at input common modes of 0.7, 0.8 and 0.9 V, with four
tracking windows opened and closed at the input's peaks at 1.1 times and at
full scale, and each track figure is the worst over the three common modes.
The terminal voltages are the largest gate-source, gate-drain, drain-source,
drain-bulk or source-bulk voltage of any device. Gate to bulk of the input
switches is left out, because the boosted gate is high only over an inverted
channel; it reaches 3.26 V (ff_cold).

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
     - 0.088
     - 0.119
     - 0.117
     - 0.052
     - -0.25 to 0.25
   * - spread of the lag over the levels (ns)
     - 0.005
     - 0.005
     - 0.0085
     - 0.005
     - at most 0.064
   * - top-plate gain at mid-scale
     - 0.901
     - 0.918
     - 0.913
     - 0.883
     - 
   * - lowest top plate over both SAMPLE edges near Nyquist (V)
     - -0.005
     - -0.205
     - -0.015
     - -0.055
     - at least -0.3
   * - highest top plate over both SAMPLE edges near Nyquist (V)
     - 1.779
     - 1.751
     - 1.779
     - 1.812
     - at most 2.0
   * - time with an input switch and a driver conducting together (ns)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - boosted gate less input at the sampling instant (V)
     - 1.430
     - 1.391
     - 1.384
     - 1.467
     - at least 1.0
   * - largest terminal voltage of a sampler device (V)
     - 1.943
     - 1.982, missed
     - 1.970, missed
     - 1.962, missed
     - at most 1.95
   * - largest terminal voltage of a driver device (V)
     - 2.085, missed
     - 1.993, missed
     - 1.988, missed
     - 2.180, missed
     - at most 1.95

The two stress rows are open (design notes 6.5 and 6.6, signoff/pending).
A plate left at VREF floats when SAMPLE rises, because the drivers let go
before the top plates are shorted to VDD/2, and it is lifted past 1.95 V at
vcm_in = 0.9 V. The driver PMOS gate sits at VDD while its plate follows the
input down to -0.18 V at 1.1 times full scale and vcm_in = 0.7 V.

The source impedance that the tracking time allows is not characterised
yet; the benches drive each input through 50 ohm with 1 pF at the pin.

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
     - 25.7 mV (ff_cold)
     - 12.4 to 14.4 mV
     - at most 30 mV
   * - DNL estimated from the bit weights of both arrays (schematic)
     - 0.202 LSB (ff_cold)
     - 0.037 to 0.043 LSB
     - at most 0.5 LSB

5.5 Crossing points
-------------------

``make crossings`` runs every converter bench once, outside CI, at nine points
beyond the locked corners: slow devices with low passives at both
temperatures, fast devices with high passives cold and at the low supply
hot, the fast analog blocks against the slow controller, and sf and fs at
both temperatures. doc/crossings.rst records every figure with the commit it
ran on; every bench ran on commit 1949406, with the kit cells extracted.
Every converter row is met there except at ff_cold_slow_logic, which pairs
the clock chain at ff with the controller's dec setup at ss_n40C_1v60
(conversion error 370 LSB, dec slack -0.056 ns). One die cannot have that
pairing, and it stays a listed miss (doc/design_review.rst, R12). The
terminal voltages of track miss there as at the corners (up to 2.022 V for
the sampler at sf_cold and 2.181 V for the drivers at ff_cold_rc_high), and
at sf_cold with vcm_in = 0.9 V the lowest top plate reaches -0.315 V
against -0.3 V.
`make supplies-ff-hot` runs the supplies bench at ff, 1.71 V and 85 C:
12.2 uA from VINP with both supplies on, SAMPLE low and the input at -0.2 V,
against 10 uA (design notes 6.12).

5.6 Behavioural model
---------------------

The figures of the behavioural model near Nyquist and from code density
over all 1024 codes (256 hits a code) are given in the table below, each as
the range over the eight mismatch samples at a corner. The specification
asks for at least 56 dB and at most 0.5 LSB at the worst corner with
mismatch.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - SNDR near Nyquist
     - abs(DNL)
     - abs(INL)
     - missing codes
   * - tt
     - 60.6 to 60.8 dB
     - 0.12 to 0.20 LSB
     - 0.09 to 0.15 LSB
     - 0
   * - ss_cold
     - 60.9 to 61.0 dB
     - 0.09 to 0.18 LSB
     - 0.08 to 0.13 LSB
     - 0
   * - ss_hot
     - 60.5 to 60.7 dB
     - 0.10 to 0.19 LSB
     - 0.10 to 0.15 LSB
     - 0
   * - ff_cold
     - 60.8 to 61.0 dB
     - 0.16 to 0.26 LSB
     - 0.14 to 0.23 LSB
     - 0

Both rows are met at every corner, and so is the 58 dB stretch. The
sampler's held error (model_held_error, at most 0.5 mV) reads 0.013 to
0.020 mV at tt and ff_cold, 0.05 to 0.09 mV at ss_hot and 0.11 to 0.16 mV at
ss_cold. With 24 seeds at every corner (design notes 6.1 and 6.9, commit
f179f35) the worst DNL is 0.284 LSB (ff_cold) and the lowest SNDR 60.33 dB
(ss_hot).

.. figure:: model_spectrum.png

   Spectrum of the model near Nyquist, ss_cold, mismatch sample 1, every
   noise term on (make model-plots on commit 1949406): 61.0 dB.

.. figure:: model_dnl_inl.png

   DNL and INL of the model from code density, ss_cold, mismatch sample 1
   (the same run): abs(DNL) 0.175 LSB, abs(INL) 0.117 LSB.

5.7 Supply states
-----------------

The supplies bench steps through every supply state in one transient: VDD
and VREF each on or off, SAMPLE high and low, both inputs at -0.2 V, VREF/2
and 1.9 V. Its figures are given in the table below. The largest pin current
counts the signal pins in every state and a supply pin while it is off; the
VREF current with VDD off is outside the ratings and is stated only.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 18

   * - parameter
     - tt
     - ss_cold
     - ss_hot
     - limit
   * - largest pin current within the ratings (uA)
     - 0.36
     - 0.36
     - 0.45
     - at most 10
   * - VREF current with VDD off, outside the ratings (mA)
     - 30.4
     - 26.1
     - 32.9
     -

At fast process, 1.71 V and 85 C (make supplies-ff-hot, outside CI) the
largest pin current is 12.2 uA from VINP with both supplies on, SAMPLE low
and the input at -0.2 V, against 10 uA, and the VREF current with VDD off is
34.0 mA (section 5.5). The first design passed 5.33 mA from an input at
1.6 V into VREF with VREF off (design review G3).

6. Error budget
===============

The error budget near Nyquist (4.998 MHz, -0.5 dBFS, 4096 samples at
10 MS/s) is given in the table below, referred to the input, at ss_cold and
at tt, each with mismatch sample 1. Each term comes from the behavioural
model, whose parameters are taken from block simulations at the same corner
and seed; the second column names the simulation that sets it. The figures
are from the model bench in the runs of section 5. A static term is
the rms of the INL that it alone adds to an ideal converter's ramp, over the
record's codes; the sampler's term is the rms of its sampled error after
offset, gain and phase are fitted out.

.. list-table::
   :header-rows: 1
   :widths: 24 40 18 18

   * - term
     - set by
     - ss_cold, mV rms
     - tt, mV rms
   * - quantisation
     - LSB / sqrt(12)
     - 0.902
     - 0.902
   * - comparator noise
     - .noise estimate of lt_comparator (an estimate), over the top-plate gain
     - 0.250
     - 0.351
   * - kT/C of both arrays
     - array capacitance at the corner's temperature
     - 0.050
     - 0.064
   * - sampler distortion
     - the sampler deck's held error against the pins before the kick
     - 0.108
     - 0.013
   * - capacitor mismatch
     - bit weights of both arrays at the seed
     - 0.039
     - 0.041
   * - reference droop
     - VREF at the first decision against VREF settled
     - 0.006
     - 0.013
   * - settling residue
     - the C9 plate at the delay cell's wait
     - 0.013
     - 0.008
   * - power sum
     - root of the sum of squares
     - 0.945
     - 0.971
   * - SNDR of the sum
     - 
     - 61.1 dB
     - 60.8 dB
   * - SNDR of the model, every term on
     - 
     - 61.0 dB
     - 60.7 dB

The power sum and the model agree within 0.2 dB at both corners, so the
terms are close to independent. Quantisation now dominates, and the
sampler's held error, which was 1.64 mV at ss_cold with the transmission
gates, is 0.11 mV. At tt the transistor record of 64 samples gives 60.7 dB
in the same runs, against 61.6 dB for the model with its noise terms off
on the same samples and instants (sine64.sndr_delta_db, 0.95 dB). No late
conversion occurs in any of these records.

7. Power
========

The power at 10 MS/s and tt, from the 64-sample record of the runs of
section 5, is given by supply in the table below. The specification's limit is
1.7 mW. Each supply's power is its current through the package into the pin
times the pin voltage to the chip's VSS, averaged over whole sampling
periods. The logic's share comes from OpenSTA on the routed netlist with its
parasitics at the activity of the same record; the clock tree takes 43 % of
it on the test stimulus (design notes 5.5).

.. list-table::
   :header-rows: 1
   :widths: 16 60 24

   * - supply
     - blocks
     - power
   * - VDD
     - sampler, bootstraps and VCM, comparator, valid detector, delay
       cell, driver predrivers, kit buffers around the controller
     - 0.266 mW
   * - VREF
     - array charge through the driver output devices
     - 0.125 mW
   * - logic
     - lt_sar
     - 0.505 mW
   * - total
     - reference charge included
     - 0.896 mW

The VDD share is not split further between the blocks, because they share
one supply net in the converter runs.

8. Area
=======

Area is reported only. The drawn cells are measured as bounding boxes of
their layout (layout/lt_core.py, the areas of the CI run of fa06c34). The blocks that are not drawn are estimated from their unit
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
     - layout, its 64 MIM units of 1.25 um included
     - 3562 um2
   * - lt_cdac, both arrays
     - 1024 units of 1.25 um x 1.25 um at the 2.09 um pitch of the drawn delay
       cell, before the routing of the bottom-plate nets
     - 4470 um2
   * - VREF and VDD decap of both drivers
     - per side 70000 um2 of MOS under seven 100 um MIM plates, 1.5 more
       100 um MIM plates, one 100 um plate and 20000 um2 of MOS for VDD
     - 0.23 mm2
   * - bootstrap capacitors and low rail in lt_sampler
     - two 23 um and one 25 um MIM plates
     - 1700 um2
   * - VCM decap in lt_sampler
     - five 30 um MIM plates
     - 4500 um2

The controller, lt_sar, is placed and routed by the stock OpenROAD flow
(make rtl on commit 5594c81) in a block of 89.6 um x 89.6 um (0.0080 mm2)
with 254 cells. The sampler's switches, the drivers and the kit buffers are
not estimated. The decap sets
the size of the whole, at about 0.24 mm2 without those parts.

The drawn core cells and the routed controller are shown below.

.. figure:: lt_core_layout.png

   lt_comparator, lt_valid and lt_delay as drawn (layout/lt_core_png.py).

.. figure:: lt_sar_routed.png

   lt_sar routed by the stock OpenROAD flow, 89.6 um x 89.6 um
   (flow/lt_sar_png.py, make rtl on commit 5594c81).

9. Blocks
=========

The blocks and their sizes are summarised in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - cell
     - content
   * - lt_sampler
     - LVT NMOS input switches scaled with the capacitor they charge (80 um a side, 40 um on C9), one bootstrap a side (1.06 pF MIM, boost about 0.8 VDD, the turn-off NMOS in an isolated p-well), a 7/8 VDD rail from a 400 kohm divider for the gates that face the input, top-plate switches with a 96 um NMOS short, half-size dummies, VDD/2 from two 200 kohm poly strings, phase generator
   * - lt_cdac
     - 512 cap_mim_m3_1 units of 1.25 um x 1.25 um a side (3.92 fF, C9 to C1 of 256 to 1, C0 of 1), typed out by lt_cdac_gen.py
   * - lt_driver
     - NAND2/NOR2 predrivers and split-gate inverters sized with the weight for equal time constants on the 1.25 um unit, bits 9 to 7 at 1.25 times that width, bit 6 with bit 7's devices, output PMOS at 0.18 um with its n-well on VDD, 0.7 nF of damped VREF decap and 160 pF of VDD decap a side
   * - lt_comparator
     - StrongARM latch with a four-finger LVT input pair a side, drawn common-centroid, inner nodes and outputs precharged
   * - lt_valid
     - valid = NAND(outp, outn) with a dummy for balance, dec and decb from a NAND SR latch behind output inverters
   * - lt_delay
     - two copies of the bit-6 driver slice at half its output width with 32 MIM units of 1.25 um each, switched by the controller's step output, one starved stage started once valid has fallen and both copies have switched, beta-multiplier bias degenerated by the DAC switch device, start-up circuit
   * - lt_sar
     - SystemVerilog controller with a one-hot position register and a step output, in ngspice through d_cosim with the clock-to-DAC delay and the dec setup of the corner's Liberty

10. Verification status
=======================

Every locked row of the converter on transistors is met at each corner
where it runs, in the CI run named in the README. lt_comparator, lt_valid
and lt_delay are drawn, pass DRC and LVS, and are simulated extracted by
every converter bench. The controller passes its self-checking bench around
the converter model (2074 conversions, 0 failures) and the Icarus reset test
(0 unknown outputs on the RTL and on the routed netlist), and the stock
OpenROAD flow routes it with no violation and positive setup and hold slack
at the slow and fast corners with a 5 % derate. The behavioural model meets
its SNDR and DNL rows and the held-error row at every corner and seed, and
agrees with the transistors within 2 dB on the 64-sample record (0.95 dB).
The six planted faults (four in circuits, two of them on the new front end,
one in the layout and one in the logic) are each caught.

The following is not verified or not met.

* No device may see more than 1.95 V between two terminals. The sampler
  reaches 1.983 V at ss_cold and the drivers 2.180 V at ff_cold (section
  5.3, design notes 6.5 and 6.6). Both rows are in signoff/pending.
* At fast process and 85 C an input at -0.2 V draws 12.2 uA in conversion,
  against 10 uA (section 5.7); the CI corners read 0.45 uA at most.
* Conversion rows run at an input common mode of 0.8 V only. At ss_cold an
  input common mode of 0.9 V fails the comparator decision row (over 2 ns at
  1 mV) and the conversion-time row (over 70 ns), design review G2.
  Conversion at 0.7 V is not run.
* At ss_cold the conversion overruns the 60 ns window of the 12.5 MS/s
  stretch (65.0 ns), so those words are cut with LATE set, and at ss_hot
  (61.8 ns) they finish with no margin (section 4).
* A simulated conversion costs 19.8 s of CPU in the CI run of aabfa48
  against a budget of 10 s. That run took 25.7 minutes and 124.6
  CPU-minutes, inside the 30 and 150 allowed; the run of c31f299, with the
  same benches, took 29.6 minutes and 146.7 CPU-minutes, so the margin is
  small.
* The long converter runs are at xtrtol 3, which puts 4 of 64 codes one off
  against a run at reltol 1e-4 (design notes 2.14).
* The crossing point ff_cold_slow_logic gives wrong codes (section 5.5).
* DOUT bits can settle after DONE rises at every corner, which the d_cosim
  view does not show, so the rising edge of DONE must not latch DOUT
  (section 4).
* The time from power-up to the first valid conversion is not
  characterised (section 2.2).
* The sampler, drivers and arrays are not drawn, so their parasitics are
  estimated wire loads, and the isolated p-well of the bootstrap's turn-off
  NMOS has no well diode in the netlist (design notes 6.4). The drawn cells
  and the kit's standard cells are extracted with capacitance only, and the DRC of lt_core runs neither
  antenna nor density rules. The delay cell's own row runs without mismatch;
  the model bench is its only run with mismatch.
* The converter runs hold no device noise, because devices are silent in a
  transient. The comparator noise is a .noise estimate, and the noise terms
  of the error budget come from the model.
* The converter benches use 50 ohm sources and SAMPLE high for 25 ns or
  20 ns, and the source impedance that tracking allows is not given. The run
  of the timing diagram at 25 MS/s (10 ns high) shows the late words only,
  and its codes are not judged.

The open rows and parts among them are listed in signoff/pending, and
doc/design_review.rst keeps each finding with its state.
