* midscale.sp   Mid-scale conversion after a CAL_BYPASS wake-up from power-down
* ============================================================================
* The transient starts from the operating point with EN low, which is the
* state that power-down leaves. CAL_BYPASS skips the search, so the ramp
* follows the 96-cycle wake phase at the nominal code 12. The run stops 10 ns
* after the DONE pulse of the one conversion at 0.6 V. blocks.py reads the
* record on the simulator's own time points.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lt_top.spice
.include $ROOT/spice/lt_integrator.spice
.include $ROOT/bench/lib/bench_bias.spice
.include $ROOT/bench/lib/bench_sources.spice
.include $ROOT/bench/lib/sequencer_cosim.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
vin   vin_s 0 0.6
rin   vin_s vin 10k

* ----------------------------------------------------------------------------
* Clock and control pins
* ----------------------------------------------------------------------------
ven   en_s   0 pwl(0 0 0.5u 0 0.5005u {vddd})
ren   en_s   en 50
vrst  rstn_s 0 pwl(0 0 0.3u 0 0.3005u {vddd})
rrst  rstn_s rst_n 50
vbyp  byp_s  0 {vddd}
rbyp  byp_s  cal_bypass 50
vkeep keep   0 0
vrec  recal  0 0

* ----------------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------------
xtop vin vmid vlo vrefp vrefn ibias clk
+ ana_en rst_int trk sel_mid az swp lat_en trim4 trim3 trim2 trim1 trim0
+ cmp vdda vddd 0 lt_top

xseq clk en rst_n recal cal_bypass keep cmp ana_en rst_int trk sel_mid az swp lat_en
+ trim4 trim3 trim2 trim1 trim0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ valid done vddd 0 lt_sequencer_cosim

* Output pins loaded as by the PMIC's inputs
cl0 dout0 0 10f
cl1 dout1 0 10f
cl2 dout2 0 10f
cl3 dout3 0 10f
cl4 dout4 0 10f
cl5 dout5 0 10f
cl6 dout6 0 10f
cl7 dout7 0 10f
cl8 valid 0 10f
cl9 done  0 10f

* ----------------------------------------------------------------------------
* Stop flag, 10 ns after DONE rises
* ----------------------------------------------------------------------------
adone [done] [done_d] bench_adc
astop done_d stop_d bench_delay
aflag [stop_d] [halt] bench_dac
.model bench_adc adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n
.model bench_delay d_buffer rise_delay=10n fall_delay=10n
.model bench_dac dac_bridge out_low=0 out_high=1 t_rise=0.5n t_fall=0.5n

* A bypass ramp at ss_cold ends near 9 us. A run that reaches 14 us has no
* DONE pulse, and the record then fails to give a code.
.options klu
.tran 1n 14u 0 10n

.control
set num_threads=1
save v(en) v(done) v(rst_int) v(trk) v(az) v(swp) v(halt)
+ v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xtop.xcmp.op) v(xtop.xcmp.om) v(xtop.op) v(xtop.on)
stop when v(halt) > 0.5
run

let code = 128*(v(dout7) gt 0.8) + 64*(v(dout6) gt 0.8) + 32*(v(dout5) gt 0.8) + 16*(v(dout4) gt 0.8) + 8*(v(dout3) gt 0.8) + 4*(v(dout2) gt 0.8) + 2*(v(dout1) gt 0.8) + (v(dout0) gt 0.8)
let preamp = v(xtop.xcmp.op) - v(xtop.xcmp.om)
let ramp = v(xtop.op) - v(xtop.on)
set wr_singlescale
set wr_vecnames
wrdata midscale.dat v(en) v(done) v(rst_int) v(trk) v(az) v(swp) code preamp ramp
.endc
.end
