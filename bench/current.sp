* current.sp   Supply current of both supplies while converting
* ============================================================================
* The sequencer is its synthesised netlist of kit cells, so its share of the
* VDDD current is that of real gates. CAL_BYPASS skips the search to keep
* the run short, because the gate netlist costs about two CPU minutes per
* simulated microsecond. The current is averaged over the first 64 clock
* periods of the conversion at mid-scale input, from the start of its ramp
* sequence (trk falling): the hold, the auto-zero release, the swap and 61
* periods of the ramp.

.include $ROOT/spice/lt_top.spice
.include $ROOT/spice/lt_integrator.spice
.include $ROOT/bench/lib/bench_bias.spice
.include $ROOT/bench/lib/bench_sources.spice
.include $ROOT/build/sequencer/lt_sequencer_gates.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
vin   vin_s 0 0.6
rin   vin_s vin 10k

* ----------------------------------------------------------------------------
* Clock and control pins
* ----------------------------------------------------------------------------
ven   en_s  0 pwl(0 0 0.2u 0 0.2005u {vddd})
ren   en_s  en 50
vrst  rstn_s 0 pwl(0 0 0.1u 0 0.1005u {vddd})
rrst  rstn_s rst_n 50
vbyp  byp_s 0 {vddd}
rbyp  byp_s cal_bypass 50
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
+ valid done vddd 0 lt_sequencer_gates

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

* KLU halves the time of the gate netlist. The window ends at about 5.29 us.
.options klu
.tran 1n 5.4u 0 10n

.control
set num_threads=1
save i(vdda) i(vddd) v(trk)
run
meas tran tfirst when v(trk)=0.8 fall=1 td=1u
let tsecond = tfirst + 64*31.25n

* meas clips a window at the end of the run, so a short run must stop here
let tend = time[length(time) - 1]
if tsecond > tend
  echo "current: the run ends before the 64-period window"
  quit 1
end
meas tran ia avg i(vdda) from=$&tfirst to=$&tsecond
meas tran id avg i(vddd) from=$&tfirst to=$&tsecond
let idd_ma = -(ia + id)*1e3
let ivdda_ma = -ia*1e3
let ivddd_ma = -id*1e3
echo "idd_ma = $&idd_ma"
echo "ivdda_ma = $&ivdda_ma"
echo "ivddd_ma = $&ivddd_ma"
.endc
.end
