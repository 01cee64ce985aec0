# lizard-tick

lizard-tick is a 10-bit, 10 MS/s fully differential asynchronous SAR ADC for a
general-purpose microcontroller on SKY130 (sky130A, 1.8 V devices). It runs
from 1.71 to 1.89 V over -40 to 85 C with a 1.6 V board reference, which gives
a 3.2 Vpp differential full scale and a 3.125 mV LSB. The bench supplies only
the sample clock. After the sampling edge the comparator's own valid signal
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
```

## Results

The table below gives the first cut's figures. "Transistors" means every
analog block as a SPICE schematic of kit devices with junction areas and
estimated wire loads, and the controller in d_cosim. The table was taken
before any block was drawn, so every figure in it is from schematics, also
for the rows that the specification states with the extracted core. All
figures are from one run of
`.ci/run` in a clean clone of commit 212cf13 (`signoff run
signoff/lizard-tick.toml`, whose spec/table.md and bench logs they are
copied from). The worst corner is named where a row runs at all four.

| figure | limit | value | where | source |
|---|---|---|---|---|
| SNDR, 64-sample sine at 2.03 MHz, -0.5 dBFS | at least 55 dB | 61.6 dB | tt | transistors |
| missing bits, same record | 0 | 0 | tt | transistors |
| power at 10 MS/s (VDD 0.176, VREF 0.050, logic 0.198 mW) | at most 1.7 mW | 0.425 mW | tt | transistors, logic from OpenSTA |
| conversion time, worst of 16 | at most 70 ns | 40.7 ns at tt, 70.19 ns | ss_cold | transistors, missed |
| error after best-fit offset and gain, worst of 16 | at most 2 LSB | 1.00 LSB at tt, 2.17 LSB | ss_cold | transistors, missed |
| same at 12.5 MS/s (stretch) | at most 2 LSB | 1.16 LSB at tt, 3.74 LSB | ss_cold | transistors, missed |
| comparator decision at 1 mV | at most 2 ns | 0.84 ns | ss_cold | transistors |
| comparator input-referred noise, .noise estimate | at most 1 mV | 0.44 mV | ss_hot | transistors, estimate |
| delay-cell bias start-up after a 10 us ramp | at most 1000 ns | 604 ns | ss_cold | transistors |
| reference error at a decision | at most 0.25 LSB | 0.061 LSB | ff_cold | transistors |
| DAC settling residue at a decision | at most 0.25 LSB | 0.18 LSB | ff_cold | transistors |
| dec lead less the controller's dec setup | at least 0 ns | +0.06 ns at tt, -0.61 ns | ss_cold | transistors and STA, missed |
| top plates over both SAMPLE edges near Nyquist | -0.3 V to 2.0 V | 0.085 V to 1.74 V | ss_cold, ss_hot | transistors |
| input gate and driver conducting together | 0 ns | 0 ns | all | transistors |
| CPU per simulated conversion (budget 10 s) | | 25.6 s | tt | sine64, eight chunk runs beside the corner runs on 8 cores |
| CI wall time (aim 30 min) | | 884 s | | .ci/run |

![Spectrum of the 64-sample record at tt, from the same run](doc/sine64_spectrum.png)

Rows that are not met, and parts of the specification that are not built
yet, are listed in signoff/pending with their reasons and figures.

### Drawn core

lt_comparator, lt_valid and lt_delay are drawn by layout/lt_core.py and
checked in signoff/lt_core.toml: zero DRC errors in KLayout's deck and
Magic's full rules, an LVS match, and one row on each block with its
extracted netlist. lt_delay misses its row (signoff/pending). The converter
benches now simulate all three cells extracted. The table below gives the
figures of one `signoff run signoff/lt_core.toml`, of comp_delay and
startup run at tt alone and of settle at tt and ss_hot (`signoff sim`);
comp_noise was taken before
lt_delay was drawn, and conv16 and sine64 have not been rerun on the
extracted cells.

| figure | limit | value | where | source |
|---|---|---|---|---|
| comparator decision at 1 mV into lt_valid (core_comp) | at most 2 ns | 0.287 ns at ff_cold, 1.065 ns | ss_cold | extracted |
| dec settled after valid (core_valid) | at most 0.14 ns | 0.082 ns at ff_cold, 0.135 ns | ss_cold | extracted |
| delay-cell wait, step to clkc (core_delay) | at most 2.5 ns | 1.82 ns at ff_cold, 2.55 ns at tt, 4.28 ns | ss_cold | extracted, missed |
| comparator decision in the self-timed loop (comp_delay) | at most 2 ns | 0.502 ns | tt | extracted core |
| dec lead at the controller clock (comp_delay) | | 0.619 ns | tt | extracted core |
| bit-cycle delay, valid falling to the next clkc (comp_delay) | | 3.217 ns | tt | extracted core |
| delay-cell first clkc after sample_d falls (startup) | | 2.94 ns | tt | extracted core |
| DAC settling residue at a decision (settle) | at most 0.25 LSB | 0.046 LSB at tt, 0.041 LSB | ss_hot | transistors, extracted core |
| comparator input-referred noise, .noise estimate (comp_noise) | at most 1 mV | 0.356 mV | tt | extracted, lt_delay schematic, estimate |
| area of lt_comparator, lt_valid, lt_delay | | 152 um2, 128 um2, 3772 um2 | | layout |

![lt_comparator, lt_valid and lt_delay, left to right, from layout/lt_core_png.py](doc/lt_core_layout.png)

## Commands

The main job converts the coherent 64-sample sine (13 cycles, -0.5 dBFS) at
typical and writes its spectrum to doc/sine64_spectrum.png:

    make sine64

`make layout` writes the GDS of the drawn cells to build/gds (part of
`make all`), and `make layout-png` redraws doc/lt_core_layout.png.

The test command runs the measurement and controller tests, then `signoff
run` on every configuration in signoff/:

    make test

`.ci/run` installs what the build uses, builds everything from source and
runs `make test`.

## Tools

The project needs these tools on PATH: ngspice 45 with d_cosim, Verilator,
Icarus Verilog, Yosys with read_slang, OpenSTA (`sta`), Python 3 with the
packages of requirements.txt (KLayout's Python module among them; the
layout script runs under `$PYTHON_EXE` where that is set), and the SKY130
kit under `$PDK_ROOT`
(sky130A with sky130_fd_pr and sky130_fd_sc_hd). The sign-off is the
`signoff` command of the machine (`signoff help`); the project writes no check
of its own for what it judges. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
pending list.

## Layout of the sources

| folder | contents |
|---|---|
| spice/ | one block a file; lt_cdac.sp is typed out by lt_cdac_gen.py, the rest is hand-written; lt_adc.sp is the top level |
| layout/ | the klayout.db script that draws the core cells, and the script of their plot |
| rtl/ | the SAR controller, its d_cosim wrapper, synthesis and timing scripts, logic power |
| benches/ | ngspice testbenches, the shared pin model and the post scripts |
| lizard_tick/ | measurement: SNDR, missing bits, transfer error, conversion time, power, DAC residues |
| tests/ | pytest cases; tests/cases holds the inputs that the project wrote |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design notes, review table, plots |
