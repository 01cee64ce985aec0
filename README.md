# lizard-tick

lizard-tick is a 10-bit, 10 MS/s fully differential asynchronous SAR ADC for a
general-purpose microcontroller on SKY130 (sky130A, 1.8 V devices). It runs
from 1.71 to 1.89 V over -40 to 85 C with a 1.6 V board reference, which gives
a 3.2 Vpp differential full scale and a 3.125 mV LSB. The bench supplies only
the sample clock. The input is sampled through NMOS switches whose gates are
bootstrapped to the input plus about 0.8 VDD. After the sampling edge the
comparator's own valid signal
starts every bit cycle. Each decision switches a replica of a DAC driver slice
with its capacitor units, and a delay cell releases the next decision once
the replica has switched and one current-starved stage, biased through a copy
of the DAC's switch device, has timed the rest of the settling. There is no
fast internal clock.

The block diagram below shows the signal path from the pins to the output
word.

```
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
```

The datasheet is doc/datasheet.rst. It gives the pins, the operation with
its timing diagram, the characteristics at every corner, power and area.

## 1 Results

The table below gives the converter's figures. lt_comparator, lt_valid and
lt_delay are simulated from the netlists extracted from their layout
("extracted core"). The kit's standard cells around the controller and in
the pin models (buf_1, buf_2, clkbuf_8, dlygate4sd1_1, dlygate4sd3_1 and
dfrbp_1) are simulated from the kit's layout, extracted with capacitance.
Every other block is a SPICE schematic of kit devices with junction areas
and estimated wire loads, and the controller runs in d_cosim with the
routed delays of the corner's Liberty. The figures are copied from the
bench logs of `signoff sim` runs on commit 1949406, one bench and corner a
run, with the samples that `signoff run signoff/lizard-tick.toml` takes.
The CI run of commit aabfa48 (`.ci/run` in a clean clone with an empty
HOME) gave the same figures, and the controller, fault, CPU and CI rows are
from it.
The worst corner is named where a row runs at all four; the track rows run
at input common modes of 0.7, 0.8 and 0.9 V at every corner.

| figure | limit | value | where | netlist |
|---|---|---|---|---|
| SNDR, 64-sample sine at 2.03 MHz, -0.5 dBFS | at least 55 dB | 60.69 dB (third harmonic -81.6 dBc) | tt | extracted core |
| missing bits (output bits that never change), same record | 0 | 0 | tt | extracted core |
| power at 10 MS/s (VDD 0.266, VREF 0.125, logic 0.505 mW) | at most 1.7 mW | 0.896 mW | tt | extracted core, logic from OpenSTA on the routed netlist |
| conversion time, worst of 16 | at most 70 ns | 42.1 ns at tt, 65.0 ns | ss_cold | extracted core |
| error after best-fit offset and gain, worst of 16 | at most 2 LSB | 0.55 LSB at tt, 0.88 LSB | ss_hot | extracted core |
| same at 12.5 MS/s (stretch) | at most 2 LSB | 0.69 LSB at tt, 1.03 LSB, every word cut | ss_cold | extracted core |
| comparator decision at 1 mV in the self-timed loop | at most 2 ns | 0.50 ns at tt, 1.13 ns | ss_cold | extracted core |
| comparator input-referred noise, .noise estimate | at most 1 mV | 0.40 mV | ss_hot | extracted core |
| delay-cell bias start-up after a 10 us ramp (bootstrap charged in 4.9 ns at ss_cold) | at most 1000 ns | 405 ns | ss_cold | extracted core |
| delay-cell bias current | 6 to 60 uA | 13.0 to 30.6 uA | ss_hot, ff_cold | extracted core |
| clkc edges after power-up with the controller in reset | exactly 1 | 1 | all | extracted core |
| reference error at a decision | at most 0.25 LSB | 0.116 LSB | ff_cold | extracted core |
| DAC settling residue at a decision, reltol 1e-4 (settle) | at most 0.25 LSB | 0.033 LSB | ff_cold | extracted core |
| dec lead less the controller's dec setup | at least 0 ns | 0.65 ns at tt, 0.11 ns | ss_cold | extracted core and routed STA |
| tracking lag of the sampled charge | -0.25 to 0.25 ns | 0.119 ns | ss_cold | schematic |
| spread of the tracking lag over five levels | at most 0.064 ns | 0.0085 ns | ss_hot | schematic |
| top plates over both SAMPLE edges near Nyquist | -0.3 V to 2.0 V | -0.205 V to 1.812 V | ss_cold, ff_cold | schematic |
| input switch and driver conducting together | 0 ns | 0 ns | all | schematic |
| boosted gate less input at the sampling instant | at least 1.0 V | 1.384 V | ss_hot | schematic |
| largest terminal voltage of a sampler device | at most 1.95 V | 1.943 V at tt, 1.982 V, missed | ss_cold, vcm_in 0.9 V | schematic |
| largest terminal voltage of a driver device | at most 1.95 V | 2.085 V at tt, 2.180 V, missed | ff_cold, vcm_in 0.7 V | schematic |
| largest pin current in any supply state within the ratings | at most 10 uA | 0.36 uA at tt, 0.45 uA (VREF with VDD off, outside the ratings: 32.9 mA) | ss_hot | schematic and extracted core |
| comparator input-referred offset, 8 seeds at each corner | at most 30 mV | 25.7 mV (sigma 12.4 to 14.4 mV) | ff_cold | extracted core |
| DNL estimated from the bit weights of both arrays, 8 seeds at each corner | at most 0.5 LSB | 0.202 LSB (sigma 0.037 to 0.043 LSB) | ff_cold | schematic |
| model SNDR near Nyquist, 4096 samples at 4.998 MHz, every noise term on, 8 seeds a corner | at least 56 dB (58 dB stretch) | 60.6 dB at tt, 60.48 dB | ss_hot | model from blocks with the extracted core |
| model abs(DNL) from code density over 1024 codes, same runs | at most 0.5 LSB | 0.20 LSB at tt, 0.26 LSB, no missing code | ff_cold | same |
| model held sampler error near Nyquist, same runs | at most 0.5 mV | 0.019 mV at tt, 0.159 mV | ss_cold | same |
| model SNDR less transistor SNDR on the 64-sample record, noise off | at most 2 dB | 0.95 dB (61.64 against 60.69 dB) | tt | model and extracted core |
| controller bench around the model (sarbench), 2074 conversions | 0 failures | 0 | | RTL in Verilator |
| unknown outputs after reset (reset, Icarus) | 0 | 0 | | RTL and routed netlist |
| setup slack of the routed controller, 5 % derate | at least 0 ns | +0.029 ns | slow | OpenROAD, sky130hd |
| hold slack of the routed controller, 5 % derate | at least 0 ns | +0.257 ns | fast | OpenROAD, sky130hd |
| route violations | 0 | 0 | | OpenROAD, sky130hd |
| planted faults caught (four circuit, one layout, one logic) | 6 of 6 | 6 | | signoff faults |
| CPU per simulated conversion (budget 10 s) | | 19.8 s | tt | sine64, four chunk runs beside the corner runs on 8 cores, xtrtol 3 |
| CI wall time (limit 30 min on 8 cores) | | 1539 s (25.7 min) | | .ci/run |
| CI CPU time (limit 150 min) | | 7476 s (124.6 min) | | .ci/run |

The model's agreement is the
difference of the model, with its noise terms off, and the transistors on
the same 64 samples and instants. The model's worst DNL over 24 seeds at
every corner is 0.284 LSB (ff_cold, doc/design_notes.rst 6.1 and 6.9).

![Spectrum of the 64-sample record at tt, from the same run](doc/sine64_spectrum.png)

Rows that are not met, and parts of the specification that are not built
yet, are listed in signoff/pending with their reasons and figures: the
terminal voltages of the sampler and of the drivers when tracking starts
(doc/design_notes.rst 6.5 and 6.6), the pin current at fast process and
85 C, the CPU per conversion and the input common-mode window. Conversion
rows run at an input common mode of 0.8 V only. At ss_cold an input common
mode of 0.9 V fails the comparator decision row (over 2 ns at 1 mV) and the
conversion-time row (over 70 ns), as doc/design_review.rst records in G2.
Conversion at 0.7 V is not run. At ss_cold and 12.5 MS/s every conversion
overruns its window and is cut with LATE set, although the stretch row is
met, and at ss_hot the words finish with no margin (doc/design_review.rst,
G4). The long converter runs are at xtrtol 3, which puts 4 of 64 codes one
off against a run at reltol 1e-4 (doc/design_notes.rst, 2.14). After
power-up SAMPLE must be low for at least 10 ns before the first sample, so
that the bootstrap capacitors are charged, and conversions are not valid
until VCM has settled through its 200 kohm strings, a time that is not
characterised (doc/datasheet.rst, 2.2).

### 1.1 Crossing points

`make crossings` runs every converter bench once at nine points beyond the
locked corners: slow devices with low passives, fast devices with high
passives at both temperatures, fast devices at the low supply and 85 C, the
fast analog blocks against the slow controller, and sf and fs at both
temperatures. doc/crossings.rst records every figure with the commit it ran
on; every bench ran on 1949406, with the kit cells extracted. Every
converter row is met there except at ff_cold_slow_logic, which pairs the
clock chain at ff with the controller's dec setup at ss. That pairing cannot
occur on one die, and it stays listed (doc/design_review.rst, R12). The
terminal voltages of the track bench miss there as at the corners (2.022 V
for the sampler at sf_cold), and at sf_cold with an input common mode of
0.9 V the lowest top plate reaches -0.315 V against -0.3 V (listed in
signoff/pending). The conv16 runs were started a point at a time in the
folders that benches/crossings.py reads, and the other benches by
crossings.py itself, in about 30 minutes on 8 cores. The
crossings are not part of CI. `make supplies-ff-hot` runs the supplies
bench at fast process, 1.71 V and 85 C, where an input at -0.2 V draws
12.2 uA in conversion against 10 uA (listed in signoff/pending). The worst
conversion time at each corner and crossing point is plotted in
doc/conversion_time.png.

### 1.2 Drawn core

lt_comparator, lt_valid and lt_delay are drawn by layout/lt_core.py and
checked in signoff/lt_core.toml: zero DRC errors in KLayout's deck and
Magic's full rules, an LVS match, and one row on each block with its
extracted netlist, with the kit buffers that load the cells extracted too.
The table below gives the figures of `signoff sim` runs of its benches on
commit 1949406. `signoff run signoff/lt_core.toml` ended in SIGNOFF PASS in
the CI run of aabfa48, with the same figures.

| figure | limit | value | where | netlist |
|---|---|---|---|---|
| comparator decision at 1 mV into lt_valid (core_comp) | at most 2 ns | 0.287 ns at ff_cold, 1.065 ns | ss_cold | extracted |
| dec and decb settled after valid (core_valid) | at most 0.25 ns | 0.081 ns at ff_cold, 0.135 ns | ss_cold | extracted |
| delay-cell wait, step to clkc (core_wait) | at most 2.5 ns | 1.02 ns at ff_cold, 2.22 ns | ss_cold | extracted |
| area of lt_comparator, lt_valid, lt_delay | | 152 um2, 128 um2, 3562 um2 | | layout |

![lt_comparator, lt_valid and lt_delay, left to right, from layout/lt_core_png.py](doc/lt_core_layout.png)

## 2 Commands

The set-up command installs the Python packages of requirements.txt into
.venv, which the Makefile puts first on PATH. The main job then converts the
coherent 64-sample sine (13 cycles, -0.5 dBFS) at typical in four chunks,
one ngspice run a core, prints a line as each chunk ends, and writes its
spectrum to doc/sine64_spectrum.png:

    make setup && make sine64

It ends with exit 0 once the record and its spectrum are made, and prints
signoff's rows as they stand, model_agreement among them. In a fresh clone
of aabfa48 with an empty HOME it ended with exit 0 in 465 s on 8 cores,
set-up and the build included, with the figures of the CI run (60.69 dB).

The test command runs the measurement and controller tests, then `signoff
run` on every configuration in signoff/, and fails if any configuration
fails:

    make test

`.ci/run` installs what the build uses, builds everything from source, runs
`make setup` and `make test`, lists signoff/pending and prints its wall and
CPU time. `make crossings` runs the crossing points into doc/crossings.rst.
`make layout` writes the GDS of the drawn cells to build/gds (part of
`make all`), and `make layout-png` redraws doc/lt_core_layout.png. `make
model-plots` runs the model bench at ss_cold with two mismatch samples and
redraws doc/model_spectrum.png and doc/model_dnl_inl.png from sample 1. The
datasheet's other plots are drawn by the scripts beside them in doc/.

## 3 Tools

The project needs these tools on PATH: ngspice 45 with d_cosim, Verilator,
Icarus Verilog, Yosys with read_slang, OpenSTA (`sta`), OpenROAD with the
stock flow (ORFS) in `$FLOW_HOME`, Python 3 with the
packages of requirements.txt, and the SKY130 kit under `$PDK_ROOT` (sky130A
with sky130_fd_pr and sky130_fd_sc_hd). KLayout's Python module is among
those packages, and the layout scripts run under `$PYTHON_EXE` where that is
set.

The sign-off is the `signoff` command of the machine (`signoff help`), and
the project writes no check of its own for what it judges. The last line of
`signoff run` is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which gives
each open item with its reason, and SIGNOFF FAIL means that something failed
that is not listed.

## 4 Layout of the sources

| folder | contents |
|---|---|
| spice/ | one block a file, lt_adc.sp the top level, all hand-written except lt_cdac.sp, which lt_cdac_gen.py types out |
| layout/ | the klayout.db script that draws the core cells, and the script of their plot |
| rtl/ | the SAR controller, its d_cosim wrapper, the timing file from the routed STA, logic power |
| flow/ | the stock OpenROAD flow's configuration, constraints and scripts for lt_sar, and the plot of the routed block |
| benches/ | ngspice testbenches, the shared pin model and the post scripts |
| lizard_tick/ | measurement (SNDR, missing bits, transfer error, conversion time, power, DAC residues), the behavioural model and its block decks |
| tests/ | pytest cases, with the inputs that the project wrote in tests/cases and the planted faults in tests/faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design notes, review table, crossing points, plots and the scripts that draw them |
