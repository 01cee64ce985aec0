* ============================================================================
* lt_comparator.sp   StrongARM latch comparator, NMOS LVT input pair
* ============================================================================
.subckt lt_comparator vdd vss inp inn clkc outp outn

* tail
xtla   tail   clkc   vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58    $ two fingers, sets the integration current
xtlb   tail   clkc   vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58

* input pair
* Four equal fingers a side for the common-centroid layout. The inp side
* discharges intp, so inp above inn makes outn fall.
xinpa  intp   inp    tail   vss    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58    $ LVT for overdrive at VDD/2, 4 um a side for noise
xinpb  intp   inp    tail   vss    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xinpc  intp   inp    tail   vss    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xinpd  intp   inp    tail   vss    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xinna  intn   inn    tail   vss    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xinnb  intn   inn    tail   vss    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xinnc  intn   inn    tail   vss    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xinnd  intn   inn    tail   vss    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58

* cross-coupled latch
xlnn   outn   outp   intp   vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xlnp   outp   outn   intn   vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xlpn   outn   outp   vdd    vdd    sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58    $ regeneration speed, also sets dec lead
xlpp   outp   outn   vdd    vdd    sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58

* precharge
* The inner nodes are reset too, so no decision leaves charge for the next
* one and the kickback of both sides starts from the same state.
xpon   outn   clkc   vdd    vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xpop   outp   clkc   vdd    vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xpin   intp   clkc   vdd    vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xpip   intn   clkc   vdd    vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
.ends lt_comparator
