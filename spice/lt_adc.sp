* ============================================================================
* lt_adc.sp   lizard-tick top level
* ============================================================================
* The controller runs in d_cosim. Its clock-to-DAC delay and output edges come
* from the synthesised netlist timed at the Liberty corner that sc_corner
* names (build/rtl/lt_sar_timing.sp, made by make rtl). dac_bridge ramps run
* 0 to 100 %, so the Liberty 20 to 80 % transitions are divided by 0.6. dout
* and late then change with the DAC, ahead of their own slower paths, which
* only moves the point where a bench may read them.

.include $ROOT/build/rtl/lt_sar_timing.sp

.subckt lt_adc vdd vss vref vinp vinn sample rst_n dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done late

* ---------------------------------------------------------------------------
* Analog core
* ---------------------------------------------------------------------------
xsamp vdd vss vinp vinn sample topp topn
+ botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0
+ botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0
+ vcm drv_en drv_en_b sample_d lt_sampler

xcdp topp botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 lt_cdac
xcdn topn botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 lt_cdac

xdrp vdd vss vref drv_en drv_en_b bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 lt_driver
xdrn vdd vss vref drv_en drv_en_b bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 lt_driver

* top_n on the positive input: dec = 1 when VINP - VINN is above the threshold
xcmp  vdd vss topn topp clkc outp outn lt_comparator
xval  vdd vss outp outn dec decb valid lt_valid
xdly  vdd vss vref valid sample_d done_a step_a clkc lt_delay

* ---------------------------------------------------------------------------
* Controller inputs
* ---------------------------------------------------------------------------
* valid reaches the controller clock through kit delay cells and dec through
* one buffer, so dec settles ahead of the clock edge by more than the
* controller's dec setup at every Liberty corner. The chain is sized on the
* cells' extracted layout, and every stage in it adds to each bit cycle. The
* last clock stage is the clkbuf_8 that the timing script assumes at the
* register clocks.
xbv1  valid vss vss vdd vdd vck1 sky130_fd_sc_hd__buf_2
xbv2  vck1  vss vss vdd vdd vck2 sky130_fd_sc_hd__dlygate4sd3_1
xbv3  vck2  vss vss vdd vdd vck3 sky130_fd_sc_hd__dlygate4sd1_1
xbv4  vck3  vss vss vdd vdd vck  sky130_fd_sc_hd__clkbuf_8
xbd   dec   vss vss vdd vdd vdec  sky130_fd_sc_hd__buf_2
xbdb  decb  vss vss vdd vdd vdecb sky130_fd_sc_hd__buf_2
xbs   sample vss vss vdd vdd vsmp sky130_fd_sc_hd__buf_2
xbr   rst_n vss vss vdd vdd vrst sky130_fd_sc_hd__buf_2

aib [vrst vsmp vck] [d_rst d_smp d_ck] lt_in_bridge
.model lt_in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* dec reaches the controller late by its setup time at the Liberty corner, so
* a decision that misses the setup window is registered wrong, as in silicon
aid [vdec vdecb] [d_dec d_decb] lt_dec_bridge
.model lt_dec_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay={sc_corner == 0 ? dec_setup_0 : sc_corner == 1 ? dec_setup_1 : sc_corner == 2 ? dec_setup_2 : dec_setup_3}
+ fall_delay={sc_corner == 0 ? dec_setup_0 : sc_corner == 1 ? dec_setup_1 : sc_corner == 2 ? dec_setup_2 : dec_setup_3}

* ---------------------------------------------------------------------------
* Controller
* ---------------------------------------------------------------------------
* outputs in vlnggen's port order: step, then late, done, dout, dac_n, dac_p
asar [d_rst d_smp d_dec d_decb d_ck]
+ [d_step d_late d_done d_o9 d_o8 d_o7 d_o6 d_o5 d_o4 d_o3 d_o2 d_o1 d_o0
+  d_n9 d_n8 d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0
+  d_p9 d_p8 d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0] lt_sar_model
.model lt_sar_model d_cosim simulation="$ROOT/build/rtl/lt_sar_cosim.so"
+ delay={sc_corner == 0 ? sar_dac_delay_0 : sc_corner == 1 ? sar_dac_delay_1 : sc_corner == 2 ? sar_dac_delay_2 : sar_dac_delay_3}

aob [d_late d_done d_o9 d_o8 d_o7 d_o6 d_o5 d_o4 d_o3 d_o2 d_o1 d_o0]
+ [late done_o dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] lt_out_bridge
.model lt_out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise={(sc_corner == 0 ? sar_trans_0 : sc_corner == 1 ? sar_trans_1 : sc_corner == 2 ? sar_trans_2 : sar_trans_3) / 0.6}
+ t_fall={(sc_corner == 0 ? sar_trans_0 : sc_corner == 1 ? sar_trans_1 : sc_corner == 2 ? sar_trans_2 : sar_trans_3) / 0.6}

aod [d_step d_n9 d_n8 d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0
+  d_p9 d_p8 d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0]
+ [step_o cn9 cn8 cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0
+  cp9 cp8 cp7 cp6 cp5 cp4 cp3 cp2 cp1 cp0] lt_dac_bridge
.model lt_dac_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise={(sc_corner == 0 ? sar_dac_trans_0 : sc_corner == 1 ? sar_dac_trans_1 : sc_corner == 2 ? sar_dac_trans_2 : sar_dac_trans_3) / 0.6}
+ t_fall={(sc_corner == 0 ? sar_dac_trans_0 : sc_corner == 1 ? sar_dac_trans_1 : sc_corner == 2 ? sar_dac_trans_2 : sar_dac_trans_3) / 0.6}

* ---------------------------------------------------------------------------
* Controller outputs: a kit buffer on each, so the drivers see a real edge
* ---------------------------------------------------------------------------
xbdn  done_o vss vss vdd vdd done_a sky130_fd_sc_hd__buf_2
xbdo  done_o vss vss vdd vdd done   sky130_fd_sc_hd__buf_2
xbst  step_o vss vss vdd vdd step_a sky130_fd_sc_hd__buf_1
xbp9  cp9 vss vss vdd vdd bp9 sky130_fd_sc_hd__buf_1
xbp8  cp8 vss vss vdd vdd bp8 sky130_fd_sc_hd__buf_1
xbp7  cp7 vss vss vdd vdd bp7 sky130_fd_sc_hd__buf_1
xbp6  cp6 vss vss vdd vdd bp6 sky130_fd_sc_hd__buf_1
xbp5  cp5 vss vss vdd vdd bp5 sky130_fd_sc_hd__buf_1
xbp4  cp4 vss vss vdd vdd bp4 sky130_fd_sc_hd__buf_1
xbp3  cp3 vss vss vdd vdd bp3 sky130_fd_sc_hd__buf_1
xbp2  cp2 vss vss vdd vdd bp2 sky130_fd_sc_hd__buf_1
xbp1  cp1 vss vss vdd vdd bp1 sky130_fd_sc_hd__buf_1
xbp0  cp0 vss vss vdd vdd bp0 sky130_fd_sc_hd__buf_1
xbn9  cn9 vss vss vdd vdd bn9 sky130_fd_sc_hd__buf_1
xbn8  cn8 vss vss vdd vdd bn8 sky130_fd_sc_hd__buf_1
xbn7  cn7 vss vss vdd vdd bn7 sky130_fd_sc_hd__buf_1
xbn6  cn6 vss vss vdd vdd bn6 sky130_fd_sc_hd__buf_1
xbn5  cn5 vss vss vdd vdd bn5 sky130_fd_sc_hd__buf_1
xbn4  cn4 vss vss vdd vdd bn4 sky130_fd_sc_hd__buf_1
xbn3  cn3 vss vss vdd vdd bn3 sky130_fd_sc_hd__buf_1
xbn2  cn2 vss vss vdd vdd bn2 sky130_fd_sc_hd__buf_1
xbn1  cn1 vss vss vdd vdd bn1 sky130_fd_sc_hd__buf_1
xbn0  cn0 vss vss vdd vdd bn0 sky130_fd_sc_hd__buf_1
.ends lt_adc
