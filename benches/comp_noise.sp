lizard-tick comp_noise: comparator input-referred noise, an estimate from .noise
* ============================================================================
* comp_noise.sp   comparator input-referred noise estimate
* ============================================================================
.include pins.sp

* ngspice has no periodic noise analysis and its devices make no noise in a
* transient, so the figure is an estimate. The input-referred noise density
* is taken by .noise at a fixed integration-phase operating point and is
* integrated from 1 kHz to 1/(2 t_int), the noise bandwidth of an integrator
* that runs for t_int.
*
* Operating point: clkc is held high and the bench holds both outputs at vdd
* through zero-volt sources. The cross-coupled PMOS are then off and cannot
* regenerate, the latch NMOS carry the input-pair currents as cascodes, and
* the figure is the difference of the two output currents, which is the
* current that a real decision integrates on the output nodes. A comparator
* left free at this point would sit metastable and its noise would mean
* nothing.
*
* t_int is measured in the same run on a second copy of the loop, which is
* clocked by its own delay cell at 1 mV: from clkc at mid-rail until the
* first output has fallen 0.45 V, about one PMOS threshold, which is where
* the latch starts to regenerate.

* ----------------------------------------------------------------------------
* Noise copy
* ----------------------------------------------------------------------------
xvdda  vdda   lt_pin_supply volts={vdd}
xvssa  vssa   lt_pin_supply volts=0
vclk   clksrc 0      dc {vdd}
xclk   clksrc clkh   vdda vssa lt_pin_logic

vcm    cm     0      dc {vdd/2}
vdiff  inpa   cm     dc 0 ac 1
xcmpa  vdda vssa inpa cm clkh outpa outna lt_comparator

* outputs held at vdd, their current difference as a voltage (1 mV per uA)
vholdp vdda   outpa  dc 0
vholdn vdda   outna  dc 0
bdiff  idiff  0      v = 1k*(i(vholdp) - i(vholdn))

* ----------------------------------------------------------------------------
* Timing copy
* ----------------------------------------------------------------------------
xvddb  vddb   lt_pin_supply volts={vdd}
xvssb  vssb   lt_pin_supply volts=0
xvrfb  vrefb  lt_pin_supply volts={vref}
vsd    sdsrc  0      pwl(0 {vdd} 2n {vdd} 2.2n 0)
vdn    dnsrc  0      dc 0
xsd    sdsrc  sample_d vddb vssb lt_pin_logic
xdn    dnsrc  done     vddb vssb lt_pin_logic
vst    stsrc  0      dc 0
xst    stsrc  step     vddb vssb lt_pin_logic

vinpb  srcp   0      dc {vdd/2+0.5m}
vinnb  srcn   0      dc {vdd/2-0.5m}
rinpb  srcp   inpb   1k
rinnb  srcn   innb   1k
cinpb  inpb   vssb   1.4p
cinnb  innb   vssb   1.4p

xcmpb  vddb vssb inpb innb clkcb outpb outnb lt_comparator
xvalb  vddb vssb outpb outnb decb decbb validb lt_valid
xdlyb  vddb vssb vrefb validb sample_d done step clkcb lt_delay
xdbb   decb   vssb vssb vddb vddb decbufb sky130_fd_sc_hd__buf_2
xdbbb  decbb  vssb vssb vddb vddb decbbufb sky130_fd_sc_hd__buf_2
xvbb   validb vssb vssb vddb vddb vbufb   sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Every figure starts at a failing value and keeps it if its measure fails.
.control
let half  = @v.xvddb.vsrc[dc]/2
let droop = @v.xvddb.vsrc[dc] - 0.45
let t_clk = 0
let t_end = 1

tran 2p 12n
meas tran t_clk when v(clkcb)=$&half rise=1
let outmin = (v(outpb) lt v(outnb))*v(outpb) + (v(outpb) ge v(outnb))*v(outnb)
meas tran t_end when outmin=$&droop fall=1
let t_int_ps = 1e12*(t_end - t_clk)
let f_max    = 1/(2*(t_end - t_clk))
print t_int_ps

noise v(idiff) vdiff dec 20 1k $&f_max
setplot noise2
let vn_estimate_mv = 1e3*inoise_total
print vn_estimate_mv
.endc

.end
