==============================
lizard-tick design review
==============================

The plan was reviewed before any circuit was drawn, by reading it against the
specification (faults F1 to F7), and a second reading added two more cases
(R1, R2). A review of the first cut's results added R3 to R10, the crossing
points added R11 and R12, and the extracted-core record R13. Bring-up of the
transistor-level converter found five more (S1 to S5), the logic closure
through the flow five (L1 to L5) and the behavioural model three (M1 to M3).
A review of the finished converter added G1 to G8, and a review of the plan
revised after it H1 to H5; the front end (bootstrapped sampler, larger unit
capacitor, ratings) answers those that it can, and the rest are left to the
later steps named in their rows. K1 came from simulating the kit's standard
cells from their layout, and D1 collects datasheet statements that misled a
host.
The table below
gives each finding with its failing case, its severity, the fix or the
reason for none, the test or run that covers it and its state. Figures are
from the runs named in the README's results table, or from doc/crossings.rst
for the crossing points, except where a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 25 20 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - F1
     - VREF through the pin's 1 nH with only tens of pF on chip droops by
       40 to 70 mV at the reset and first DAC steps and rings through the
       next decisions (about 6 LSB at decision 2).
     - high, every conversion
     - 0.5 nF of MOS decap with MIM above on each driver behind 1.2 ohm
       (1 nF and Q of 0.9 with both sides) plus 20 pF of MIM at the rail.
       VSS has the same package path as VDD.
     - conv16 prints vref_err_lsb at every corner, held by the project row
       conv_vref (0.25 LSB). The model's reference term comes with the model.
     - met at all four corners (0.116 LSB worst, ff_cold)
   * - F2
     - valid is one gate and dec two, so valid clocks the controller before
       dec settles and every 0 decision reads as the precharge value.
     - high, every conversion
     - dec from a NAND SR latch that holds through the reset. The controller
       clock is valid through buf_2, dlygate4sd3_1, dlygate4sd1_1 and
       clkbuf_8.
     - comp_delay checks the decided sign and prints dec_lead_ns. conv16
       prints dec_lead_ns and dec_slack_ns against the routed dec setup
       (project row conv_dec_slack), and the flow bench prints the routed
       block's hold slack.
     - met at all four corners (dec_slack_ns 0.114 ns worst, ss_cold)
   * - F3
     - One enable for both driver gates lets the 0-bit NMOS pull the input
       to ground through the TGs in track, or float the plates in convert.
     - high, every conversion
     - PMOS gate NAND2(bit, drv_en), NMOS gate NOR2(bit, drv_en_b), with
       drv_en_b a separate phase and break-before-make sequencing.
     - track prints overlap_ns at every corner (project row track_overlap).
     - met, 0 ns at all four corners
   * - F4
     - The settling window left out valid to clock, clock-to-output and the
       predriver; a resistor-set delay at res low against cap high leaves the
       DAC about 5 tau (1.4 LSB at decision 2).
     - high, corners and DNL
     - The wait covers a replica of a driver slice with its units, switched
       by the controller's own step output, then one starved stage (R4,
       R5); d_cosim delay from the routed clock-to-DAC at the corner's
       Liberty; bridge edges from the Liberty transition.
     - settle prints the residue at every corner (project row conv_settle,
       0.25 LSB).
     - met at all four corners without mismatch (0.036 LSB worst, ss_cold
       and ff_cold, settle on commit 8d485cf); with mismatch see M2
   * - F5
     - Keeping the falling-edge order on SAMPLE rising closes the TGs while
       drivers drive and top plates float, kicking the top plates to about
       2.2 V and -0.5 V near Nyquist.
     - high, device stress
     - Phases reversed on the rising edge: loop stopped, drivers off, top
       plates shorted and to VCM, then the TGs close.
     - track at a near-Nyquist input prints top_min_v and top_max_v at every
       corner (project rows track_top_min, track_top_max).
     - met, 0.161 V to 1.617 V over the four corners
   * - F6
     - An ideal code taken at the bench clock edge ignores the sampling
       delay, a phase error that an offset and gain fit cannot remove.
     - medium, false failure
     - conv16 takes the ideal code from the pin voltages at the instant the
       top-switch gate crosses mid-rail, in the same run.
     - pytest: a sine sampled 2 ns late gives 0.39 LSB with the measured
       instant and 3.77 LSB with the clock edge.
     - met
   * - F7
     - A transistor-level conversion costing 20 to 40 s of CPU overruns the
       30-minute CI with the record, corners, power and faults.
     - medium, CI time
     - One sine64 command gives SNDR, missing bits and power, in four
       chunks run side by side; decaps as single kit devices with m=; KLU;
       xtrtol 3 in the converter benches, checked against a run at reltol
       1e-4 (design notes, 2.14).
     - sine64 prints cpu_per_conversion_s; the README records it and the
       CI wall and CPU time.
     - CI met: 1272 s and 118.9 CPU-min in the run of 94effad (35.5 min and
       227.6 CPU-min in the run of 7c054ef). A conversion still costs 22.1 s
       against the 10 s budget (signoff/pending, cpu-per-conversion)
   * - R1
     - The d_cosim delay taken as a flop's CK-to-Q leaves out the clock
       network and port buffers, so the simulated DAC moves early and a late
       DAC step at ss would go unseen.
     - high, corners
     - The delay is the STA path of the routed block with its parasitics,
       from the valid port through the clock tree to the slowest DAC output,
       at all four Liberty corners (0.92 ns tt, 1.84 ns ss_cold), and the
       dec bridge takes the routed dec setup (design notes, 5.4).
     - conv16 at every corner runs with it. A pytest case fails when the
       d_cosim delay of lt_adc.sp at any sc_corner is not the routed figure.
     - fixed
   * - R2
     - Supply current read at the ideal sources of a chunked record misses
       most of the switching current, which the board capacitors supply.
     - high, the power row
     - Power is the current through the package into each pin times the pin
       voltage to the chip's VSS, averaged over whole periods after a
       discarded warm-up conversion.
     - sine64 prints p_vdd_mw, p_vref_mw and, for comparison,
       p_board_source_mw, the reading at the board sources.
     - fixed
   * - R3
     - conv16 at ss_cold misses its bound (2.17 LSB) by tracking lag. The
       charge held on the array lags the pin input at the top-switch gate's
       mid-rail crossing by 0.61 to 0.85 ns, most of it in the top-plate
       switches, whose LVT NMOS has about 0.1 V of overdrive at vcm.
     - high, ss_cold
     - A 96 um NMOS short, a 40 ps top_on edge, wider input gates and
       half-size dummies on top_on_b that take back the switches' gate
       charge before it reaches the pins (design notes, 1.9).
     - lag prints lag_ns and lag_spread_ns at every corner (project rows
       lag_worst, 0.25 ns, and lag_spread, 0.064 ns); conv16's conv_error.
     - fixed: conv16 0.63 LSB at ss_cold, lag 0.119 ns at worst (ss_cold)
       and its spread 0.0085 ns (ss_hot); at the crossing points lag 0.05
       to 0.10 ns and conv_error 0.68 LSB at worst (ff_hot_low), but for
       ff_cold_slow_logic (R12)
   * - R4
     - conv_time misses at ss_cold (70.19 ns): the delay cell waited from
       valid falling, so it covered the controller and drivers at their
       slowest, and waited about 1.9 ns a bit past the array's settling
       (median 5.61 ns at ss_cold, 3.21 ns at tt).
     - high, conversion time
     - The controller toggles step on every decision; step drives two
       copies of the bit-6 driver slice with their 32 units in lt_delay, and
       one starved stage starts once valid has fallen and both copies have
       switched. The wait then holds the controller's clock-to-output and
       the drivers at the corner itself (design notes, 1.11). Once drawn,
       the cell was re-centred on its wire loads: one stage with no load
       unit, and the level detectors at twice the minimum (design notes,
       3.8).
     - conv16 at every corner (conv_time, conv_12m5); the crossings
       (doc/crossings.rst).
     - met: conv_time 65.0 ns at worst (ss_cold, K1) and 62.1 ns at worst
       over the crossing points (ss_cold_rc_low); at 12.5 MS/s every word
       at ss_cold is cut (L4, G4); conv_12m5 1.03 LSB at worst (ss_cold)
   * - R5
     - The delay cell's bias copies the NMOS switch only, while the PMOS to
       VREF carries half of each time constant, so at a skewed process the
       wait follows the wrong device and a fast loop against a slow
       controller cuts the settling short.
     - medium, skewed process
     - Every decision waits for one PMOS pull-up and one NMOS pull-down of
       the replica. Its copies have half the bit-6 output width, so most of
       the wait tracks the slice's own devices, and the bit-6 slice, whose
       0.5 um NMOS settled slowest at 85 C, has bit 7's devices (design
       notes, 1.12 and 3.8).
     - settle (conv_settle) at every corner; the crossings at sf and fs and
       with a fast loop against the slow controller (doc/crossings.rst).
     - met: settle 0.033 LSB at worst over the corners; at the crossing
       points 0.202 LSB at worst (ff_cold_rc_high), 0.025 LSB at fs_hot and
       0.034 LSB at sf_cold
   * - R6
     - A late dec cannot show in any error row: dec reaches d_cosim through
       a 1 ps bridge and the simulated flops have no setup, so a capture
       inside the setup window still reads right, while conv_dec_slack
       failed at -0.61 ns at ss_cold.
     - medium, every error row at ss
     - The dec bridges carry the controller's setup at the corner's
       Liberty, so a late dec is registered wrong. The controller keeps its
       position one-hot and takes dec_b as well as dec (setup 0.58 ns at
       ss_n40C_1v60, from 0.94 ns), and the clock chain gained two
       dlygate4sd1_1 (design notes, 1.13), which came out again once the
       kit cells were simulated extracted (K1).
     - conv16 prints dec_slack_ns at every corner (conv_dec_slack); a
       development run with the lead 0.02 ns short of the setup at ss_cold
       gave wrong codes (design notes, 1.13).
     - met at all four corners (0.114 ns at worst, ss_cold) and at every
       crossing point but ff_cold_slow_logic (R12)
   * - R7
     - conv_settle measured the solver: on the same four conversions at tt
       the residue read 0.074 LSB with the present settings, 0.033 with a
       1 ns tmax, 0.145 with trap, 0.208 with xtrtol 3 and 0.009 at reltol
       1e-4.
     - medium, a row that cannot be trusted
     - The residue comes from a bench of its own, two conversions of the
       whole converter at reltol 1e-4, read where clkc starts to rise and
       ahead of the comparator's kickback (design notes, 2.6).
     - settle at every corner (conv_settle); a run at reltol 1e-5 of the
       same bench (README).
     - met: 0.036 LSB at worst (ff_cold); at ss_hot 0.0967 LSB at reltol
       1e-4 and 0.0970 LSB at 5e-5 on commit 449e007 (design notes, 2.6);
       reltol 2e-5 and 1e-5 did not converge
   * - R8
     - startup judged only the settling time of the bias, so a bias that
       starts at a wrong point passed, and no clkc was shown after power-up.
       With RST_N low and SAMPLE low the loop free-ran.
     - low, start-up
     - startup prints the bias current and releases sample_d after the
       ramp. While RST_N is low the controller holds step, so the loop makes
       one decision and stops (datasheet, section 3).
     - startup at every corner: rows bias_current (6 to 60 uA) and
       bias_first_clkc (exactly one edge).
     - met at all four corners: 13.0 to 30.6 uA, one clkc edge at each
   * - R9
     - The README's main command failed on a fresh clone: make sine64 exited
       2 because model_agreement was not measured, no command installed the
       Python packages, and nothing was printed for 16 minutes.
     - high, first use
     - make setup installs requirements.txt into .venv, which the Makefile
       puts on PATH. make sine64 prints each chunk as it ends, copies the
       spectrum and ends with exit 0 once the record and its spectrum are
       made, printing signoff's rows as they are (model_agreement not
       measured until the model exists). scipy is gone.
     - .ci/run calls make setup and make test in a clean clone; make sine64
       on a fresh clone (README).
     - fixed: .ci/run ran make setup and make test in a clean clone with an
       empty HOME, and make sine64 ran on a fresh clone after make setup
       (README)
   * - R10
     - "missing bits" counts output bits that never change; a planted
       missing code, a bit stuck above mid-scale and two tied bits all read
       0.
     - low, a figure that says less than its name
     - The datasheet defines the figure as output bits that never change
       over the record. Missing codes come from the model's code-density DNL
       in the next step.
     - datasheet, section 4.
     - defined; missing codes wait for the model
   * - R11
     - The first run of the crossing points missed conv_settle at fast
       devices with high passives (0.306 LSB at ff_cold_rc_high, 0.337 LSB
       at ff_hot_low), because the starved stage, with MOS loads only, times
       most of the wait and does not follow the capacitor corner.
     - medium, passives against transistors
     - The output devices and predrivers of bits 9 to 7 are 1.25 times the
       width whose time constant the replica copies (design notes, 1.14).
     - settle at the crossing points (doc/crossings.rst).
     - met: 0.202 LSB at ff_cold_rc_high and 0.051 LSB at ff_hot_low
   * - R12
     - At ff_cold_slow_logic the analog blocks run at ff, 1.89 V, -40 C and
       the controller at the Liberty of ss_n40C_1v60, so dec leads the
       clock by 0.53 ns against a setup of 0.595 ns, and the dec bridge
       registers it wrong (conv_error 345 LSB, conv_dec_slack -0.064 ns).
     - low, a pairing that one die cannot have
     - None. The clock chain and the controller's flops share one die and
       its process. Moving the clock later to cover the pairing would
       lengthen every decision at ss_cold, where the conversion takes
       65.0 ns against the 70 ns limit (design notes, 1.15 and 1.17).
     - conv16 at ff_cold_slow_logic (doc/crossings.rst).
     - listed miss of the crossings, outside CI: conv_error 370 LSB and
       conv_dec_slack -0.056 ns with the kit cells extracted
   * - R13
     - SNDR at tt fell from 61.6 dB in the first cut to 57.6 dB after the
       sampler fix of R3, with the third harmonic at -60.5 dBc.
     - medium, margin on the SNDR row
     - None yet. The cause is suspected in the top-plate junctions that the
       fix added, and is not traced (design notes, 1.16).
     - sine64 (sndr_tt); the model bench prints the sampler's share
       (rms_sampler_mv, hd3_sampler_dbc) at every corner.
     - traced (design notes, 4.1): the top switches' gate charge kicks the
       pins at the sampling instant by a level-dependent amount, and the
       held charge keeps an odd error of up to 3 mV at tt (-62.5 dBc); the
       bootstrapped switches of G1 remove it: 60.33 dB and a third harmonic
       of -78.0 dBc in the CI run of fa06c34
   * - S1
     - The decaps were wired with the rail on the drain, so the chip had
       0.18 pF where 1 nF was meant, and F1's droop returned.
     - high, every conversion
     - Rail on the gate (d g s b = vss rail vss vss).
     - An AC check of one device; conv16's vref_err_lsb.
     - fixed
   * - S2
     - With ten delay units the weak reset PMOS of the starved stages did not
       recover within the valid pulse at ss_cold, so clkc fired twice in each
       bit cycle and the controller took 16 to 20 decisions a conversion.
     - high, ss_cold
     - Reset PMOS widened to 3 um on both stages.
     - conv16's post script requires ten decisions in every finished
       conversion.
     - fixed
   * - S3
     - The controller's dec setup (0.52 ns tt, 1.32 ns ss_cold) exceeded the
       lead that four buf_2 give.
     - high, corners
     - Per-bit multiplexer on dec in the RTL and a longer clock chain; the
       logic closure (restructured dec path, clock tree) is still to come.
     - conv_dec_slack at every corner.
     - met at all four corners (see F2), and the routed block meets setup
       and hold at both flow corners (L1)
   * - S4
     - The mismatch bench placed lt_valid without its decb port, so every
       sample was refused, and its rows ran at tt only although the
       specification asks for every corner.
     - medium, the mismatch rows
     - decb wired with a buffer and a pin load; the four rows name all four
       corners (design notes, 2.10).
     - mismatch in CI at all four corners with 8 seeds; the crossing points.
     - fixed (25.6 mV and 0.249 LSB at worst, ff_cold)
   * - S5
     - Long converter runs stopped with a time step too small on the VDD
       pin's board node: settle at ss_hot (twice, once with gmin raised) and
       conv16 at ss_hot and 12.5 MS/s. The row then has no figure and CI
       fails.
     - medium, CI
     - pivrel 1e-2 in conv16, sine64 and settle, after both stopped decks
       ran through with it and with the default solver (design notes, 2.12
       and 2.15).
     - every converter bench at every corner in CI.
     - fixed; a stop of this kind still fails its row
   * - L1
     - With valid timed at the shortest ff_cold bit cycle (2.36 ns), the
       routed controller missed setup at ss_100C_1v60 by 0.37 ns, from the
       set flop that held select[9] (1.31 ns from clock to Q).
     - high, the flow_setup row
     - select[9] and C9 stored inverted in reset flops (design notes, 5.1).
     - flow (flow_setup, flow_hold), sarbench and the Icarus testbench of
       tests/test_sar_rtl.py on the RTL and the routed netlist.
     - fixed, +0.029 ns at the slow corner
   * - L2
     - The stock flow buffered every port with a delay cell
       (clkdlybuf4s15_1), 0.51 ns on each DAC step at ss_n40C_1v60.
     - medium, conversion time
     - buf_2 named for port buffers (design notes, 5.3).
     - The routed timing file (sar_dac_delay) and conv16 at every corner.
     - fixed
   * - L3
     - The cut-word flops capture done and the DAC registers on the same
       SAMPLE edge that clears them, so a clock tree on SAMPLE that is slower
       than the clear path would capture cleared values.
     - high, every cut conversion
     - None needed. The flow's sign-off STA times the clear arcs, which
       gives the race a hold check on the routed block.
     - flow (flow_hold, through the clear arcs at both corners).
     - met, 0.26 ns worst hold slack (fast)
   * - L4
     - The routed tree and port buffers lengthen every decision (design
       notes, 5.4), so ss_cold converts in 63.2 ns, past the 60 ns that
       12.5 MS/s leaves, and each word there is cut (design notes, 5.7).
     - medium, the conv_12m5 stretch row
     - None yet. A shallower clock tree or a shorter delay-cell wait would
       buy it back.
     - conv16 at 12.5 MS/s (conv_12m5) at every corner.
     - open: the stretch row reads 1.03 LSB at ss_cold, with 16 of 16
       conversions cut
   * - L5
     - DOUT and DONE leave the controller on the same valid edge, and at
       the pins DOUT leads DONE rising by only 0.11 ns at tt (the timing
       diagram's run); a host that latches DOUT on DONE rising has no hold
       margin it can count on, and the lead is not measured at the other
       corners.
     - medium, the host interface
     - None in the logic yet; the datasheet (section 4) tells the host to
       read DOUT after DONE has risen, not on its edge.
     - the timing diagram's conv16 runs at tt only.
     - open in the logic: OpenSTA on the routed block puts the latest DOUT
       bit 0.41 to 1.64 ns after DONE at the four Liberty corners
       (build/rtl/sta_*.rpt), and the datasheet's lead is withdrawn (D1)
   * - M1
     - The model bench at ss_cold gives 54.3 to 55.2 dB near Nyquist over
       eight seeds against the 56 dB limit (50.0 dB at worst in the CI run
       of 7c054ef, before the latch fix of M2). The sampled error of the
       top-switch kick is 4.0 to 4.3 mV at 0.25 V and 1.61 to 1.69 mV rms
       there (-59.0 to -59.4 dBc).
     - high, the SNDR row at ss_cold
     - None kept. Three sampler changes were tried at ss_cold and taken
       out: a slower top-switch gate (no gain), the input-gate NMOS doubled
       (worse) and at 0.6 of its width (56.2 dB at seed 1, but the lag rows
       at ss_cold then miss). A bootstrapped input gate would free both
       conductance and channel charge from the level and was not built
       (design notes, 4.2).
     - model at every corner with eight seeds (model_sndr_nyquist); lag at
       every corner (lag_worst, lag_spread).
     - fixed by the bootstrapped sampler of G1: the model meets 56 dB at
       every corner and seed (60.3 dB at worst over 24 seeds at ss_cold and
       ss_hot, design notes 6.8)
   * - M2
     - At ss_cold with seeds 2 and 8 the delay cell waited 0.76 and 0.66 ns
       after a step where the other seeds wait 2.2 to 2.5 ns, so the C9
       plate had part of its step left at the next decision and the model
       read a DNL of 5.4 and 9.6 LSB with 25 and 52 missing codes. The
       latch that holds the replica level did not take its new value within
       the valid pulse under mismatch, and its keeper restored the old one.
     - high, the DNL row at ss_cold
     - The latch's input stage at twice the width, on the old outline
       (design notes, 4.3).
     - model at every corner with eight seeds (model_dnl); the timing deck
       prints t_wait_ns. core_wait runs without mismatch.
     - fixed: 0.09 to 0.24 LSB at ss_cold; ss_hot is the closest corner,
       0.49 LSB at seed 7 with 0.12 LSB of a C8 step left
   * - M3
     - The model bench's block decks cost 6.9 s of CPU at tt on an idle
       share of the machine and 10.6 s beside three other benches, against
       about 6 s aimed at, so its 32 runs and the fault's 32 add about 8 to
       12 CPU-minutes to CI, which already takes 121 to 139 of its 150.
     - medium, CI time
     - Five sampler events from symmetric pairs, no bit buffers, a six-step
       offset search (design notes, 4.4).
     - model prints cpu_blocks_s and the CPU of each deck; the CI run of
       7c054ef read 462 s for the 32 runs' decks, about 14 s a run.
     - closed with F7: the comparator deck at a 20 ps largest step
       (1.2 s against 3.2 s a run), and CI within its budget
   * - G1
     - The model near Nyquist at ss_cold gave 54.3 dB at its worst seed
       against 56 dB. The top-switch kick divides through input transmission
       gates whose NMOS conducts about 3.5 times better on one input than on
       the other at ss_cold, so the held error is odd in the input (1.64 mV
       rms, HD3 -60.5 dBc on transistors at tt).
     - high, a binding row
     - Bootstrapped NMOS input switches, one bootstrap a side, closed
       unboosted and boosted once the plates follow, the boosted gate put on
       the capacitor's grounded lower plate at turn-off (design notes 6.4).
     - model at every corner with eight seeds: model_sndr_nyquist and the
       project row model_held_error (0.5 mV); track prints gate_drive_min_v
       (project row track_boost, with the planted fault
       bootstrap_bottom_grounded).
     - fixed: held error 0.19 mV and 60.3 dB at the worst of 24 seeds at
       ss_cold and ss_hot (design notes 6.8); in CI 0.160 mV and 60.52 dB at
       worst over the four corners (fa06c34)
   * - G2
     - The comparator's common mode follows the input common mode, and the
       NMOS-input StrongARM slows to 3.4 ns at 0.75 V at ss_cold, so an input
       common mode of 0.9 V and above overran 70 ns.
     - high, a binding row off the nominal common mode
     - An input stage that holds its decision time from 0.75 to 1.05 V, chosen
       by a bench of decision time against common mode.
     - comp_delay over the window, conv16 at vcm_in 0.7 and 0.9 V at every
       corner.
     - open, the common-mode and speed step; every deck that sets the input
       common mode now takes vcm_in; conv16 took 75.0 ns at ss_cold with
       vcm_in 0.9 V (design notes, 1.17)
   * - G3
     - VREF off, VDD on, SAMPLE high, an input at 1.6 V: 5.33 mA from the
       input into VREF through a driver PMOS drain and its n-well on VREF.
     - high, pin current in a supply state
     - Driver PMOS wells on VDD at 0.18 um length; NMOS-only input switches
       (design notes 6.3). The VREF current with VDD off is stated.
     - supplies at tt, ss_cold and ss_hot (project row supplies_pin_current,
       10 uA, with the planted fault driver_well_vref); make supplies-ff-hot
       outside CI.
     - fixed: 0.36 to 0.45 uA at the three corners (f179f35)
   * - G4
     - Conversions took 63.2 ns at ss_cold and 59.8 ns at ss_hot, over the
       60 ns that 12.5 MS/s leaves, so every word at 12.5 MS/s is cut at
       ss_cold.
     - medium, a budget
     - A 56 ns budget at every corner.
     - conv16 at every corner and both common-mode edges, 12.5 MS/s.
     - open, the speed step; 65.0 ns at ss_cold with the kit cells
       extracted (K1)
   * - G5
     - DNL 0.488 LSB at the worst seed against 0.5 LSB.
     - medium, margin
     - Unit capacitor 1.25 um (1.48 times the area) with the drivers and the
       delay cell's replica scaled to it (design notes 6.1).
     - model with 24 seeds at every corner (design notes 6.1 and 6.9);
       model_dnl with 8 seeds in CI; mismatch prints the offset spread.
     - fixed: 0.231 LSB at the worst of 24 seeds (ss_hot)
   * - G6
     - Logic 0.505 of 0.832 mW, from 43 flip-flops clocked eleven times a
       conversion.
     - performance
     - A sequencer with per-bit clock gates, dout from the DAC register.
     - sine64's p_logic_mw.
     - open, the power step
   * - G7
     - The model's block decks are Python strings, and one layout script
       draws three cells.
     - maintainability
     - Plain decks under benches/, one layout script a cell.
     - read at the next review.
     - open, the power step
   * - G8
     - The crossings were not rerun on the final delay cell; no source
       impedance in the datasheet; no power-down.
     - medium, evidence
     - Crossings rerun after each block change; source impedance against the
       tracking time; power-down.
     - make crossings (doc/crossings.rst), the datasheet.
     - crossings rerun on the changed front end (doc/crossings.rst); source
       impedance and power-down open, for the later steps
   * - H1
     - When tracking starts a plate still holds 0 V or VREF, and a gate
       boosted at once puts up to 3.6 V across gate and drain.
     - high, device stress
     - Switches closed unboosted and boosted once the plates follow; the
       boosted gate is never pulled to ground directly; gates facing the
       input run from a 7/8 VDD rail (design notes 6.4).
     - track at every corner and vcm_in 0.7, 0.8 and 0.9 V, full scale and
       1.1 times full scale: project rows track_stress (sampler) and
       track_stress_drivers (drivers).
     - open: 1.983 V at ss_cold with vcm_in 0.9 V from a plate that floats
       while its top plate moves, and the driver PMOS at 2.18 V at ff_cold
       with vcm_in 0.7 V; both in signoff/pending (design notes 6.5, 6.6)
   * - H2
     - A vcm raised to 0.58 VDD leaves the NMOS top switches with no overdrive
       at ss_cold.
     - high, tracking
     - vcm stays at VDD/2; the comparator gets a second input stage.
     - comp_delay over 0.75 to 1.05 V; track at both common-mode edges.
     - vcm at VDD/2 kept; the comparator stage is the common-mode step
   * - H3
     - The noise budget summed estimates to 58.8 dB, while the measured ss_cold
       point left 1.25 mV rms for every term but the held error.
     - medium, a budget
     - Budget calibrated on the measured worst seed; held error within 0.5 mV.
     - The model's per-term breakdown (rms_*_mv) and the project row
       model_held_error at every corner and seed.
     - met: 0.19 mV at the worst of 24 seeds; the datasheet's error budget
   * - H4
     - A larger unit planned after the array is drawn would redraw it and
       resize the sampler.
     - medium, order of work
     - Unit size settled first, then the sampler sized for it.
     - model at 24 seeds at the chosen unit (design notes 6.1, 6.9).
     - done
   * - H5
     - Inputs rated to -0.3 V and VDD + 0.3 V leak 2 to 20 uA hot through
       driver and switch junctions.
     - medium, ratings
     - Inputs rated -0.2 to 1.9 V; the datasheet gives the ratings.
     - supplies at the rating's ends (-0.2 and 1.9 V), tt, ss_cold, ss_hot,
       and at fast process and 85 C outside CI.
     - met in CI (0.36 to 0.45 uA on f179f35); 12.2 uA at fast process
       and 85 C outside CI, listed in signoff/pending (design notes 6.12)
   * - K1
     - Kit cells simulated from plain netlists; extracted, conv16 took
       71.2 ns at ss_cold.
     - high, a binding row
     - Clock chain sized on the extracted cells (design notes, 1.17).
     - conv16 at every corner.
     - fixed: 65.0 ns, dec slack 0.114 ns
   * - D1
     - The datasheet let a host latch DOUT on DONE, run SAMPLE at 50 % duty,
       convert before VCM settled and use the whole common-mode window.
     - medium, the host interface
     - Datasheet 2, 2.2, 4 and 10 state each limit.
     - read.
     - done
