lizard-tick core_delay: drawn delay cell, first clkc and the wait after each step
* ============================================================================
* core_delay.sp   delay-cell wait on the drawn core
* ============================================================================
.include pins.sp

* The cell runs open loop. Logic pins play the comparator and the controller:
* valid rises well after each clkc edge and stays high for 0.6 ns, and step
* toggles 1.4 ns after valid rises (0.6 ns to the controller clock and
* 0.8 ns of clock-to-output at tt), so step always moves after valid has
* fallen, as in the converter. Step rises in the first cycle and falls in
* the second, so each replica copy is timed pulling up and pulling down.

* ----------------------------------------------------------------------------
* Supplies and logic pins
* ----------------------------------------------------------------------------
xvdd   vdd    lt_pin_supply volts={vdd}
xvss   vss    lt_pin_supply volts=0
xvref  vref   lt_pin_supply volts={vref}
xvddl  vddl   lt_pin_supply volts={vdd}

vsd    sdsrc  0      pwl(0 {vdd} 2n {vdd} 2.1n 0)
vva    vasrc  0      pwl(0 0 8n 0 8.1n {vdd} 8.6n {vdd} 8.7n 0 16n 0 16.1n {vdd} 16.6n {vdd} 16.7n 0)
vst    stsrc  0      pwl(0 0 9.4n 0 9.5n {vdd} 17.4n {vdd} 17.5n 0)
vdn    dnsrc  0      dc 0
xsd    sdsrc  sample_d vddl vss lt_pin_logic
xva    vasrc  valid    vddl vss lt_pin_logic
xst    stsrc  step     vddl vss lt_pin_logic
xdn    dnsrc  done     vddl vss lt_pin_logic

* ----------------------------------------------------------------------------
* Delay cell and its clkc load
* ----------------------------------------------------------------------------
xdut   vdd vss vref valid sample_d done step clkc lt_delay

* stand-in for the comparator's clkc gates: two 2 um tail fingers, four 1 um precharge devices
xlt1   vss    clkc   vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlt2   vss    clkc   vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp1   vddl   clkc   vddl   vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp2   vddl   clkc   vddl   vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp3   vddl   clkc   vddl   vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp4   vddl   clkc   vddl   vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* clkc must rise once after sample_d falls and once after each step edge,
* and stay high until valid rises again. An edge that comes before its step
* gives a negative wait, and clkc low just before a valid pulse means that
* the starter fired before the replica answered; both fail. Every figure
* starts at a failing value and keeps it if its measure fails.
.control
let half    = @v.xvdd.vsrc[dc]/2
let first   = 1
let wait_up = 1
let wait_dn = 1
let high_1  = 0
let high_2  = 0

tran 2p 26n

meas tran first   trig v(sample_d) val=$&half fall=1 targ v(clkc) val=$&half rise=1
meas tran wait_up trig v(step) val=$&half rise=1 targ v(clkc) val=$&half rise=2
meas tran wait_dn trig v(step) val=$&half fall=1 targ v(clkc) val=$&half rise=3
meas tran high_1  find v(clkc) at=15.9n
meas tran high_2  find v(clkc) at=25.9n

let above  = v(clkc) gt half
let points = length(above)
let rises  = above[1,points-1] - above[0,points-2]
let clkc_edges = mean(rises gt 0.5)*length(rises)

let t_first_ns = 1e9*first
let early      = (wait_up lt 0) + (wait_dn lt 0) + (high_1 lt half) + (high_2 lt half)
let t_wait_ns  = 1e9*((wait_up gt wait_dn)*wait_up + (wait_up le wait_dn)*wait_dn) + 1000*(early + abs(clkc_edges - 3))
print t_first_ns
print clkc_edges
print t_wait_ns
.endc

.end
