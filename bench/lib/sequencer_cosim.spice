* ============================================================================
* sequencer_cosim.spice   Sequencer co-simulated in Icarus through d_cosim
* ============================================================================

.subckt lt_sequencer_cosim clk en rst_n recal cal_bypass keep cmp
+ ana_en rst_int trk sel_mid az swp lat_en
+ trim4 trim3 trim2 trim1 trim0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ valid done vddd vss

* Input thresholds
ain [%vd(clk vss) %vd(en vss) %vd(rst_n vss) %vd(recal vss) %vd(cal_bypass vss) %vd(keep vss) %vd(cmp vss)]
+ [d_clk d_en d_rst_n d_recal d_cal_bypass d_keep d_cmp] lt_sequencer_in
.model lt_sequencer_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n

* Sequencer in Icarus
* The image is built by make into build/sequencer. Keep sim_args on the line
* of simulation="ivlng", because signoff links the image into its run folder
* only from there.
alogic [d_clk d_en d_rst_n d_recal d_cal_bypass d_keep d_cmp]
+ [d_ana_en d_rst_int d_trk d_sel_mid d_az d_swp d_lat_en d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_valid d_done] lt_sequencer_rtl
.model lt_sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/lt_sequencer_cosim.vvp"]
+ delay=0.2n

* Output drivers
aout [d_ana_en d_rst_int d_trk d_sel_mid d_az d_swp d_lat_en d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_valid d_done]
+ [%vd(ana_en vss) %vd(rst_int vss) %vd(trk vss) %vd(sel_mid vss) %vd(az vss) %vd(swp vss) %vd(lat_en vss)
+ %vd(trim4 vss) %vd(trim3 vss) %vd(trim2 vss) %vd(trim1 vss) %vd(trim0 vss)
+ %vd(dout7 vss) %vd(dout6 vss) %vd(dout5 vss) %vd(dout4 vss) %vd(dout3 vss) %vd(dout2 vss) %vd(dout1 vss)
+ %vd(dout0 vss) %vd(valid vss) %vd(done vss)] lt_sequencer_out
.model lt_sequencer_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.3n t_fall=0.3n

.ends lt_sequencer_cosim
