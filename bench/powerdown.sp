* powerdown.sp   VDDA current with EN low and CLK running
* ============================================================================

.include $ROOT/spice/lt_top.spice
.include $ROOT/spice/lt_integrator.spice
.include $ROOT/bench/lib/bench_bias.spice
.include $ROOT/bench/lib/bench_sources.spice
.include $ROOT/bench/lib/sequencer_cosim.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
vin   vin_s 0 1.1
rin   vin_s vin 10k

* ----------------------------------------------------------------------------
* Clock and control pins
* ----------------------------------------------------------------------------
* EN high for a short wake phase first, so the bias has run before power-down
ven   en_s  0 pwl(0 0 0.2u 0 0.2005u {vddd} 3u {vddd} 3.0005u 0)
ren   en_s  en 50
vrst  rstn_s 0 pwl(0 0 0.1u 0 0.1005u {vddd})
rrst  rstn_s rst_n 50
vbyp  cal_bypass 0 0
vkeep keep 0 0
vrec  recal 0 0

* ----------------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------------
xtop vin vmid vlo vrefp vrefn ibias clk
+ ana_en rst_int trk sel_mid az swp lat_en trim4 trim3 trim2 trim1 trim0
+ cmp vdda vddd 0 lt_top

xseq clk en rst_n recal cal_bypass keep cmp ana_en rst_int trk sel_mid az swp lat_en
+ trim4 trim3 trim2 trim1 trim0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ valid done vddd 0 lt_sequencer_cosim

.options klu
.tran 10n 9u

.control
set num_threads=1
save i(vdda) v(ana_en)
run

* The window opens 3 us after EN falls. At tt the current still falls by
* about 0.4 nA per us in it, so a shorter or earlier window reads high.
meas tran ivdda avg i(vdda) from=6u to=9u
meas tran ivdda_on avg i(vdda) from=2u to=3u
let ivdda_ua = -ivdda*1e6
let ion_ua = -ivdda_on*1e6
echo "ivdda_ua = $&ivdda_ua"
echo "ivdda_awake_ua = $&ion_ua"
.endc
.end
