* track.sp: sampler, drivers and array at a near-Nyquist input, both SAMPLE edges
*
* The controller is stood in for by PWL bit patterns through kit buffers. The
* bits return to the start state 0.5 ns after SAMPLE rises, as the controller's
* reset does, and hold the state of a full-scale code (1023, then 0, then 1023)
* late in each conversion, so each rising SAMPLE edge swings the bottom plates
* from one end of the range to the other.

.include pins.sp

.param fin = 4.84375e6
.param amp = 0.78
.param phase = '1.5707963 - 6.2831853*fin*25n'

* ---------------------------------------------------------------------------
* Supplies and inputs
* ---------------------------------------------------------------------------
xpvdd  vdd   lt_pin_supply volts={vdd}
xpvss  vss   lt_pin_supply volts=0
xpvref vref  lt_pin_supply volts={vref}

vsp srcp 0 sin(0.8 {amp} {fin} 0 0 {phase*57.29578})
vsn srcn 0 sin(0.8 {-amp} {fin} 0 0 {phase*57.29578})
xpinp srcp vinp lt_pin_analog
xpinn srcn vinn lt_pin_analog

vsmp smp_src 0 pwl(0 {vdd} 25n {vdd} 25.2n 0 100n 0 100.2n {vdd} 125n {vdd} 125.2n 0 200n 0 200.2n {vdd} 225n {vdd} 225.2n 0)
xpsmp smp_src sample vdd vss lt_pin_logic

* ---------------------------------------------------------------------------
* Controller stand-in: start state, then the code-1023 / code-0 states
* ---------------------------------------------------------------------------
.param e = 0.2n
vhi hi 0 {vdd}
vlo lo 0 0
* bit 9 is 1 in the start state and in both code states of its own side only
vp9 sp9 0 pwl(0 {vdd} 160n {vdd} {160n+e} 0 200.5n 0 {200.5n+e} {vdd})
vn9 sn9 0 pwl(0 {vdd} 60n {vdd} {60n+e} 0 100.5n 0 {100.5n+e} {vdd} 260n {vdd} {260n+e} 0)
* bits 8..2 and 0: high in the side's code state only
vpx spx 0 pwl(0 0 60n 0 {60n+e} {vdd} 100.5n {vdd} {100.5n+e} 0 260n 0 {260n+e} {vdd})
vnx snx 0 pwl(0 0 160n 0 {160n+e} {vdd} 200.5n {vdd} {200.5n+e} 0)
* bit 1: set in both code states on both sides
vb1 sb1 0 pwl(0 0 60n 0 {60n+e} {vdd} 100.5n {vdd} {100.5n+e} 0 160n 0 {160n+e} {vdd} 200.5n {vdd} {200.5n+e} 0 260n 0 {260n+e} {vdd})
xbp9 sp9 vss vss vdd vdd bp9 sky130_fd_sc_hd__buf_2
xbn9 sn9 vss vss vdd vdd bn9 sky130_fd_sc_hd__buf_2
xbpx spx vss vss vdd vdd bpx sky130_fd_sc_hd__buf_2
xbnx snx vss vss vdd vdd bnx sky130_fd_sc_hd__buf_2
xbb1 sb1 vss vss vdd vdd bb1 sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Circuit
* ---------------------------------------------------------------------------
xs vdd vss vinp vinn sample topp topn
+ botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0
+ botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0
+ vcm drv_en drv_en_b sample_d lt_sampler
xcp topp botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 lt_cdac
xcn topn botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 lt_cdac
xdp vdd vss vref drv_en drv_en_b bp9 bpx bpx bpx bpx bpx bpx bpx bb1 bpx
+ botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 lt_driver
xdn vdd vss vref drv_en drv_en_b bn9 bnx bnx bnx bnx bnx bnx bnx bb1 bnx
+ botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 lt_driver

* the comparator in reset loads the top plates as in the converter
vclkc clkc_src 0 0
xpclk clkc_src clkc vdd vss lt_pin_logic
xcmp vdd vss topn topp clkc outp outn lt_comparator
xld1 outp lt_pin_load
xld2 outn lt_pin_load

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
.tran 20p 300n
.meas tran topp_min min v(topp) from=90n to=300n
.meas tran topn_min min v(topn) from=90n to=300n
.meas tran topp_max max v(topp) from=90n to=300n
.meas tran topn_max max v(topn) from=90n to=300n
.meas tran top_min_v param='min(topp_min, topn_min)'
.meas tran top_max_v param='max(topp_max, topn_max)'

* a device conducts once its gate is 0.3 V past the off rail; vdd bounds the
* input-gate PMOS source, which makes the test stricter
.meas tran overlap_s integ par('((v(xs.tg_on) > 0.3) + (v(xs.tg_on_b) < vdd - 0.3) > 0.5) * ((v(xdp.x9.gn) > 0.3) + (v(xdp.x9.gp) < vref - 0.3) + (v(xdn.x9.gn) > 0.3) + (v(xdn.x9.gp) < vref - 0.3) + (v(xdp.x1.gn) > 0.3) + (v(xdp.x1.gp) < vref - 0.3) + (v(xdn.x1.gn) > 0.3) + (v(xdn.x1.gp) < vref - 0.3) > 0.5)') from=1n to=300n
.meas tran overlap_ns param='overlap_s * 1e9'
.end
