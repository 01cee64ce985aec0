lizard-tick startup: delay-cell bias after a 10 us supply ramp
* ============================================================================
* startup.sp   delay-cell bias start-up from a supply ramp
* ============================================================================
.include pins.sp

* The delay cell has its own supply pin, so the pin current is the cell's
* own. sample_d is held high, go stays low and no stage switches, so that
* current is the bias branches' alone (the stages draw none while idle).

* ----------------------------------------------------------------------------
* Supplies and logic pins
* ----------------------------------------------------------------------------
* Every pin source is ramped from 0 to its value over 10 us in the control
* block below. The board RC of the pin model (10 ohm, 100 nF) still lags the
* ramp, so the pin reaches its final value only about 1 us later.
xvddd  vddd   lt_pin_supply volts={vdd}
xvddl  vddl   lt_pin_supply volts={vdd}
xvss   vss    lt_pin_supply volts=0

vsd    sdsrc  0      pwl(0 0 10u {vdd})
vdn    dnsrc  0      dc 0
xsd    sdsrc  sample_d vddl vss lt_pin_logic
xdn    dnsrc  done     vddl vss lt_pin_logic

* ----------------------------------------------------------------------------
* Delay cell and its loads
* ----------------------------------------------------------------------------
xdut   vddd vss valid sample_d done clkc        lt_delay
xcmp   vddl vss inp inn clkc outp outn          lt_comparator
xval   vddl vss outp outn dec valid             lt_valid
xdbuf  dec   vss vss vddl vddl decbuf sky130_fd_sc_hd__buf_2
xvbuf  valid vss vss vddl vddl vbuf   sky130_fd_sc_hd__buf_2

* top plates at mid-supply
rtop1  vddl   inp    100k
rtop2  inp    vss    100k
rbot1  vddl   inn    100k
rbot2  inn    vss    100k
cinp   inp    vss    1.4p
cinn   inn    vss    1.4p

* ----------------------------------------------------------------------------
* Ramp and measurement
* ----------------------------------------------------------------------------
* The final current is the mean of the last 1 us, 5 us after the ramp ends.
* t_settle_ns is the last time the current leaves a band of 10 % around it,
* counted from the end of the ramp. It starts at a failing value and keeps
* it if the measure fails.
.control
let vfinal = @v.xvddd.vsrc[dc]
alter @v.xvddd.vsrc[pwl] = [ 0 0 10u $&vfinal ]
alter @v.xvddl.vsrc[pwl] = [ 0 0 10u $&vfinal ]
let t_out = 1

tran 5n 16u

let ibias = i(v.xvddd.vamm)
meas tran i_final avg ibias from=15u to=16u
let band = abs(ibias/i_final - 1)
meas tran t_out when band=0.1 cross=last

let t_settle_ns = 1e9*(t_out - 10u)
let i_bias_ua   = 1e6*i_final
print t_settle_ns
print i_bias_ua
.endc

.end
