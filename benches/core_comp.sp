lizard-tick core_comp: drawn comparator, decision at +1 mV and -1 mV into lt_valid
* ============================================================================
* core_comp.sp   comparator decision on the drawn core
* ============================================================================
.include pins.sp

* Two copies, +1 mV and -1 mV, each on its own supply pins. One bench clock
* reaches both clkc pins through the logic pin model and rises at 2 ns.

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
xvddp  vddp   lt_pin_supply volts={vdd}
xvssp  vssp   lt_pin_supply volts=0
xvddn  vddn   lt_pin_supply volts={vdd}
xvssn  vssn   lt_pin_supply volts=0

vclk   clksrc 0      pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0)
xclkp  clksrc clkcp  vddp vssp lt_pin_logic
xclkn  clksrc clkcn  vddn vssn lt_pin_logic

* ----------------------------------------------------------------------------
* Copy at +1 mV (dec must be 1)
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

* valid drives the delay cell's go gate and the controller clock buffer
xgpp   gop    validp vddp   vddp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgnp   gop    validp vssp   vssp sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckp   validp vssp vssp vddp vddp ckp     sky130_fd_sc_hd__buf_2
xdbp   decp   vssp vssp vddp vddp decbufp sky130_fd_sc_hd__buf_2
xdbbp  decbp  vssp vssp vddp vddp decbbufp sky130_fd_sc_hd__buf_2
xldep  decbbufp lt_pin_load
xldcp  ckp     lt_pin_load
xlddp  decbufp lt_pin_load

* ----------------------------------------------------------------------------
* Copy at -1 mV (dec must be 0)
* ----------------------------------------------------------------------------
vinpn  srcpn  0      dc {vdd/2-0.5m}
vinnn  srcnn  0      dc {vdd/2+0.5m}
rinpn  srcpn  inpn   1k
rinnn  srcnn  innn   1k
cinpn  inpn   vssn   1.4p
cinnn  innn   vssn   1.4p

xcmpn  vddn vssn inpn innn clkcn outpn outnn lt_comparator
xvaln  vddn vssn outpn outnn decn decbn validn lt_valid

xgpn   gon    validn vddn   vddn sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgnn   gon    validn vssn   vssn sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckn   validn vssn vssn vddn vddn ckn     sky130_fd_sc_hd__buf_2
xdbn   decn   vssn vssn vddn vddn decbufn sky130_fd_sc_hd__buf_2
xdbbn  decbn  vssn vssn vddn vddn decbbufn sky130_fd_sc_hd__buf_2
xlden  decbbufn lt_pin_load
xldcn  ckn     lt_pin_load
xlddn  decbufn lt_pin_load

* Each latch starts holding the wrong answer, so the decision must move dec.
.ic v(decp)=0 v(decn)={vdd}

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

tran 2p 6n

* decision, clkc to valid
meas tran decide_p trig v(clkcp) val=$&half rise=1 targ v(validp) val=$&half rise=1
meas tran decide_n trig v(clkcn) val=$&half rise=1 targ v(validn) val=$&half rise=1

* sign, read before clkc falls
meas tran dec_hi find v(decbufp) at=5.9n
meas tran dec_lo find v(decbufn) at=5.9n

let sign_errors = (dec_hi lt half) + (dec_lo gt half)
let t_decide_ns = 1e9*((decide_p gt decide_n)*decide_p + (decide_p le decide_n)*decide_n) + 1000*sign_errors
print sign_errors
print t_decide_ns
.endc

.end
