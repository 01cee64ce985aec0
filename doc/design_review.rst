==============================
lizard-tick design review
==============================

The plan was reviewed before any circuit was drawn, by reading it against the
specification (faults F1 to F7), and a second reading added two more cases
(R1, R2). A review of the first cut's results added R3. Bring-up of the
transistor-level converter found three more (S1 to S3). The table below
gives each finding with its failing case, its severity, the fix or the
reason for none, the test or run that covers it and its state. Figures are
from the runs named in the README's results table, except where a row says
otherwise.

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
     - met at all four corners (0.06 LSB worst, ff_cold)
   * - F2
     - valid is one gate and dec two, so valid clocks the controller before
       dec settles and every 0 decision reads as the precharge value.
     - high, every conversion
     - dec from a NAND SR latch that holds through the reset. The controller
       clock is valid through buf_2, dlygate4sd3_1, dlygate4sd1_1 and buf_2.
     - comp_delay checks the decided sign and prints dec_lead_ns. conv16
       prints dec_lead_ns and dec_slack_ns against the synthesised dec setup
       (project row conv_dec_slack). The flow's hold slack comes with the flow.
     - open at ss_cold and ss_hot (signoff/pending)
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
     - Delay cell starved by a mirror biased through a copy of the DAC's
       switch device into MIM units; d_cosim delay from the synthesised
       clock-to-DAC at the corner's Liberty; bridge edges from the Liberty
       transition; ten load units sized from the tt residue.
     - conv16 prints settle_err_lsb at every corner (project row
       conv_settle, 0.25 LSB).
     - met at all four corners (0.18 LSB worst, ff_cold)
   * - F5
     - Keeping the falling-edge order on SAMPLE rising closes the TGs while
       drivers drive and top plates float, kicking the top plates to about
       2.2 V and -0.5 V near Nyquist.
     - high, device stress
     - Phases reversed on the rising edge: loop stopped, drivers off, top
       plates shorted and to VCM, then the TGs close.
     - track at a near-Nyquist input prints top_min_v and top_max_v at every
       corner (project rows track_top_min, track_top_max).
     - met, 0.085 V to 1.74 V over the four corners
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
     - One sine64 command gives SNDR, missing bits and power, in eight
       chunks run side by side; decaps as single kit devices with m=; KLU.
     - sine64 prints cpu_per_conversion_s; the README records it and the
       CI wall time.
     - open: above the 10 s budget (signoff/pending, cpu-per-conversion)
   * - R1
     - The d_cosim delay taken as a flop's CK-to-Q leaves out the clock
       network and port buffers, so the simulated DAC moves early and a late
       DAC step at ss would go unseen.
     - high, corners
     - The delay is the STA path from the valid port, with a propagated
       clock over the loaded port net, to the slowest DAC output, at all four
       Liberty corners (0.73 ns tt, 1.56 ns ss_cold). The routed tree and
       port buffers are not in it yet.
     - conv16 at every corner runs with it; the post-route rerun waits for
       the flow.
     - open until the flow (signoff/pending, post-route-delay)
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
     - fixed on the schematic in single-bench runs, not yet in a CI run
       (lag 0.22 ns, conv16 1.15 LSB at ss_cold)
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
     - open at ss (see F2)
