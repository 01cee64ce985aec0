=================================
lizard-tick design notes
=================================

Each entry records a failure met while the first transistor-level converter
was brought up, with its cause and the fix now in the sources.

1. Circuit
==========

1.1 Decoupling MOS with its gate on ground
------------------------------------------
The on-chip VREF and VDD decaps were written with the kit's port order read
as gate first, so each nfet_01v8 had its drain on the rail and its gate on
vss. An AC check of one device (w=500, l=20) gave 0.18 pF of junction
capacitance instead of 78 pF of gate capacitance. The instances now put the
rail on the gate (d g s b = vss rail vss vss).

1.2 Decision pulled toward the previous one
-------------------------------------------
The NAND SR latch that makes dec loaded outp and outn differently depending
on the stored value, and both the +1 mV and the -1 mV decisions came out
wrong at tt. Moving the comparator outputs to the grounded NMOS inputs of the
NANDs still failed once the PMOS were widened, through their drain overlap
capacitance. Each comparator output now drives an inverter of its own, so the
load does not depend on dec, and a dummy NAND balances the valid gate.

1.3 Delay growing from cycle to cycle
-------------------------------------
The starving mirror of lt_delay hung on the beta-multiplier node, which
recovers slowly from the gate-charge kick of each stage, so the delay grew
from 1.94 to 2.18 ns over three bit cycles. The starving mirror now has its
own diode branch (xbp3, xbn3).

1.4 Bias start-up too slow at the slow corners
----------------------------------------------
The start-up pull-up was strong enough to keep injecting current at ss_hot,
and the bias PMOS mirror had no headroom at ss_cold (pbias at 0.29 V, the
NMOS pair in triode), so the bias settled in about 1150 ns at both. The
pull-up is now three L = 8 um PMOS in series (about 0.3 uA) against a wider
clamp, and the PMOS mirror is W = 4 um, L = 0.5 um. A W = 0.42 um, L = 20 um
pfet fails the model's own check at ss (negative pclm), which ngspice hides
under ng_nomodcheck, so long devices are split into L = 8 um pieces. Simple
references gated by VDD were tried first and settle in 1.2 to 1.3 us,
because the board RC of the pin model lags the supply ramp by 0.18 V.

1.5 dec setup at the controller longer than the clock path
----------------------------------------------------------
With valid reaching the controller clock through four buf_2, dec led the
clock by about 0.3 ns at tt, while the synthesised controller needed 0.52 ns
at tt and 1.32 ns at ss_n40C_1v60. The next-state logic is now written as one
multiplexer on dec for each DAC register, which cut the need to 0.38 ns and
0.94 ns, and the clock path is buf_2, dlygate4sd3_1, dlygate4sd1_1 and buf_2.
The longer clock path adds to every bit cycle, so the delay cell has to
cover it.

1.6 Controller output flops
---------------------------
ABC neither sized nor buffered without a constraint file, so the late select
drove eleven loads with a 0.9 ns edge. Synthesis now gets the port drive and
load through -constr. The C9 set flops showed a 1.68 ns rising output at
ss_cold; that rise happens only through the SAMPLE clear, so it is a false
path for valid, and the DAC flops are mapped to the _2 size.

1.7 One output register for two clocks
--------------------------------------
A dout register loaded both on the tenth valid edge and on a cutting SAMPLE
edge always races against the signal that clocks it. The controller keeps
two words, one per clock, and dout multiplexes them. The SAMPLE word reloads
on every SAMPLE rise and the valid word copies it on the first decision, so
the multiplexer only switches between equal words and dout cannot glitch.

1.8 Delay cell reset too weak for a longer load
-----------------------------------------------
The first converter runs left the DAC 0.8 to 1.2 LSB short of settled at the
larger steps at tt, because the loop also carries the controller clock path
and the clock-to-DAC delay. The delay load went from six to ten MIM units,
which brought the residue to 0.08 LSB at tt. With ten units the 1 um reset
PMOS of each starved stage no longer recovered within the valid pulse at
ss_cold, clkc fired twice in each bit cycle and the controller took 16 to 20
decisions a conversion. Both reset PMOS are now 3 um wide.

1.9 Tracking lag at ss_cold
---------------------------
conv16 at ss_cold missed its 2 LSB bound with 2.17 LSB, with an error that
followed the input's slope. The lag bench showed that the charge held on the
array lagged the pin input at the reference instant (the top-switch gate at
mid-rail) by 0.61 to 0.85 ns at ss_cold and 0.29 to 0.33 ns at tt, so the
fault was tracking lag and not the instant. At vcm and ss_cold the LVT NMOS
of the top-plate switches has about 0.1 V of overdrive after body effect and
the LVT PMOS is nearly off, so the 8 um short gave about 0.4 ns of the lag.
The input gates gave 0.1 to 0.3 ns, most of it in mid-range where their
NMOS is weak, and the slow top_on edge added more, because the NMOS opens
while its gate is still about 0.7 V above mid-rail.

The short is now a 96 um NMOS, top_on falls in about 40 ps, and the input
gates have three times the NMOS and 1.5 times the PMOS width. That alone cut
the lag to 0.21 ns at ss_cold but raised the conv16 error to 3.05 LSB there
and 1.80 LSB at tt. The wide NMOS released its gate charge onto both top
plates as top_on fell, about 60 mV, and the input gates, whose resistance
differs between the two inputs, passed that step to the pins as up to 12 mV
of differential at the reference instant. Half-size dummy NMOS on each top
plate, driven by top_on_b, now take the charge back. The top-plate gain
falls from 0.97 to 0.87 at tt through the added junctions.

The table below gives the figures before and after the change (schematic).

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - lag, worst of five levels, tt
     - 0.33 ns
     - 0.13 ns
   * - lag, worst of five levels, ss_cold
     - 0.85 ns
     - 0.22 ns
   * - lag spread over the levels, ss_cold
     - 0.23 ns
     - 0.060 ns
   * - conv16 error after offset and gain, tt
     - 1.00 LSB
     - 0.53 LSB
   * - conv16 error after offset and gain, ss_cold
     - 2.17 LSB
     - 1.15 LSB

1.10 Comparator offset larger than planned
------------------------------------------
The mismatch bench gives an input-referred offset with a sigma of 9.8 to
11.2 mV over eight seeds at the four corners, where a few mV were planned,
and 20.8 mV for the worst seed (ff_cold). The row's 30 mV range bound is
met. With the input pair at four times the area (W = 2 um, L = 0.3 um a
finger) the same seeds give 6.4 mV at tt. If the pair's part scales with
one over the square root of its area, that is about 9.5 mV from the input
pair and 4.4 mV from the latch devices. The offset costs range only, so the
comparator is unchanged. A larger pair and latch would cut it at the cost of
top-plate load and decision time.

1.11 Wait timed from the wrong event
------------------------------------
The first cut started the delay cell's wait when valid fell, so the wait and
the DAC update ran as two races, and the wait had to cover the controller
clock, its clock-to-output and the drivers at their slowest. conv16 measured
a median wait of 5.61 ns at ss_cold against 3.21 ns at tt, and 70.19 ns of
conversion at ss_cold. The controller now toggles a step output on every
decision, which drives a replica of the bit-6 driver slice inside lt_delay,
and the starved stages start once valid has fallen and the replica has
answered. In a four-conversion development run (schematic lt_delay,
extracted comparator and valid detector) the conversion took 33.9 ns at tt
and 58.4 ns at ss_cold, with two load units where there were twenty.

1.12 Replica of the fastest device, not the slowest
---------------------------------------------------
With one output device a copy and two load units a stage, the residue reached
0.35 LSB at ss_hot, on the bit-6 plate, whose 0.5 um NMOS is the weakest
pull-down of the array at 85 C. The replica is a copy of that slice, so it
tracked it, but it answered at mid-swing, and the starved stages, whose
current rises at the hot corner, covered less settling there than at
ss_cold. The replica's output devices are now two in series, which doubles
its time constant and moves more of the wait onto the tracking copy. The same
run then gave 0.079 LSB at ss_hot and 0.023 LSB at ss_cold with one load unit
a stage.

1.13 A late dec read right
--------------------------
The controller's dec setup, 0.94 ns at ss_n40C_1v60, exceeded dec's lead over
the controller clock, but dec reached the d_cosim model through a 1 ps bridge,
so the simulated flops still read it right. The dec bridge now carries the
setup time of the corner's Liberty, and the first run with it gave wrong codes
at ss_cold (778, 1023, 938, 1023 against 650, 818, 938, 993) with a lead of
0.56 ns against a setup of 0.58 ns. Two fixes followed. The controller keeps
its position in a one-hot register and takes dec_b, the latch's other
output, as well as dec, so each DAC register sees dec through one
multiplexer, and the setup fell to 0.58 ns at ss_n40C_1v60. The clock chain
gained two dlygate4sd1_1, and the lead is now 0.72 ns at ss_cold.

1.14 Settling short at fast devices with high capacitors
--------------------------------------------------------
The first run of the crossing points (commit 449e007 with the datasheet
commit above it, doc/crossings.rst as it then stood) missed the settling row
at the two points with fast devices and high passives, 0.306 LSB at
ff_cold_rc_high and 0.337 LSB at ff_hot_low, on decisions 2 and 3. Both are
pull-downs of the bit-9 and bit-8 plates, whose NMOS had the replica's width
for its units. The replica follows the capacitor corner, but it answers at
mid-swing, and the starved stage that times the remaining five to six time
constants has MOS loads only, so at fast devices its share shrinks while the
array's time constant grows with the capacitors. The output devices and
predrivers of bits 9 to 7 are now 1.25 times wider, which the replica does not
see, and `signoff sim` runs of settle with that change (committed as
8d485cf) gave 0.064 LSB at ff_cold_rc_high,
0.119 LSB at ff_hot_low, 0.049 LSB at fs_hot, 0.036 LSB at ss_cold and
0.031 LSB at ss_hot. A MIM unit on the starved stage would also have
followed the corner, but the two stage units removed in 3.8 had cost 0.39 ns
a decision at ss_cold.
`signoff sim` runs of conv16 on commit 8d485cf then gave 36.3, 57.3, 53.6
and 26.0 ns of conversion time and 0.85, 1.13, 0.72 and 1.52 LSB of error at
tt, ss_cold, ss_hot and ff_cold, and settle gave 0.034 LSB at tt and 0.036 LSB
at ff_cold.

1.15 Fast analog against the slow controller's setup
----------------------------------------------------
The same run gave wrong codes at ff_cold_slow_logic (321 LSB after the fit,
conv_dec_slack -0.063 ns). That point pairs the analog blocks at ff, 1.89 V
and -40 C with the controller's Liberty at ss_n40C_1v60, so the clock chain
(buf_2 and delay cells simulated at ff) gives dec a 0.53 ns lead, while the
dec bridge waits for the ss setup of 0.595 ns. The chain and the flops share
one die, whose process cannot be fast for one and slow for the other. The
point stays in the crossings for the wait, which follows the controller's own
step output, and its dec slack and error stay listed as misses
(doc/design_review.rst, R12).

1.16 SNDR lower after the sampler fix
-------------------------------------
The 64-sample record at tt read 61.6 dB in the first cut and 57.6 dB in the
CI run of commit 3c8dbeb, with the sampler of 1.9 and the extracted core. An
FFT of that run's codes gives the third harmonic at -60.5 dBc and the fifth at
-67.0 dBc, with the second at -73.2 dBc, so the loss is odd-order distortion.
The lag bench also shows the top-plate gain moving by about 1 % between its
input levels. Its cause is suspected in the voltage-dependent junctions that
1.9 added to the top plates (the 96 um short and the 52 um dummies), but it is
not traced yet. The row is met with 2.6 dB to spare, and the behavioural model
is to split the sampler's share from the others.

1.17 Kit cells faster than their layout
---------------------------------------
The converter benches simulated the kit's standard cells from the kit's
plain SPICE netlists, which have neither junction areas nor wiring. Those
were the 31 cells of the conversion loop (the valid-to-clock chain, the dec
and decb buffers, the step and DAC buffers and the DONE buffers) and the
pin buffers. Each cell now has parasitics = "c" in
signoff/lizard-tick.toml, so every bench simulates it from the kit's
layout, extracted. On commit 47c1e07, which made only that change, conv16
at ss_cold read 71.2 ns against 70 ns, where the plain netlists had given
64.0 ns. Every code was right, and dec led the controller clock by 0.72 ns
more than the controller's dec setup. The chain of buf_2, dlygate4sd3_1,
three dlygate4sd1_1 and clkbuf_8 had been sized on the plain netlists for
about 0.1 ns of dec slack at ss_cold. Extracted, it ran about 0.6 ns
longer there, and every bit cycle carried that delay.

Two dlygate4sd1_1 came out of the chain, which is now buf_2,
dlygate4sd3_1, dlygate4sd1_1 and clkbuf_8, in lt_adc and in its copies in
comp_delay and the model's timing deck (commit 1949406). A copy with one
dlygate4sd1_1 removed read 68.1 ns and a dec slack of 0.418 ns at ss_cold.
That leaves less than the 1.5 ns by which the conversion time moves with
the input level, so it was not taken. `signoff sim` runs of conv16 on
1949406 gave the figures below at 10 MS/s.

.. list-table:: conv16 with the kit cells extracted
   :header-rows: 1

   * - corner
     - conversion time
     - error
     - dec slack
   * - tt
     - 42.1 ns
     - 0.55 LSB
     - 0.645 ns
   * - ss_cold
     - 65.0 ns
     - 0.63 LSB
     - 0.114 ns
   * - ss_hot
     - 61.8 ns
     - 0.88 LSB
     - 0.413 ns
   * - ff_cold
     - 30.1 ns
     - 0.58 LSB
     - 0.518 ns

The settling residue read 0.027 to 0.033 LSB at the four corners, as
before. At ff_cold the shortest controller clock period was 2.71 ns and the
smallest dec lead 0.60 ns, both above the 2.36 ns and 0.53 ns that the
flow's constraints take. A copy of conv16 with sixteen DC levels over the
whole scale, each held through its own conversion, was run outside the
repository at ss_cold on the same circuit. It took 62.8 to 64.6 ns, with
every code within one of its level. conv16 at ss_cold with the input common
mode at 0.9 V took 75.0 ns on the same circuit, which is design review G2.

2. Benches and measurement
==========================

2.1 Analysis run twice
----------------------
In batch mode ngspice runs the analyses of a deck after its .control block,
so a deck with both .tran and a tran command in .control simulated twice.
The converter benches start the analysis from .control only.

2.2 Simulation time of a conversion
-----------------------------------
The first whole-converter runs took about 27 s of CPU for each conversion.
The decaps were written as ten devices a side, the DAC outputs drove buf_2
cells and the default solver was used. Writing each decap as one kit device
with m=, buffering the DAC controls with buf_1 and using KLU in the converter
benches brought a development run of 3.3 conversions at tt to about 15 s a
conversion, with other simulations sharing the machine. The CI run, with the
eight chunks of sine64 beside the corner runs on 8 cores, measured 25.6 s.
Both miss the budget of 10 s (doc/design_review.rst, F7). With the core
extracted, the CI run of commit 3c8dbeb measured 40.5 s a conversion, and
make sine64 alone on 8 cores 25.5 s, so running beside the corner runs costs
CPU time of its own. The whole of CI took 138.8 minutes of CPU in
19.9 minutes on 8 cores.

2.3 A condition that the sign-off could not see
-----------------------------------------------
The conv16 deck used fs_mhz only inside a quoted expression with spaces,
which the sign-off's check for the use of a row's condition does not read,
and the run was refused. The expression is now written without spaces.

2.4 Logic power from a partial dump
-----------------------------------
OpenSTA's VCD reader annotated only the 36 ports when the dump stopped at the
netlist's own level, and it took the clock activity from the SDC period. The
dump now reaches the cell pins (715 annotated, and an unannotated pin fails),
and each clock period is the record length divided by its rising edges.

2.5 Measurement details
-----------------------
A port of a subcircuit takes its parent's net name, so only inner nets are
probed as v(xname.net). The fitted offset is referred to mid-scale, because
at code 0 a small gain error is multiplied by 511. Test ramps use uneven
fractions of an LSB so that samples do not sit on code thresholds, and SNDR
against theory is checked on 4096 samples, because 64 samples spread from
60.3 to 63.8 dB with phase.

2.6 Settling residue read inside the kickback
---------------------------------------------
conv16 read the bottom-plate residue where clkc crossed mid-rail. By then the
comparator's tail had turned on and its kickback had moved the top plates,
and so the bottom plates: at ff_cold the residue was 0.001 LSB 0.4 ns before
the edge and 0.5 LSB just after it. The settle bench reads the residue where
clkc crosses 10 % of the supply, ahead of the kickback, at reltol 1e-4.
A tighter tolerance leaves the figure in place: the same deck of commit
449e007 at ss_hot, run by hand with only reltol changed, read 0.0967 LSB at
1e-4 and 0.0970 LSB at 5e-5, both on decision 3. At 2e-5 and 1e-5 the solver
stopped at 1.09 ns with too small a step on the board node of the VDD pin
model, so those runs gave no figure.

2.7 Controller outputs beyond 32 bits misread
---------------------------------------------
With step added, the d_cosim output vector was 33 bits wide, and the late
output read the value of dac_p[0]. ngspice's Verilator shim reads each output
bit as topp->name & (1 << i), a 32-bit shift. step now leaves the wrapper as
a vector of its own, which vlnggen lists ahead of the 32-bit one.

2.8 Unknown outputs reported while all were known
-------------------------------------------------
Icarus 13 returned 1 from $isunknown on the concatenation of the controller's
outputs after step was added, with every bit 0 or 1. The testbench now
checks that the XOR of the outputs is not x, which any x or z bit makes it.

2.9 Solver settings for the converter runs
------------------------------------------
Each setting of the solver was tried on sine64 at tt against a run of the
same circuit without it, and taken only where SNDR and conversion time stayed
where they were. A largest step of 1 ns left SNDR at 57.362 dB and moved the
conversion time from 36.370 to 36.347 ns, for about 5 % less CPU, so conv16,
sine64 and settle use it. xtrtol, which undoes the tightening that XSPICE
devices force on the whole circuit, moved SNDR by +0.35 dB at 3 (57.71 dB)
and, together with the 1 ns step, by -2.2 dB at 7 (59.14 against 61.35 dB, on
the sampler before its lag fix), so it was not used then; 2.14 takes it at 3
after a comparison with a tighter run. KLU was already in use.

2.10 Mismatch bench behind the valid detector's ports
-----------------------------------------------------
lt_valid gained its decb port after the mismatch bench was written, and the
bench still placed it with six nodes, so ngspice refused every sample. The
rows ran at tt only, since a row with samples runs at the typical corner
unless it names its corners, so the configuration's own comment (every
corner) was not what ran. The crossing points ran the bench at their own
corners and showed the refusal. The bench now wires decb with a buffer and a
pin load like dec, and the four mismatch rows name all four corners.

2.11 Figures taken in the wrong place
-------------------------------------
.ci/run printed 0 s of CPU in the run of 5502026, because times ran inside a
pipeline, whose subshell has no children. It now writes times to a file from
the script's own shell. The crossings script read the commit when its runs
had ended, so a commit made meanwhile was named for runs that never saw it;
it now reads the commit, with any uncommitted change marked, before the
runs, and stores it with each run.

2.12 Settle bench stopped at ss_hot
-----------------------------------
In the CI run of commit 7c054ef, the first with the routed controller's
delays in every bench, the settle deck at ss_hot stopped at 143 ns with a
time step too small on the board node of the VDD pin, so conv_settle had no
value there. The deck runs gear at reltol 1e-4. `signoff sim` of settle at
ss_hot was run with a 0.5 ns largest step, which stopped at the same
instant, with trapezoidal integration, which ran through and read
0.0305 LSB, and with gmin at 1e-11 instead of 1e-12, which ran through and
read 0.0307 LSB, against 0.031 LSB before the routed delays (CI run of
3c8dbeb). The deck keeps gear and takes the larger gmin, the smaller change;
a run with a 1e12 ohm shunt on every node had not ended when it was chosen.

2.13 CI over its time budget
----------------------------
The CI runs of 7c054ef and a331f1c took 2132 s and 1936 s on 8 cores, and
227.6 and 206.0 CPU-minutes, against 30 minutes and 150 CPU-minutes; the
run of 3c8dbeb took 1193 s and 138.8. The model bench and its planted fault
add 64 runs (462 s of CPU in the block decks of the 32 model runs of
7c054ef), and a transistor conversion rose from 40.5 s to 46 to 50 s of CPU
once the routed controller's delays came into the converter benches. The
cause was the truncation-error test at the trtol of 1 that XSPICE sets, and
2.14 gives the settings taken. The CI run of 94effad took 1272 s and 118.9
CPU-minutes, with 22.1 s of CPU a conversion in sine64.

2.14 Solver tolerance of the long converter runs
------------------------------------------------
A profile of 4.3 conversions of conv16 at tt, on the netlist of the CI run
of a331f1c, counted 18964
time points, 6091 of them rejected, 70420 Newton iterations, and 72 % of the
CPU in device evaluation. An iteration limit of 20 or 40 left every count in
place, so the rejections come from the truncation-error test, and 150 ps
bridge edges in place of the routed ones cut the iterations by 2 %. The
XSPICE devices set trtol to 1 for the whole circuit, and xtrtol sets it back
(xtrtol takes whole numbers only: 3.5 ran as 3). sine64 at tt was run with
xtrtol 3, 4 and 7 and as a reference at reltol 1e-4 and xtrtol 7, each from
commit 904860a with only its option line changed, in 8 chunks on 8 cores:

.. list-table::
   :header-rows: 1

   * - setting
     - codes off the reference
     - SNDR
     - longest conversion
     - CPU a conversion
   * - trtol 1, as XSPICE sets it
     - 1 of 64
     - 57.89 dB
     - 39.33 ns
     - 52.6 s
   * - xtrtol 3
     - 4 of 64
     - 58.01 dB
     - 39.48 ns
     - 36.5 s
   * - xtrtol 4
     - 10 of 64
     - 57.56 dB
     - 39.65 ns
     - 22.8 s
   * - xtrtol 7
     - 14 of 64
     - 56.34 dB
     - 39.34 ns
     - 18.2 s
   * - reference, reltol 1e-4 and xtrtol 7
     - none
     - 57.86 dB
     - 39.31 ns
     - 59.5 s

Every code off the reference is off by one. The CPU figures ran beside
other simulations and scatter by about a fifth; on the 4.3-conversion
profile xtrtol 3 took 43236 iterations and 88.6 s against 70420 and 164 to
186 s. xtrtol 7 lost 1.5 dB and the model's agreement (2.77 dB), xtrtol 4
a third of a dB with ten codes off, so conv16 and sine64 run at xtrtol 3.
At that setting conv16 at ss_hot and 12.5 MS/s stopped at 240 ns with a
time step too small, which 2.15 follows. The settling residue, which moves
with the tolerance, still comes from the settle bench at reltol 1e-4 with
trtol 1.

comp_delay and mismatch ran with a largest step of 2 and 5 ps, which their
tran steps set. With 20 ps (`signoff sim` on the sources of 904860a), t_decide at ss_cold moved from 1.1250 to
1.1232 ns in a sixth of the time, and the offsets of two seeds at ss_cold
moved by at most one search step (6 uV) in a third of the time; both take it.
The model's comparator deck took the same step after `signoff sim` of the
model on the sources of 39d70c0 at ss_cold with eight seeds read the same SNDR and DNL ranges and
decision times within 10 ps, at 1.2 s of CPU against 3.2 s a run.

The CI run of 39d70c0, with these settings, took 1555 s and 147.7
CPU-minutes, under the limits of 30 minutes and 150 but by 2.3 minutes.
sine64 then read 31.2 s of CPU a conversion, against 46.2 s in the run of
a331f1c. For more margin, sine64 now runs four chunks of 17 conversions in
place of eight of 9, which saves four warm-up conversions, and the model
bench takes the comparator step above.

2.15 Time step too small, again
-------------------------------
After the latch of 4.3 was redrawn, the settle deck at ss_hot stopped at
143 ns again, with gmin at 1e-11, and conv16 at ss_hot and 12.5 MS/s at
xtrtol 3 stopped at 240 ns. Both report a step of 1.25e-21 s on the VDD
pin's board node, an eighth of the smallest step that a 1 ns largest step
allows (1e-20 s). At such a step the 100 nF board capacitor puts about
1e13 S on its node against 1e-11 S of gmin elsewhere. Both decks were run
again from the stopped runs' netlists, with one change each:

.. list-table::
   :header-rows: 1

   * - change
     - settle, ss_hot
     - conv16, ss_hot, 12.5 MS/s
   * - none
     - stops at 143.228 ns
     - stops at 240.2 ns
   * - pivrel 1e-2, ten times the default
     - runs, 0.0304 LSB
     - runs, 0.851 LSB
   * - the default solver in place of KLU
     - runs, 0.0307 LSB, about 1.6 times the CPU of the runs beside it
     - not run
   * - trapezoidal integration
     - runs, 0.0310 LSB
     - not run
   * - rshunt 1e12
     - runs, 0.0306 LSB
     - runs
   * - gmin 1e-11
     - stops (the deck already had it)
     - runs, 0.846 LSB
   * - delmin 1e-15
     - stops at the same instant
     - stops at the same instant

The default solver and stricter pivoting both run through, so the stop is
taken to be KLU's pivoting on that ill-scaled matrix; the other changes
only move the time points. conv16, sine64 and settle now take pivrel 1e-2,
and settle keeps its gmin. Neither figure moved beyond the scatter of the
runs that did not stop (0.0307 LSB in the CI run of a331f1c; 0.846 LSB).

2.16 Crossing verdicts dropped from the document
------------------------------------------------
benches/crossings.py read a row's verdict only when the line ended after
its corner and condition. signoff sim ends the lines of rows with several
runs at a point (track's three common modes, mismatch's eight seeds) with a
summary, and mismatch prints its figures under the condition "mismatch", so
doc/crossings.rst carried neither. The lowest top plate at sf_cold with
vcm_in 0.9, -0.313 V against -0.3 V in the run of 459c393, was therefore
not seen. The script now keeps the summary with the verdict, reads the
mismatch figures, and stops on a row line that it cannot read
(tests/test_crossings.py). doc/crossings.rst was written again from the
logs of the runs of 1949406, with no new simulation.

3. Layout
=========

3.1 Input-pair dummies kept by LVS
----------------------------------
The dummies at the ends of the input pair first had their gates on vss, with
source and drain on the tail. LVS merged them into one extra nfet_01v8_lvt,
because the sign-off drops a device only when its gate, source and drain are
one net. Each dummy gate is now tied to the tail, so the dummy carries no
current and is dropped.

3.2 Comparator offset from the routing
--------------------------------------
The first extracted comparator decided -1 mV the wrong way at tt, while the
schematic decided both signs. The routing loaded the two halves unequally.
clkc ran up one edge and coupled 0.53 fF into intp against 0.11 fF into intn,
the inn track lay beside the intn track (0.67 fF against 0.16 fF on the inp
side, a kickback into the 1.4 pF top plate), and outp carried 0.12 fF more
than outn. clkc now runs up both edges, both input bars are reached from
below, intp and intn lie between two tail tracks, outn and outp between two
clkc tracks, and the intn track is drawn 0.2 um longer than it needs so that
both internal nodes extract to 4.52 fF. A met3 crossover that swapped the
intp and intn tracks at the centre was tried first and made intp 0.17 fF
heavier. In lt_valid the dec track ran beside outn for its whole length but
beside outp for part of it. Its outputs now extract to 2.78 and 2.77 fF.
core_comp run with the input difference set to 0.2 and 0.4 mV now fails and
passes at tt as the schematic does, so the drawn core adds less than 0.2 mV
to the systematic offset.

3.3 dec late behind valid
-------------------------
With the decision latch at both ends of one row, dec and decb crossed the
whole cell and extracted to about 5 fF each, coupled to valid and its dummy.
dec settled 0.149 ns after valid at ss_cold. The latch now sits in a second,
flipped row pair above the shared n-well, so dec and decb extract to 2.8 fF
and the lag is 0.135 ns at ss_cold.

3.4 DRC slips
-------------
Separate PMOS strips 0.6 um apart left their psdm 0.35 um apart (psdm.1,
0.38 um), so each row now has one implant. A dummy-gate via placed between
two tail vias 0.225 um away broke via.2, and the dummy column now joins the
neighbouring met1 without a via of its own. A via2 with a square met2 pad
came 0.135 um from the next track, and its met3 pad stood out of a narrower
met3 path; the pad is now 0.28 um tall and the path as wide as its pads.

3.5 Delay cell slower once drawn
--------------------------------
The first drawn lt_delay, one row pair with every net in one channel, waited
2.53 ns from step to clkc at tt in core_delay, against 1.56 ns for the
schematic with its wire estimates. The estimates put 1 to 2 fF on the stage
nodes and none on the replica levels, the selectors or held, while the
channel gave each of them 5 to 12 fF, mostly in met1 columns that crossed a
channel of 16 tracks. Runs of the schematic with the extracted loads lumped
on one net group at a time showed slow1 and slow2 costing about 30 ps a fF
and fast1, fast2, changed and same about 12 ps a fF. The cell is now two row
pairs: the replica copies and stage 1 in the main pair, held, the selectors,
stage 2, clkc and the bias in a flipped upper pair, with sample_d and en on
met3 lines over the rows, so each channel has nine tracks. The wait is 2.55 ns
at tt, 4.28 ns at ss_cold and 1.82 ns at ff_cold, against 1.56, 2.73 and
1.15 ns on the schematic, and the schematic with all extracted loads lumped
on it gives 4.12 ns at ss_cold. The remaining gap is load on minimum-size
nodes, which placement cannot remove; the cell was then re-centred on its
drawn loads (3.8). Each replica node carries 18 fF of wire, 14.5 fF
of it to vss, mostly from the edges of the met4 top plates over the
bottom-plate sheet, which adds about 20 % to its 32 units.

3.6 held missed its new value at ss_cold
----------------------------------------
With held and heldb on neighbouring tracks, 4.3 fF coupled the input and the
output of the held inverter. At ss_cold heldb rose to 1.0 V within a
0.64 ns valid pulse and fell back, so the starter compared the replica with
the old level, clkc rose 1.2 ns early and fell again before the next
decision. The schematic with the same loads lumped to ground, without the
coupling, took the new value; 0.8 fF of coupling between held and heldb on
top of the loads was enough to lose it. held now runs on met3 lines over the
upper pair, the selectors sit on either side of the latch, and the input and
output of every inverting stage are kept off neighbouring tracks. The coupling
is 0.57 fF, and core_delay checks that clkc stays high until the next valid
pulse.

3.7 Slips in the delay cell
---------------------------
Contact rows centred between two edges that were 5 nm apart fell on a 2.5 nm
grid, and KLayout rounded some contacts to 0.171 um; the row start is now
rounded to 5 nm. Flipping the upper pair onto the vdd bus left 0.01 um of
n-well and 0.12 um of nsdm between the two taps; the pair now sits 2.1 um
above the vref rail, clear of the vref n-wells, and vdd joins on met1. Putting
the bias n-well tap on a bus that had become vref shorted vdd to vref, and a
met4 substrate strap laid over a met4 join shorted en to vss; LVS caught both.
An express line 0.39 um from the 8 um sheet broke the 0.4 um wide-metal
spacing.

3.8 Delay cell re-centred on its drawn loads
--------------------------------------------
The drawn cell of 3.5 waited 4.28 ns at ss_cold, and with that wait the
conversion at ss_cold did not end within the 75 ns of the settle bench. The
settling residue showed the wait to be far longer than the array needs: 0.031
LSB at ss_hot and 0.039 LSB at ff_cold. Development runs of core_delay on the
extracted netlist, with devices edited in it, gave at ss_cold:

* both stage units removed: 3.89 ns;
* stage 2 removed as well, clkc taken from stage 1: 3.48 ns;
* the inverse-step inverter and the four level detectors at twice the
  minimum, since they drive copy b's predriver and the selectors through
  4 to 12 fF of wire: 3.14 ns;
* the replica's output devices one each, at half the bit-6 width, in place
  of two in series at the full width: 2.28 ns, and 2.17 ns at ss_hot.

With the last, the settle bench at ss_hot gave 0.299 LSB on the bit-6 plate
(decision 5 of both conversions), where the other plates stayed under
0.05 LSB: the 0.5 um NMOS of that slice settled about twice as slowly as the
slices above it, as in 1.12. The bit-6 slice now has bit 7's devices, and
the replica keeps the old bit-6 sizes, so it is slower than the slice by
about two. The same runs then gave 0.104 LSB at ss_hot (bit-8 plate),
0.038 LSB at ss_cold and 0.038 LSB at ff_cold. The cell was redrawn with
these changes (one stage, no stage units, single output devices), and
lt_core passes DRC and LVS, with core_wait 2.34 ns at ss_cold.
`signoff sim` runs of conv16 and settle on the extracted core of commit
449e007 then gave the figures in the table below.

.. list-table::
   :header-rows: 1

   * - corner
     - conversion time
     - error after fit
     - same at 12.5 MS/s
     - settling residue
   * - tt
     - 36.3 ns
     - 0.85 LSB
     - 0.74 LSB
     - 0.037 LSB
   * - ss_cold
     - 57.3 ns
     - 1.14 LSB
     - 1.33 LSB
     - 0.038 LSB
   * - ss_hot
     - 53.6 ns
     - 0.73 LSB
     - 0.86 LSB
     - 0.097 LSB
   * - ff_cold
     - 26.0 ns
     - 1.53 LSB
     - 1.35 LSB
     - 0.039 LSB

Every conversion ends inside the 60 ns that 12.5 MS/s leaves. The error at
ff_cold is 0.03 LSB above the 1.5 LSB aimed for, though inside the 2 LSB
limit. It sits in the two samples at +-0.446 V (codes 652 and 370), whose
residuals after the fit are the largest of the record at every corner
(-0.36 and +0.74 LSB at tt, -1.53 and +1.28 LSB at ff_cold), which points to
a fixed transfer error near those codes rather than to timing. Its cause is
not traced yet; the model's terms are to split it.

4. Model
========

The behavioural model (lizard_tick/model.py) takes every parameter from
three short decks that the model bench types and runs at its own corner and
seed (lizard_tick/blocks.py). The table below gives each parameter, the deck
that sets it and its figure at tt for seed 1 (`signoff sim` of the model
bench on commit 94c81e2, schematic sampler, array and drivers, extracted
core).

.. list-table::
   :header-rows: 1

   * - parameter
     - block simulation
     - tt, seed 1
   * - bit weights, both arrays
     - sampler deck, AC at 1 MHz through a meter on each array group
     - 1.3545 pF a side
   * - top-plate attenuation a
     - the same AC point, top plates floating in hold
     - 0.8553
   * - sampled error E(v), odd
     - sampler deck, a held input at 0.25 V and ramp pairs at +-0.5 and +-1.5 V
     - 1.15, 2.99 and 2.42 mV
   * - tracking lag l0 + l2 v^2
     - the same ramp pairs, 50 mV/ns
     - 0.108 ns at 0 V, 0.083 ns at 1.5 V
   * - reference droop at the first decision
     - sampler deck, VREF at the first clkc against VREF settled
     - 0.13 LSB of the full scale (0.026 %)
   * - settling residue of a DAC step
     - sampler deck, the C9 plate after its control edge, read at the wait
     - 0.008 LSB of a C8 step
   * - comparator offset
     - comparator deck, eight transients of a bisection (0.8 mV)
     - 10.2 mV
   * - comparator noise, an estimate
     - comparator deck, .noise at the integration point up to 1/(2 t_int)
     - 0.334 mV (t_int 176 ps)
   * - decision time t0 + tau ln(1 mV/x)
     - the bisection's clkc to valid times
     - 0.393 ns, 24 ps
   * - first clkc, wait after a step, valid to controller clock
     - timing deck, delay cell and the kit clock chain
     - 1.52, 1.53 and 0.90 ns
   * - controller clock to DAC and to the word
     - build/rtl/lt_sar_timing.sp at the corner's Liberty
     - 0.56 and 1.43 ns
   * - kT/C of both sides
     - sqrt(2 kT / C_array) at the corner temperature
     - 0.078 mV

4.1 Sampler distortion traced to the top-switch kick
----------------------------------------------------
The 64-sample record of design note 1.16 carries its third harmonic in the
pin voltages themselves. Read where the top-switch gate crosses mid-rail, the
differential pin voltage of that record (the run of commit cf6462c) has an
SNDR of 57.7 dB and a third harmonic of -58.1 dBc before any quantisation.
The sampler deck shows why. Around that instant the top switches' gate charge
swings the pins by -4 to +9 mV within 50 ps, by an amount that depends on the
input level, and the charge held on the array keeps part of it. Against the
pins before the kick the held input is off by an odd error that rises to
3 mV at 0.5 V and falls to 2.4 mV at full scale at tt, which alone gives a
third harmonic of -62.5 dBc on a near-full-scale sine. The input gates'
conductance differs between the two inputs, so the common kick divides
unequally. The lag varies by 0.025 ns over the range and is not the cause.

The model therefore takes its input as the pins carry it before the kick: a
straight line over the 1 ns up to 0.1 ns before the instant, as the lag bench
takes its slope. sine64 now saves that level and its slope beside the kicked
reading. On the record of commit cf6462c, with parameters from the bench's
blocks at tt without mismatch, the model with its noise terms off gives
58.34 dB against 57.55 dB for the transistors (0.79 dB apart). Without the
sampled error it gives 61.51 dB, and fed with the kicked pin readings
52.18 dB, so the kicked reading counts the kick twice. A first attempt fitted
E(v) as c1 v + c3 v^3 through 0.75 and 1.5 V and gave -66.8 dBc, because the
error saturates below 0.5 V; the table through 0.25 V follows it.

4.2 SNDR at ss_cold below the limit
-----------------------------------
The same term grows at ss_cold, where the input gates are weakest: 4.1 mV at
0.25 V, 3.4 mV at 0.5 V and 2.1 mV at 1.5 V, a third harmonic of -59.2 dBc
and 1.64 mV rms. The model bench gives 54.9 and 53.1 dB at ss_cold for seeds
1 and 2 (`signoff sim` of the model bench with two samples on commit
5b612da), against 57.6 to 58.1 dB at tt. Seed 2 also carries the settling
error of note 4.3.

Three changes to lt_sampler were tried, each run the same way at ss_cold and
then taken out again. The table below gives each one with its figures.

.. list-table::
   :header-rows: 1

   * - attempt
     - SNDR, seeds 1 and 2
     - sampled error at 0.25 V
     - outcome
   * - 1: the top-switch NMOS gate driven at a quarter of its width
       (xtn2 wn 24 to 6), so that more of the channel charge leaves
       through the switch to VCM
     - 55.1, 53.2 dB
     - 4.0 to 4.3 mV
     - no gain: the edge of top_on is not the path of the kick
   * - 2: the input-gate NMOS of bits 9 to 6 doubled
     - 54.3, 52.3 dB
     - 4.3 to 4.6 mV
     - worse (third harmonic -57.7 dBc): the kick reaches the held charge
       through the input gates' NMOS channel
   * - 3: the input-gate NMOS of bits 9 to 6 at 0.6 of its width
     - 56.2, 54.2 dB
     - 3.2 to 3.5 mV
     - seed 1 meets 56 dB, but the lag bench at ss_cold then reads 0.277 ns
       worst and 0.117 ns spread against 0.25 and 0.064 ns, the rows that
       set the NMOS width (note 1.9), so it was taken out

The attempts show that the held error follows the input gates' NMOS
channel charge, while the lag rows need that NMOS at ss_cold. An input gate
whose gate drive follows the input (a bootstrapped NMOS) would set both the
conductance and the channel charge free of the level; it is a new block
with its own start-up and stress checks and was not built. The row stays
listed with 54.9 dB at seed 1 as its best figure with the design as it is.

4.3 Delay-cell wait short at ss_cold, seeds 2 and 8
---------------------------------------------------
The timing deck at ss_cold with seed 2 read a wait of 0.76 ns from step to
clkc, where seed 1 read 2.47 ns and core_wait gives 2.34 ns without
mismatch, and the CI run of commit 7c054ef found seed 8 the same way
(0.66 ns). The C9 plate then had part of a C8 step left at the next
decision, and the model gave a DNL of 5.4 and 9.6 LSB with 25 and 52
missing codes. The delay cell's own row (core_wait) runs without mismatch,
so the model bench was the first run of the drawn cell with mismatch.

The timing deck of seed 8 was run again with the cell's inner nodes saved.
Within the 0.6 ns valid pulse, the latch's input stage (two 0.84 um PMOS in
series) raised heldb only to 0.8 V, held had hardly moved when valid fell,
and the keeper restored the old value. The starter then compared the
replica with the old level and released the starved stage at once, the
failure of 3.6 with mismatch in place of coupling. The input stage is now
twice as wide (1.68 um PMOS, 0.84 um NMOS). With the extracted netlist of
seed 8 edited the same way, the deck took the new value with valid pulses
down to 0.3 ns, where the old sizes lost it at 0.5 ns.

The first redraw (commit 904860a) split the NMOS strip, so that the
keeper's NMOS stayed at the minimum. The split moved the upper pair's nets
between the pairs, core_wait at ss_cold fell from 2.343 to 2.290 ns, and
the model at ss_hot with seed 7 read a DNL of 0.504 LSB, at code 768 with
0.117 LSB of the C8 step left at the next decision. The strip is now kept
whole at 0.84 um, so the keeper's NMOS is as wide as the input stage's and
the cell keeps its old outline and wiring (core_wait 2.339 ns). `signoff
sim` of the model bench with eight seeds on the sources of 39d70c0 read a DNL of 0.09 to
0.24 LSB with no missing codes at ss_cold and 0.18 to 0.49 LSB at ss_hot.

4.4 Block decks over their CPU budget
-------------------------------------
The first sampler deck held seven levels and three ramps and cost 9.9 s of
CPU on its own with KLU on one thread, about 4 ms a time point with some 400
kit MOS. A time step
limit of 0.5 ns instead of 0.1 ns cut little, because the points sit on the
edges. Five events, with the error and the lag taken from pairs at -v and +v
on the symmetry of the differential input, and bit controls written as PWL
sources (the bits move only while the drivers are disabled), brought it to
4 to 6.6 s. The three decks then cost 6.9 s at tt on an idle share of the
machine and 10.6 s with three other benches running beside them.

4.5 Held read inside the reset sequence
---------------------------------------
In the first sampler deck the held top plates were read 3 ns after the
instant, which fell after SAMPLE had started to rise, and with 2.2 ns of
tracking the plates came back from the rails only to within 1 to 2 mV. At
ss_cold the drivers had 1.8 ns to settle, about seven time constants. Each
event now tracks for 3.5 ns and is read 3.5 ns after the instant, well
before SAMPLE rises.

4.6 Failed measure in the offset search
---------------------------------------
At ss_cold valid did not rise within the 1.5 ns transient of a bisection step
near the offset, and the failed measure voided the comparator deck. The
transients now run 2.5 ns and the valid edge is read from the vector itself,
so a decision that never came reads about 1 us and is left out of the
decision-time fit.

5. Logic and flow
=================

5.1 Set flops too slow for the fast bit cycle
---------------------------------------------
The first routed controller missed setup at ss_100C_1v60 by 0.37 ns on 15
endpoints, with valid timed at the shortest bit cycle of ff_cold (2.36 ns,
conv16 at ff_cold on commit cf6462c). Every worst path started at select[9],
which yosys had mapped to a set flop (dfstp_2, 1.31 ns from clock to Q
against 0.94 ns for a dfrtp_1). Keeping dfstp out of the flow made it worse
(-0.69 ns), because dfsbp took its place. select[9] and C9 are now stored
inverted in reset flops (started, drop_p9 and drop_n9 in rtl/lt_sar.sv), and
the worst setup slack became +0.014 ns at the slow corner.

5.2 Word outputs held to one bit cycle
--------------------------------------
With every output constrained to settle within one bit cycle, dout missed by
1.16 ns at the slow corner through mark_done, the late XOR and the 10-bit
output multiplexer. dout and late change only on the tenth decision, and the
next valid edge comes after a whole SAMPLE high time, so they now have five
bit cycles (set_multicycle_path in flow/constraint.sdc). done keeps the one
bit cycle, because a late done would let the delay cell start an eleventh
decision.

5.3 Delay cells as port buffers
-------------------------------
The stock flow buffered every port with clkdlybuf4s15_1, the resizer's
default choice, which is a delay cell. It added 0.51 ns to each DAC output at
ss_n40C_1v60. The flow now names buf_2 for port buffers (BUFFER_PORTS_ARGS),
and the routed valid-to-DAC delay fell from 2.04 to 1.84 ns at
ss_n40C_1v60 and from 0.99 to 0.92 ns at tt_025C_1v80.

5.4 Routed delay longer than the synthesised one
------------------------------------------------
The routed block adds a clock tree of two clkbuf_16 levels (0.6 ns at
ss_n40C_1v60) and port buffers to the valid-to-DAC path, so the d_cosim delay
rose from the synthesised 0.56, 1.19, 1.09 and 0.37 ns to the routed 0.92,
1.84, 1.77 and 0.60 ns at tt_025C_1v80, ss_n40C_1v60, ss_100C_1v60 and
ff_n40C_1v95. Each decision waits for it, so conv16 with the first routed
netlist (commit 199cf25, before 5.3) took 40.4, 65.5,
61.1 and 28.7 ns at tt, ss_cold, ss_hot and ff_cold, against 36.3, 57.3,
53.6 and 26.0 ns before (1.14). At 12.5 MS/s every ss_cold conversion was
cut by SAMPLE, with an error of 1.90 LSB from the trial bits. The shortest
bit cycle at ff_cold grew from 2.36 to 2.64 ns in that run and dec's lead
stayed at 0.53 ns, so the flow's clock, taken from the earlier run, errs on
the safe side.

5.5 Logic power of the clock tree
---------------------------------
On the 10 MS/s stimulus of tests/cases/sar_stim_10m.csv at tt, OpenSTA gives
0.485 mW for the routed block with its parasitics, against 0.247 mW for the
synthesised netlist with a wire-load model. The clock tree takes 43 % of it.
A tree of clkbuf_4 and clkbuf_8 gave 0.427 mW with the same DAC delay, and
was not taken.

5.6 Icarus case on a string
---------------------------
The first reset test selected its case with a case statement on a string.
Icarus printed "VVP ERROR" and still ran a case and exited with 0, so the run
looked clean. The test now selects with if and else, and benches/reset.py
fails on any error or warning in the tool logs.

5.7 Converter with the routed controller
----------------------------------------
`signoff sim` runs of conv16 on commit 995b857, with the routed timing of
5.3 and one corner at a time, gave the figures below.

.. list-table:: conv16 with the routed controller
   :header-rows: 1

   * - corner
     - conversion time
     - error
     - same at 12.5 MS/s
     - dec slack
   * - tt
     - 39.4 ns
     - 0.85 LSB
     - 0.93 LSB
     - 0.541 ns
   * - ss_cold
     - 62.9 ns
     - 1.13 LSB
     - 1.90 LSB, 16 of 16 cut
     - 0.078 ns
   * - ss_hot
     - 59.6 ns
     - 0.72 LSB
     - 0.85 LSB
     - 0.353 ns
   * - ff_cold
     - 28.0 ns
     - 1.52 LSB
     - 1.34 LSB
     - 0.449 ns

Every locked row of conv16 is met. At ss_cold the conversion ends 2.9 ns
past the 60 ns that 12.5 MS/s leaves, so each word there is cut with late
set and its last bit at the trial value (design review, L4). ss_hot ends
0.4 ns inside the window.

6. Front end
============

The input transmission gates gave way to bootstrapped NMOS switches, and the
unit capacitor grew from 1 um to 1.25 um (3.92 fF, 2.0 pF a side). The notes
below record what failed on the way. The runs named here are `signoff sim`
runs of one bench at one corner on the sources of the commit given.

6.1 Unit capacitor for DNL
--------------------------
With 1 um units the worst model DNL over the seeds was 0.488 LSB at ss_hot,
against 0.5 LSB. A numpy draw of capacitor mismatch alone over 96 seeds gave
0.355 LSB at 1 um and 0.291 LSB at 1.25 um, and the kit's sigma falls as
1/(w + 0.15), so 1.25 um buys about 20 % at 1.48 times the area. The larger
unit alone (1 um drivers and replica) read 0.42 to 0.61 LSB at ss_hot over 24
seeds, with 0.21 LSB of a C8 step left at the next decision, because every
driver slice slowed by 1.48 while the delay cell's replica kept its 1 um
units. The drivers of bits 9 to 6 and the replica (units, output devices and
predrivers) were then scaled together (commit ec92e6b). The worst DNL over 24
seeds is given in the table below, with the input transmission gates and with
the bootstrapped sampler.

.. list-table:: Model DNL over 24 seeds, worst seed
   :header-rows: 1

   * - corner
     - transmission gates, ec92e6b
     - bootstrapped sampler
   * - tt
     - 0.237 LSB (seed 12)
     - 0.204 LSB (seed 2, f179f35)
   * - ss_cold
     - 0.188 LSB (seed 12)
     - 0.179 LSB (seed 1, f179f35)
   * - ss_hot
     - 0.344 LSB (seed 7)
     - 0.231 LSB (seed 18, f179f35)
   * - ff_cold
     - 0.292 LSB (seed 7)
     - 0.284 LSB (seed 16, f179f35)

Every seed meets 0.4 LSB, with no missing code. The mismatch bench's DNL
estimate fell from 0.249 to 0.202 LSB at its worst seed.

6.2 Settling of the bit-5 plate
-------------------------------
With the larger unit the bit-5 NMOS at the minimum width left 0.062 LSB at
decision 6 at ss_hot in the settle bench, against 0.015 LSB before. It is now
0.62 um, and the same decision reads 0.014 LSB.

6.3 Driver wells and pin currents
---------------------------------
The supplies bench on the first design's sources (tt) drew 7.5 mA from each
input and 15 mA into VREF with VDD on, VREF off, SAMPLE high and the inputs at
1.9 V, the path of design review G3. The driver PMOS wells now sit on VDD. At
fast process, 85 C and 1.71 V the same state still passed 104 uA into VREF,
because a 0.15 um PMOS whose drain (the plate) stands 0.19 V above its gate
(VDD) conducts 0.77 uA/um. The output PMOS is now 0.18 um long (11.5 nA/um
there, 0.80 of the drive) and 1.25 times wider, which gives 2.3 uA. An HVT
device leaked less, but its drive against the NMOS moved from 0.62 to 0.73
over the corners, so it was not taken. With VDD off and VREF on the driver
sources now forward-bias into the VDD wells, and the VREF-only current rose
from 8.0 to 29.7 mA at tt. That state is outside the ratings, so the current
is stated in the datasheet rather than cut, since a well switch would leave
the wells weakly held in normal operation (VDD less VREF is 0.11 V at 1.71 V).
With the input transmission gates, their PMOS (gate at 0 V, n-well on an
unpowered VDD) passed 22 to 25 mA into the VDD pin with both supplies off and
the inputs at 1.9 V. The bootstrapped NMOS switches leave no such path.

6.4 Bootstrap turn-on and turn-off
----------------------------------
A cascode that pulled the boosted gate to ground saw 2.3 V drain to source at
turn-off and 3.3 V drain to bulk. The gate is now never pulled down directly.
The capacitor's lower plate is grounded first, which drops the whole floating
domain by the input level, and the gate is then put on that plate by an NMOS
in an isolated p-well. A first low rail for the gates facing the input, a
PMOS diode at 0.9 to 1.2 V, put the lower-plate pull-down on a Miller plateau,
and the lower plate fell 1 ns late; it is now 7/8 of VDD from a divider. With
the lower plate floating at turn-on it dipped to -0.6 V, because the gate's
charge came through the capacitor, so the plate is held at ground while the
gate rises unboosted. At turn-off the gate lagged the capacitor's top plate
by up to 2.15 V, until the top-to-gate switch grew to 12 um and the boost was
cut to about 0.8 of VDD. At ff_cold light logic nodes overshot to 2.11 V
through the gate-drain capacitance of their drivers, and the dummies' edge
led top_on by 100 ps, kicking the floating plates down 0.2 V. MIM edge loads
on those nodes and a 1.5 um NMOS in the dummies' driver fixed both.

The kit's p-well to deep n-well diode stopped the transient with a time step
too small, so that junction of the isolated p-well is not in the netlist. The
p-well sits on the lower plate (at most 1.78 V) and the deep n-well on VDD, so
it is reverse-biased or forward by at most 0.07 V at the ss corners.

6.5 Terminal voltages when tracking starts
------------------------------------------
track_stress misses at ss_cold with vcm_in at 0.9 V. When SAMPLE rises the
drivers let go of the plates before the top plates are shorted to vcm, so a
plate left at VREF follows its top plate up by 0.13 V. The unboosted close
then charges the other plates of its side toward the input, the top plate
rises 0.15 V more, and that plate's own switch is still off, because its gate
is below both the plate and the input. Four changes were run at ss_cold with
vcm_in 0.9 V, against 0.50 mV of held error then allowed.

.. list-table:: Attempts on track_stress
   :header-rows: 1

   * - attempt
     - vmax_pair_v
     - model rms_sampler_mv, ss_cold
   * - slow close: lower-plate pull-down 1 um at L 0.3, top-to-gate switch 8 um
     - 1.93 V (1.99 V at ff_cold, gate to plate)
     - 0.46 to 0.55 mV
   * - lower-plate pull-down 1 um, top-to-gate switch 12 um
     - 1.972 V
     - 0.50 to 0.53 mV
   * - as built (commit 98bfcfe)
     - 1.976 V
     - 0.30 to 0.32 mV
   * - the switches from the top plates to vcm at 24 um (8 um built), f179f35
     - 1.976 V (1.983 V as built)
     - 0.057 to 0.076 mV (2 seeds)

The held-error figures of the first three attempts come from the short
sampler deck of 6.8 and read high. At ff_cold with vcm_in 0.7 V the top_on_b
node is kicked 75 mV above VDD by the dummies when the top plates move, and
its driver's NMOS sees 1.962 V. The fix not yet built holds the drivers until
the top plates sit at vcm, so no plate floats while its top plate moves. At
the crossing points the figure reaches 2.021 V (sf_cold with vcm_in 0.9 V,
doc/crossings.rst). The row stays in signoff/pending with these figures.

6.6 Driver gates against a plate below ground
---------------------------------------------
The driver PMOS gate sits at VDD while its plate follows the input, which
reaches -0.18 V at 1.1 times full scale with vcm_in at 0.7 V. track prints
the drivers' terminal voltages next to the sampler's (vmax_pair_driver_v):
2.085 V at tt and 2.18 V at ff_cold, where the kick of the switches' turn-off
takes the plate below the input (f179f35). A predriver whose high level
stays within 1.95 V of the lowest input, and above the highest input less a
PMOS threshold, would meet it. It is not built, and the row
(track_stress_drivers) stays in signoff/pending.

6.7 First sample after power-up
-------------------------------
conv16 at ss_cold read 28.6 LSB on its first sample, and 0.64 LSB on the
other fifteen. The bench started in tracking from the operating point, where
the bootstrap capacitors hold no charge, so the switches were never boosted.
The bootstrap charges while SAMPLE is low, and the datasheet asks the host for
one conversion phase before the first sample. conv16 now opens with SAMPLE
low from 2 to 12 ns with RST_N low, and its post script refuses a record that
does not. sine64 discards the first conversion of every chunk, which serves
the same purpose, and settle reads the DAC's residue, which does not depend
on the sample.

6.8 Model sampler deck timed for the transmission gates
-------------------------------------------------------
The model's sampler deck read the held plates 3.5 ns after the instant and
moved the C9 plate 0.4 ns later for its settling figure. The bootstrap
enables the drivers 2.0 to 2.5 ns after the instant at the ss corners, where
the gates took about 1 ns, so the last held read fell on the C9 step. VREF
read 9 mV low there, which showed as -1.2 to -3.9 mV of sampled error at
1.5 V and a reference droop of 1 to 3 LSB, both changing with the seed through
the timing deck. The deck also started with its top plates floating at the
operating point (36 mV), so the first tracking phase pulled vcm down to
0.57 V, and its single held event at +0.25 V took the sampler's offset from
mismatch as odd error. The deck now tracks for 4 ns, reads 5.5 ns after the
instant (2.5 ns or more after the drivers take the plates, which it checks),
moves C9 1.2 ns after the last read, starts its top plates at vdd/2 and holds
a pair at -0.25 and +0.25 V, from whose sum the offset is taken out of the
ramp pairs too. At ss_hot the eight seeds then read 0.07 to 0.09 mV where the
short deck had read 0.17 to 1.0 mV (commit fcb25a3). With 24 seeds on
f179f35 the held error is 0.10 to 0.19 mV at ss_cold and 0.06 to 0.12 mV at
ss_hot, and the SNDR near Nyquist 60.70 to 61.09 dB and 60.33 to 60.66 dB.

6.9 Model at 24 seeds at the other corners
------------------------------------------
At tt and ff_cold the 24 seeds on f179f35 read a worst DNL of 0.204 and
0.284 LSB, an SNDR near Nyquist of 60.47 to 60.91 dB and 60.58 to 60.96 dB,
and a held error of 0.026 and 0.023 mV at most, with no missing code and no
late conversion. The DNL over 24 seeds is therefore within 0.4 LSB at every
corner, 0.284 LSB at worst (ff_cold).

6.10 Words at 12.5 MS/s that ended with neither DONE nor LATE
-------------------------------------------------------------
With the 1.25 um drivers and the transmission gates (commit ec92e6b), conv16
at ss_cold took 62.2 to 62.6 ns, so the tenth controller clock landed within
about 0.3 ns of SAMPLE rising at 12.5 MS/s. Several words then ended with
neither a DONE pulse nor LATE, and the post script refused the record, so
the stretch row had no figure. With the bootstrapped sampler the conversion
takes 64.0 ns there, every word is cut cleanly with LATE set, and the row
reads 0.904 LSB (f179f35). The race between the tenth decision and SAMPLE
rising is not fixed; the speed step, which aims at 56 ns, takes it away.

6.11 Supplies bench states
--------------------------
The first post script of the supplies bench split the record into states at
every input level, and a ramp from 1.9 to -0.2 V passed VREF/2 and formed a
state of zero length, which failed the record. States shorter than 1 us are
now dropped, and every state must appear exactly once.

6.12 Pin current at fast process and 85 C
------------------------------------------
`make supplies-ff-hot` (ff, 1.71 V, 85 C, outside CI) on f179f35 read
12.2 uA from VINP with both supplies on, SAMPLE low and the input at -0.2 V,
against 10 uA. The LVT input switch holds its gate on the grounded lower
plate of the bootstrap in conversion, so its source at -0.2 V leaves it
0.2 V of gate drive below threshold. VREF with VDD off drew 34.0 mA there.
The three CI corners read 0.36 to 0.45 uA. A standard-threshold switch, or a
gate held below ground in conversion, would cut it; neither is built, and the
case is listed in signoff/pending.

6.13 Track bench bits moved before the drivers let go
-----------------------------------------------------
The first track deck changed its stand-in controller bits 0.5 ns after
SAMPLE rose, as before. At ss_hot the drivers were still enabled then, so
the plates moved while the input switches were about to close. The bits now
change the routed clock-to-DAC delay of the corner's Liberty after SAMPLE
rises, as the controller's reset reaches the drivers.

6.14 Start-up bias figure disturbed by the sampler
--------------------------------------------------
With the sampler added to the start-up bench on the delay cell's supply
pins, its switching edges put steps on the bias current, and t_settle_ns read
2027 ns. The sampler now has its own supply pins, and its second tracking
window comes after the bias figures are read, at 12.6 us (t_bias_ns 406 ns
and t_boot_ns 4.9 ns at ss_cold in the CI run of fa06c34).
