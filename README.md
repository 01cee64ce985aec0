# lizard-tick

lizard-tick is a 10-bit, 10 MS/s fully differential asynchronous SAR ADC for a
general-purpose microcontroller on SKY130 (sky130A, 1.8 V devices). It runs
from 1.71 to 1.89 V over -40 to 85 C with a 1.6 V board reference, which gives
a 3.2 Vpp differential full scale and a 3.125 mV LSB. The bench supplies only
the sample clock. After the sampling edge the comparator's own valid signal
starts every bit cycle, and a current-starved delay cell, biased through a
copy of the DAC's switch device and loaded by the DAC's own MIM unit, waits
for the array to settle. There is no fast internal clock.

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
               +------|------->| NAND/NOR and  | (1 nF,  | go = NOR3(valid|
                      |        | split-gate inv|  damped)| sample_d, done)|<-done---+
                      |        +-------^-------+         +----------------+         |
                      |                | dac_p, dac_n                               |
                      |        +-------+--------------------------------------------+--+
                      +------->| lt_sar (SystemVerilog) in d_cosim, clocked by delayed  |
                               | valid, reset while SAMPLE is high: dout[9:0], done, late|
                               +---------------------------------------------------------+
```

## Results

The table below gives the first cut's figures. Every figure comes from the
run named in its row. "Transistors" means every analog block as a
hand-written SPICE schematic with junction areas and estimated wire loads;
no block is drawn or extracted yet.

RESULTS_TABLE

Rows that are not met, and parts of the specification that are not built
yet, are listed in signoff/pending with their reasons and figures.

## Commands

The main job converts the coherent 64-sample sine (13 cycles, -0.5 dBFS) at
typical and writes its spectrum to doc/sine64_spectrum.png:

    make sine64

The test command runs the measurement and controller tests, then the whole
sign-off:

    make test

`.ci/run` installs what the build uses, builds everything from source and
runs `make test`.

## Tools

The project needs these tools on PATH: ngspice 45 with d_cosim, Verilator,
Icarus Verilog, Yosys with read_slang, OpenSTA (`sta`), Python 3 with the
packages of requirements.txt, and the SKY130 kit under `$PDK_ROOT`
(sky130A with sky130_fd_pr and sky130_fd_sc_hd). The sign-off is the
`signoff` command of the machine (`signoff help`); the project writes no check
of its own for what it judges. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
pending list.

## Layout of the sources

| folder | contents |
|---|---|
| spice/ | one block a file; lt_cdac.sp is typed out by lt_cdac_gen.py, the rest is hand-written; lt_adc.sp is the top level |
| rtl/ | the SAR controller, its d_cosim wrapper, synthesis and timing scripts, logic power |
| benches/ | ngspice testbenches, the shared pin model and the post scripts |
| lizard_tick/ | measurement: SNDR, missing bits, transfer error, conversion time, power, DAC residues |
| tests/ | pytest cases; tests/cases holds the inputs that the project wrote |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design notes, review table, plots |
