* ============================================================================
* lt_valid.sp   comparator valid detector and decision latch
* ============================================================================
.subckt lt_valid vdd vss outp outn dec decb valid

* ----------------------------------------------------------------------------
* valid = NAND(outp, outn)
* ----------------------------------------------------------------------------
xvpa   valid  outp   vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58    $ fast rise starts the controller clock
xvpb   valid  outn   vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xvna   valid  outp   vmid   vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xvnb   vmid   outn   vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58

* matched dummy
* The same gate with its inputs swapped, so outp and outn each see one upper
* and one lower stack position.
xdpa   dummy  outn   vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xdpb   dummy  outp   vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xdna   dummy  outn   dmid   vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xdnb   dmid   outp   vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Latch buffers
* ----------------------------------------------------------------------------
* The latch NANDs load their inputs differently with each stored state, which
* pulls a 1 mV decision toward the previous one. Each comparator output
* therefore drives only an inverter here, whose load does not depend on dec.
xbp1   outpb  outp   vdd    vdd    sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58    $ trips high, ahead of valid
xbn1   outpb  outp   vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xbp2   resetb outpb  vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
xbn2   resetb outpb  vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58    $ fast fall into the latch

xbp3   outnb  outn   vdd    vdd    sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
xbn3   outnb  outn   vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xbp4   setb   outnb  vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
xbn4   setb   outnb  vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Decision latch
* ----------------------------------------------------------------------------
* NAND SR latch, set by outn falling and reset by outp falling
xspa   dec    setb   vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58    $ set edge, one gate
xspb   dec    decb   vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ holding only
xsna   dec    decb   smid   vss    sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
xsnb   smid   setb   vss    vss    sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58

xrpa   decb   resetb vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xrpb   decb   dec    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xrna   decb   dec    rmid   vss    sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
xrnb   rmid   resetb vss    vss    sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
.ends lt_valid
