* ============================================================================
* lt_sampler.sp   bottom-plate sampler, top-plate switches and phases
* ============================================================================

* ---------------------------------------------------------------------------
* Transmission gate
* ---------------------------------------------------------------------------
* NMOS LVT at minimum length, PMOS LVT at its 0.35 um minimum
.subckt lt_sampler_tg a b on on_b vdd vss wn=1 wp=4
xn a on   b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp a on_b b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends lt_sampler_tg

* ---------------------------------------------------------------------------
* Logic gates of the phase generator
* ---------------------------------------------------------------------------
.subckt lt_sampler_inv a y vdd vss wn=0.42 wp=0.84
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends lt_sampler_inv

.subckt lt_sampler_nor2 a b y vdd vss wn=0.42 wp=1.68
xpa m  a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y  b m   vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna y  a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y  b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends lt_sampler_nor2

.subckt lt_sampler_nand2 a b y vdd vss
xpa y  a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y  b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna y  a m   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb m  b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends lt_sampler_nand2

* ---------------------------------------------------------------------------
* Sampler
* ---------------------------------------------------------------------------
.subckt lt_sampler vdd vss vinp vinn sample topp topn botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 vcm drv_en drv_en_b sample_d

* phases: falling SAMPLE opens the top switches (the sampling instant), then
* the input gates, then enables the drivers, then releases the loop; rising
* SAMPLE runs the same steps backwards
xis   sample  sample_b vdd vss lt_sampler_inv wn=0.84 wp=2
xisd1 sample  sd1      vdd vss lt_sampler_inv
xisd2 sd1     sdel     vdd vss lt_sampler_inv
xsd   sample_b drv_en sample_d vdd vss lt_sampler_nand2
* the drivers wait for tg_on, the last input-gate edge
xden  sdel    tg_on    drv_en_i vdd vss lt_sampler_nor2
* xtop's pull-down starts the sampling edge, so it is sized for the top-switch
* gate chain; its slow pull-up only closes the switches again
xtop  sample_b drv_en  top_i   vdd vss lt_sampler_nor2 wn=2 wp=3.36

* driver enables, two inverters each so they switch together
xde1  drv_en_i den1    vdd vss lt_sampler_inv wn=0.84 wp=1.68
xde2  den1     drv_en  vdd vss lt_sampler_inv wn=2    wp=4
xdb1  drv_en_i drv_en_b vdd vss lt_sampler_inv wn=2   wp=4

* top-plate switch gates; the PMOS gate sees one stage less, so it is made
* slower to keep the two edges within a few tens of ps. top_on falls in about
* 40 ps at ss_cold, because the NMOS opens while its gate is still about
* 0.7 V above mid-rail, and a slower edge samples earlier than the reference
* instant by that much more.
xtn1  top_i   tn1      vdd vss lt_sampler_inv wn=2    wp=8
xtn2  tn1     top_on   vdd vss lt_sampler_inv wn=24   wp=24
xtp1  top_i   top_on_b vdd vss lt_sampler_inv wn=4    wp=12

* input gate delay and drive: tg_on crosses mid-rail 0.3 to 0.5 ns after top_on
xgd1  top_on  gd1      vdd vss lt_sampler_inv wn=0.42 wp=0.84
xgd2  gd1     gd2      vdd vss lt_sampler_inv wn=3    wp=6
xgn   gd2     tg_on_b  vdd vss lt_sampler_inv wn=10   wp=20
xgp   tg_on_b tg_on    vdd vss lt_sampler_inv wn=12   wp=24

* input gates, scaled with the capacitor they charge (60 um NMOS and 120 um
* PMOS a side in all); the LSB gates stop at minimum width. At ss_cold the NMOS
* alone carries mid-range inputs, where the PMOS is nearly off, and the PMOS
* alone carries the top 0.5 V, so the NMOS is three times and the PMOS 1.5
* times the first cut. The tracking lag then moves by 0.06 ns over the range.
xip9 vinp botp9 tg_on tg_on_b vdd vss lt_sampler_tg wn=30   wp=60
xip8 vinp botp8 tg_on tg_on_b vdd vss lt_sampler_tg wn=15   wp=30
xip7 vinp botp7 tg_on tg_on_b vdd vss lt_sampler_tg wn=7.5  wp=15
xip6 vinp botp6 tg_on tg_on_b vdd vss lt_sampler_tg wn=3.75 wp=7.5
xip5 vinp botp5 tg_on tg_on_b vdd vss lt_sampler_tg wn=1.88 wp=3.75
xip4 vinp botp4 tg_on tg_on_b vdd vss lt_sampler_tg wn=0.94 wp=1.88
xip3 vinp botp3 tg_on tg_on_b vdd vss lt_sampler_tg wn=0.47 wp=0.94
xip2 vinp botp2 tg_on tg_on_b vdd vss lt_sampler_tg wn=0.42 wp=0.47
xip1 vinp botp1 tg_on tg_on_b vdd vss lt_sampler_tg wn=0.42 wp=0.42
xip0 vinp botp0 tg_on tg_on_b vdd vss lt_sampler_tg wn=0.42 wp=0.42
xin9 vinn botn9 tg_on tg_on_b vdd vss lt_sampler_tg wn=30   wp=60
xin8 vinn botn8 tg_on tg_on_b vdd vss lt_sampler_tg wn=15   wp=30
xin7 vinn botn7 tg_on tg_on_b vdd vss lt_sampler_tg wn=7.5  wp=15
xin6 vinn botn6 tg_on tg_on_b vdd vss lt_sampler_tg wn=3.75 wp=7.5
xin5 vinn botn5 tg_on tg_on_b vdd vss lt_sampler_tg wn=1.88 wp=3.75
xin4 vinn botn4 tg_on tg_on_b vdd vss lt_sampler_tg wn=0.94 wp=1.88
xin3 vinn botn3 tg_on tg_on_b vdd vss lt_sampler_tg wn=0.47 wp=0.94
xin2 vinn botn2 tg_on tg_on_b vdd vss lt_sampler_tg wn=0.42 wp=0.47
xin1 vinn botn1 tg_on tg_on_b vdd vss lt_sampler_tg wn=0.42 wp=0.42
xin0 vinn botn0 tg_on tg_on_b vdd vss lt_sampler_tg wn=0.42 wp=0.42

* top-plate switches: both plates to vcm and a short between them, which
* carries the differential tracking current. At vcm and ss_cold the LVT NMOS
* has about 0.1 V of overdrive after body effect and the PMOS is nearly off,
* so the short is a wide NMOS (about 60 ohm, 0.06 ns on the array at cap
* high) and every PMOS stays small. Its junctions and the dummies below bring
* the top-plate gain from 0.97 to 0.87 at tt.
xtsp topp vcm  top_on top_on_b vdd vss lt_sampler_tg wn=8  wp=8
xtsn topn vcm  top_on top_on_b vdd vss lt_sampler_tg wn=8  wp=8
xtss topp topn top_on top_on_b vdd vss lt_sampler_tg wn=96 wp=16

* half-size dummies on top_on_b take back the charge that the top-switch NMOS
* release as top_on falls. Without them both plates drop by about 60 mV at the
* sampling edge, and the input gates, whose resistance differs between the two
* inputs, pass that step to the pins as up to 12 mV of differential just at
* the reference instant.
xdmp topp top_on_b topp vss sky130_fd_pr__nfet_01v8_lvt w=52 l=0.15 ad=15.08 as=15.08 pd=104.58 ps=104.58
xdmn topn top_on_b topn vss sky130_fd_pr__nfet_01v8_lvt w=52 l=0.15 ad=15.08 as=15.08 pd=104.58 ps=104.58

* vcm = vdd/2: two 200 kohm high-resistance poly strings and 9 pF of MIM
xrv1 vdd  rv1 vss sky130_fd_pr__res_high_po w=0.35 l=46
xrv2 rv1  rv2 vss sky130_fd_pr__res_high_po w=0.35 l=46
xrv3 rv2  rv3 vss sky130_fd_pr__res_high_po w=0.35 l=46
xrv4 rv3  vcm vss sky130_fd_pr__res_high_po w=0.35 l=46
xrv5 vcm  rv5 vss sky130_fd_pr__res_high_po w=0.35 l=46
xrv6 rv5  rv6 vss sky130_fd_pr__res_high_po w=0.35 l=46
xrv7 rv6  rv7 vss sky130_fd_pr__res_high_po w=0.35 l=46
xrv8 rv7  vss vss sky130_fd_pr__res_high_po w=0.35 l=46
xcv0 vcm  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv1 vcm  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv2 vcm  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv3 vcm  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv4 vcm  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wiring: top plates run to the comparator, input nets span the array
cw_topp  topp    vss 20f
cw_topn  topn    vss 20f
cw_vinp  vinp    vss 30f
cw_vinn  vinn    vss 30f
cw_tgon  tg_on   vss 25f
cw_tgonb tg_on_b vss 25f
cw_ton   top_on  vss 10f
cw_tonb  top_on_b vss 10f
cw_den   drv_en  vss 15f
cw_denb  drv_en_b vss 15f
.ends lt_sampler
