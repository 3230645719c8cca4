* midscale.sp   Mid-scale and gain conversions after a CAL_BYPASS wake-up
* ============================================================================
* The transient starts from the operating point with EN low, which is the
* state that power-down leaves. CAL_BYPASS skips the search, so the first
* ramp follows the 96-cycle wake phase at the nominal code 12. blocks.py
* reads the record on the simulator's own time points.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lt_top.spice
.include $ROOT/spice/lt_integrator.spice
.include $ROOT/bench/lib/bench_bias.spice
.include $ROOT/bench/lib/bench_sources.spice
.include $ROOT/bench/lib/sequencer_cosim.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------------
* Test sequence, stepped by the converter's own DONE pulses
* ----------------------------------------------------------------------------
* The input steps at DONE, early in the next 1 us tracking phase.
*   count 0: wake-up at 0.6 V, the mid-scale code
*   count 1: 0.2 V
*   count 2: 1.0 V
*   count 3: the run stops 10 ns later
adone [done] [done_d] bench_adc
aq0   nq0 done_d NULL NULL q0 nq0 bench_dff
aq1   nq1 nq0    NULL NULL q1 nq1 bench_dff
adac  [q0 q1] [c0 c1] bench_count
.model bench_adc adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n
.model bench_dff d_dff clk_delay=0.1n set_delay=0.1n reset_delay=0.1n rise_delay=0.1n fall_delay=0.1n
.model bench_count dac_bridge out_low=0 out_high=1 t_rise=0.5n t_fall=0.5n

bcnt  count 0 v = v(c0) + 2*v(c1)
bin   vin_s 0 v = v(count) < 0.5 ? 0.6 : v(count) < 1.5 ? 0.2 : 1.0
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
* Stop flag, 10 ns after the third DONE rises
* ----------------------------------------------------------------------------
bst   stop_a 0 v = v(count) > 2.5 ? 1 : 0
ast   [stop_a] [stop_d] bench_adc
astop stop_d stop_late bench_delay
aflag [stop_late] [halt] bench_dac
.model bench_delay d_buffer rise_delay=10n fall_delay=10n
.model bench_dac dac_bridge out_low=0 out_high=1 t_rise=0.5n t_fall=0.5n

* The 1.0 V ramp at ss_cold ends near 21 us, and a ramp that times out at
* 383 periods would end near 24 us. A run that reaches 28 us has no third
* DONE pulse, and the record then fails to give the gain.
.options klu
.tran 1n 28u 0 10n

.control
set num_threads=1
save v(en) v(done) v(rst_int) v(trk) v(az) v(swp) v(vin_s) v(halt)
+ v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xtop.xcmp.op) v(xtop.xcmp.om) v(xtop.op) v(xtop.on)
stop when v(halt) > 0.5
run

let code = 128*(v(dout7) gt 0.8) + 64*(v(dout6) gt 0.8) + 32*(v(dout5) gt 0.8) + 16*(v(dout4) gt 0.8) + 8*(v(dout3) gt 0.8) + 4*(v(dout2) gt 0.8) + 2*(v(dout1) gt 0.8) + (v(dout0) gt 0.8)
let preamp = v(xtop.xcmp.op) - v(xtop.xcmp.om)
let ramp = v(xtop.op) - v(xtop.on)
set wr_singlescale
set wr_vecnames
wrdata midscale.dat v(en) v(done) v(rst_int) v(trk) v(az) v(swp) v(vin_s) code preamp ramp
.endc
.end
