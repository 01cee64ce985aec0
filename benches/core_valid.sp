lizard-tick core_valid: drawn valid detector, valid and dec after a comparator edge
* ============================================================================
* core_valid.sp   valid and dec delay on the drawn core
* ============================================================================
.include pins.sp

* Each comparator output falls in turn from its precharged high level, with
* a 100 ps edge through 1 kohm, and rises again 2 ns later. outn falling
* sets dec and clears decb, outp falling does the opposite.

* ----------------------------------------------------------------------------
* Supplies and comparator outputs
* ----------------------------------------------------------------------------
xvdd   vdd    lt_pin_supply volts={vdd}
xvss   vss    lt_pin_supply volts=0

vsrcn  srcn   0      pwl(0 {vdd} 1n {vdd} 1.1n 0 3n 0 3.1n {vdd})
vsrcp  srcp   0      pwl(0 {vdd} 5n {vdd} 5.1n 0 7n 0 7.1n {vdd})
rsrcn  srcn   outn   1k
rsrcp  srcp   outp   1k

xval   vdd vss outp outn dec decb valid lt_valid

* valid drives the delay cell's go gate, its latch clock (a gate of the
* same total width stands in) and the controller clock buffer
xgp    go     valid  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn    go     valid  vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp    lk     valid  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1
xln    lk     valid  vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xck    valid  vss vss vdd vdd ck      sky130_fd_sc_hd__buf_2
xdb    dec    vss vss vdd vdd decbuf  sky130_fd_sc_hd__buf_2
xdbb   decb   vss vss vdd vdd decbbuf sky130_fd_sc_hd__buf_2
xldc   ck      lt_pin_load
xldd   decbuf  lt_pin_load
xlde   decbbuf lt_pin_load

* The latch starts cleared, so the first edge must move dec.
.ic v(dec)=0 v(decb)={vdd}

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Every figure starts at a failing value and keeps it if its measure fails.
.control
let half    = @v.xvdd.vsrc[dc]/2
let valid_n = 1
let valid_p = 1
let dec_n   = 1
let dec_p   = 1
let decb_n  = 1
let decb_p  = 1
let reset_n = 1
let reset_p = 1
let buf_n   = 1

tran 2p 9n

meas tran valid_n trig v(outn) val=$&half fall=1 targ v(valid) val=$&half rise=1
meas tran dec_n   trig v(outn) val=$&half fall=1 targ v(dec)   val=$&half rise=1
meas tran reset_n trig v(outn) val=$&half rise=1 targ v(valid) val=$&half fall=1
meas tran valid_p trig v(outp) val=$&half fall=1 targ v(valid) val=$&half rise=2
meas tran dec_p   trig v(outp) val=$&half fall=1 targ v(dec)   val=$&half fall=1
meas tran decb_n  trig v(outn) val=$&half fall=1 targ v(decb)  val=$&half fall=1
meas tran decb_p  trig v(outp) val=$&half fall=1 targ v(decb)  val=$&half rise=1
meas tran reset_p trig v(outp) val=$&half rise=1 targ v(valid) val=$&half fall=2
meas tran buf_n   trig v(dec)  val=$&half rise=1 targ v(decbuf) val=$&half rise=1

let last_n     = (dec_n gt decb_n)*dec_n + (dec_n le decb_n)*decb_n
let last_p     = (dec_p gt decb_p)*dec_p + (dec_p le decb_p)*decb_p
let lag_n      = last_n - valid_n
let lag_p      = last_p - valid_p
let t_valid_ns = 1e9*((valid_n gt valid_p)*valid_n + (valid_n le valid_p)*valid_p)
let t_dec_ns   = 1e9*((last_n gt last_p)*last_n + (last_n le last_p)*last_p)
let t_reset_ns = 1e9*((reset_n gt reset_p)*reset_n + (reset_n le reset_p)*reset_p)
let dec_lag_ns = 1e9*((lag_n gt lag_p)*lag_n + (lag_n le lag_p)*lag_p)
let t_buf_ns   = 1e9*buf_n
print t_valid_ns
print t_dec_ns
print t_reset_ns
print dec_lag_ns
print t_buf_ns
.endc

.end
