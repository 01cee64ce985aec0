lizard-tick comp_delay: self-timed loop, decision time at +1 mV and -1 mV
* ============================================================================
* comp_delay.sp   comparator decision and bit-cycle timing
* ============================================================================
.include pins.sp

* Two copies of the loop, one at +1 mV and one at -1 mV, each on its own
* supply pins so that one copy's regeneration cannot disturb the other's
* integration. sample_d falls at 2 ns and the loops then run freely. A kit
* flip-flop clocked like the controller toggles step, which the delay cell's
* replica waits for, as the controller's own step register does.

* ----------------------------------------------------------------------------
* Supplies and logic pins
* ----------------------------------------------------------------------------
xvddp  vddp   lt_pin_supply volts={vdd}
xvssp  vssp   lt_pin_supply volts=0
xvddn  vddn   lt_pin_supply volts={vdd}
xvssn  vssn   lt_pin_supply volts=0
xvddl  vddl   lt_pin_supply volts={vdd}
xvssl  vssl   lt_pin_supply volts=0

xvrfp  vrefp  lt_pin_supply volts={vref}
xvrfn  vrefn  lt_pin_supply volts={vref}

vsd    sdsrc  0      pwl(0 {vdd} 2n {vdd} 2.2n 0)
vrb    rbsrc  0      pwl(0 0 2n 0 2.2n {vdd})
vdn    dnsrc  0      dc 0
xsd    sdsrc  sample_d vddl vssl lt_pin_logic
xrb    rbsrc  clear_b  vddl vssl lt_pin_logic
xdn    dnsrc  done     vddl vssl lt_pin_logic

* ----------------------------------------------------------------------------
* Loop at +1 mV (dec must be 1)
* ----------------------------------------------------------------------------
* top plates: 1 kohm and 1.4 pF at VDD/2
vinpp  srcpp  0      dc {vdd/2+0.5m}
vinnp  srcnp  0      dc {vdd/2-0.5m}
rinpp  srcpp  inpp   1k
rinnp  srcnp  innp   1k
cinpp  inpp   vssp   1.4p
cinnp  innp   vssp   1.4p

xcmpp  vddp vssp inpp innp clkcp outpp outnp lt_comparator
xvalp  vddp vssp outpp outnp decp decbp validp lt_valid
xdlyp  vddp vssp vrefp validp sample_d done stepp clkcp lt_delay

* controller inputs: clock through the delay-cell chain of lt_adc, dec through one buffer
xckp1  validp vssp vssp vddp vddp ckp1 sky130_fd_sc_hd__buf_2
xckp2  ckp1   vssp vssp vddp vddp ckp2 sky130_fd_sc_hd__dlygate4sd3_1
xckp3  ckp2   vssp vssp vddp vddp ckp3 sky130_fd_sc_hd__dlygate4sd1_1
xckp4  ckp3   vssp vssp vddp vddp clkp sky130_fd_sc_hd__clkbuf_8
xdbp   decp   vssp vssp vddp vddp decbufp sky130_fd_sc_hd__buf_2
xdbbp  decbp  vssp vssp vddp vddp decbbufp sky130_fd_sc_hd__buf_2
xldcp  clkp    lt_pin_load
xlddp  decbufp lt_pin_load
xldep  decbbufp lt_pin_load

* step register stand-in, reset while sample_d is high
xtgp   clkp tqpb clear_b vssp vssp vddp vddp tqp tqpb sky130_fd_sc_hd__dfrbp_1
xstp   tqp  vssp vssp vddp vddp stepp sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Loop at -1 mV (dec must be 0)
* ----------------------------------------------------------------------------
vinpn  srcpn  0      dc {vdd/2-0.5m}
vinnn  srcnn  0      dc {vdd/2+0.5m}
rinpn  srcpn  inpn   1k
rinnn  srcnn  innn   1k
cinpn  inpn   vssn   1.4p
cinnn  innn   vssn   1.4p

xcmpn  vddn vssn inpn innn clkcn outpn outnn lt_comparator
xvaln  vddn vssn outpn outnn decn decbn validn lt_valid
xdlyn  vddn vssn vrefn validn sample_d done stepn clkcn lt_delay

xckn1  validn vssn vssn vddn vddn ckn1 sky130_fd_sc_hd__buf_2
xckn2  ckn1   vssn vssn vddn vddn ckn2 sky130_fd_sc_hd__dlygate4sd3_1
xckn3  ckn2   vssn vssn vddn vddn ckn3 sky130_fd_sc_hd__dlygate4sd1_1
xckn4  ckn3   vssn vssn vddn vddn clkn sky130_fd_sc_hd__clkbuf_8
xdbn   decn   vssn vssn vddn vddn decbufn sky130_fd_sc_hd__buf_2
xdbbn  decbn  vssn vssn vddn vddn decbbufn sky130_fd_sc_hd__buf_2
xldcn  clkn    lt_pin_load
xlddn  decbufn lt_pin_load
xlden  decbbufn lt_pin_load

* step register stand-in, reset while sample_d is high
xtgn   clkn tqnb clear_b vssn vssn vddn vddn tqn tqnb sky130_fd_sc_hd__dfrbp_1
xstn   tqn  vssn vssn vddn vddn stepn sky130_fd_sc_hd__buf_1

* Each latch starts holding the wrong answer, so the first decision must move
* dec and dec_lead_ns times a real edge.
.ic v(decp)=0 v(decbp)={vdd} v(decn)={vdd} v(decbn)=0

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Every figure starts at a failing value and keeps it if its measure fails.
.control
let half     = @v.xvddp.vsrc[dc]/2
let dec_hi   = 0
let dec_lo   = 1
let decide_p = 1
let decide_n = 1
let clk_p    = 0
let clk_n    = 0
let edge_p   = 1
let edge_n   = 1
let edgeb_p  = 1
let edgeb_n  = 1
let wait_p   = 1

* a 20 ps largest step moved t_decide by 2 ps at ss_cold against 2 ps steps
tran 2p 20n 0 20p

* decision, clkc to valid
meas tran decide_p trig v(clkcp) val=$&half rise=1 targ v(validp) val=$&half rise=1
meas tran decide_n trig v(clkcn) val=$&half rise=1 targ v(validn) val=$&half rise=1

* sign, sampled at the controller clock
meas tran dec_hi find v(decbufp) when v(clkp)=$&half rise=1
meas tran dec_lo find v(decbufn) when v(clkn)=$&half rise=1

* dec and its complement ahead of the controller clock
meas tran clk_p  when v(clkp)=$&half rise=1
meas tran clk_n  when v(clkn)=$&half rise=1
meas tran edge_p when v(decbufp)=$&half cross=last from=0 to=$&clk_p
meas tran edge_n when v(decbufn)=$&half cross=last from=0 to=$&clk_n
meas tran edgeb_p when v(decbbufp)=$&half cross=last from=0 to=$&clk_p
meas tran edgeb_n when v(decbbufn)=$&half cross=last from=0 to=$&clk_n

* bit-cycle delay, valid falling to the next clkc rising
meas tran wait_p trig v(validp) val=$&half fall=1 targ v(clkcp) val=$&half rise=2

let sign_errors = (dec_hi lt half) + (dec_lo gt half)
let lead_p      = clk_p - ((edge_p gt edgeb_p)*edge_p + (edge_p le edgeb_p)*edgeb_p)
let lead_n      = clk_n - ((edge_n gt edgeb_n)*edge_n + (edge_n le edgeb_n)*edgeb_n)
let t_decide_ns = 1e9*((decide_p gt decide_n)*decide_p + (decide_p le decide_n)*decide_n) + 1000*sign_errors
let dec_lead_ns = 1e9*((lead_p lt lead_n)*lead_p + (lead_p ge lead_n)*lead_n)
let t_delay_ns  = 1e9*wait_p
print sign_errors
print t_decide_ns
print dec_lead_ns
print t_delay_ns
.endc

.end
