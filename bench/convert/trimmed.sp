* trimmed.sp   Cold wake-up, trimmed conversions and warm wake-up
* ============================================================================
* The transient starts from the operating point with EN low, which is the
* state that power-down leaves. bench/measure_convert.py reads trimmed.dat.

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
* A ripple counter of DONE pulses picks the input for the next conversion,
* so every conversion sees a settled input whatever the corner. The input
* steps at DONE, early in the 1 us tracking phase. KEEP is read at a
* wake-up, so EN drops for 1 us before the warm wake-up.
*   count 0: cold wake-up at 0.6 V, first code
*   count 1: 0.2 V
*   count 2: 1.0 V
*   count 3: 1.08 V, near the top of the ramp
*   count 4: EN low, KEEP high, warm wake-up at 1.1 V
*   count 5: the run stops 0.1 us later, as no figure needs more
adone [done] [done_d] bench_adc
aq0   nq0 done_d NULL NULL q0 nq0 bench_dff
aq1   nq1 nq0    NULL NULL q1 nq1 bench_dff
aq2   nq2 nq1    NULL NULL q2 nq2 bench_dff
adac  [q0 q1 q2] [c0 c1 c2] bench_dac
.model bench_adc adc_bridge in_low=0.8 in_high=0.8 rise_delay=0.1n fall_delay=0.1n
.model bench_dff d_dff clk_delay=0.1n set_delay=0.1n reset_delay=0.1n rise_delay=0.1n fall_delay=0.1n
.model bench_dac dac_bridge out_low=0 out_high=1 t_rise=0.5n t_fall=0.5n

* EN returns 1 us after count 4, through a bench delay line
bsl   sleep_a 0 v = abs(v(count) - 4) < 0.5 ? 1 : 0
asl   [sleep_a] [sleep_d] bench_adc
adl   sleep_d sleep_late bench_delay
adc2  [sleep_late] [late] bench_dac
.model bench_delay d_buffer rise_delay=1u fall_delay=1u

* Stop flag, raised 0.1 us after the warm wake-up's code
bst   stop_a 0 v = v(count) > 4.5 ? 1 : 0
ast   [stop_a] [stop_d] bench_adc
aht   stop_d stop_late bench_hold
adc3  [stop_late] [halt] bench_dac
.model bench_hold d_buffer rise_delay=0.1u fall_delay=0.1u

bcnt  count 0 v = v(c0) + 2*v(c1) + 4*v(c2)
bin   vin_s 0 v = v(count) < 0.5 ? 0.6 : v(count) < 1.5 ? 0.2 : v(count) < 2.5 ? 1.0
+                 : v(count) < 3.5 ? 1.08 : 1.1
rin   vin_s vin 10k

* ----------------------------------------------------------------------------
* Clock and control pins
* ----------------------------------------------------------------------------
vrst  rstn_s 0 pwl(0 0 0.3u 0 0.3005u {vddd})
rrst  rstn_s rst_n 50
ben   en_s  0 v = (time > 1u ? {vddd} : 0)*(1 - v(sleep_a)*(1 - v(late)))
ren   en_s  en 50
vbyp  byp_s 0 0
rbyp  byp_s cal_bypass 50
bkeep keep_s 0 v = v(count) > 3.5 ? {vddd} : 0
rkeep keep_s keep 50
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

* The record is kept on the simulator's own time points. Interpolated onto a
* fixed grid it put tens of volts of false overshoot on the control edges.
* The 1.08 V conversion adds at most 293 clock periods (timeout, reset and
* start), 9.2 us.
.options klu
.tran 1n 73.2u 0 10n

.control
set num_threads=1
save v(en) v(valid) v(done) v(rst_int) v(trk) v(cal_bypass) v(vin_s) v(az)
+ v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(xtop.xcmp.op) v(xtop.xcmp.om) v(xtop.op) v(xtop.on) v(halt)
+ v(vin) i(vrp) i(vrn) i(vmd) i(vlo)
stop when v(halt) > 0.5
run

* Charge drawn from each reference and from the input, over the cold
* wake-up (EN to the first code) and over the conversion at 1.0 V (DONE
* to DONE, with its reset and tracking), in pC
meas tran en_rise when v(en)=0.8 rise=1
meas tran wake_done when v(done)=0.8 rise=1
meas tran conv_start when v(done)=0.8 rise=2
meas tran conv_done when v(done)=0.8 rise=3
let iin = (v(vin_s) - v(vin))/10k
let conv_us = (conv_done - conv_start)*1e6
echo "conv_us = $&conv_us"
meas tran q_wake_vrp integ i(vrp) from=$&en_rise to=$&wake_done
meas tran q_conv_vrp integ i(vrp) from=$&conv_start to=$&conv_done
meas tran q_wake_vrn integ i(vrn) from=$&en_rise to=$&wake_done
meas tran q_conv_vrn integ i(vrn) from=$&conv_start to=$&conv_done
meas tran q_wake_vmd integ i(vmd) from=$&en_rise to=$&wake_done
meas tran q_conv_vmd integ i(vmd) from=$&conv_start to=$&conv_done
meas tran q_wake_vlo integ i(vlo) from=$&en_rise to=$&wake_done
meas tran q_conv_vlo integ i(vlo) from=$&conv_start to=$&conv_done
meas tran q_wake_vin integ iin from=$&en_rise to=$&wake_done
meas tran q_conv_vin integ iin from=$&conv_start to=$&conv_done
let q_wake_vrp_pc = -q_wake_vrp*1e12
echo "q_wake_vrp_pc = $&q_wake_vrp_pc"
let q_conv_vrp_pc = -q_conv_vrp*1e12
echo "q_conv_vrp_pc = $&q_conv_vrp_pc"
let q_wake_vrn_pc = -q_wake_vrn*1e12
echo "q_wake_vrn_pc = $&q_wake_vrn_pc"
let q_conv_vrn_pc = -q_conv_vrn*1e12
echo "q_conv_vrn_pc = $&q_conv_vrn_pc"
let q_wake_vmd_pc = -q_wake_vmd*1e12
echo "q_wake_vmd_pc = $&q_wake_vmd_pc"
let q_conv_vmd_pc = -q_conv_vmd*1e12
echo "q_conv_vmd_pc = $&q_conv_vmd_pc"
let q_wake_vlo_pc = -q_wake_vlo*1e12
echo "q_wake_vlo_pc = $&q_wake_vlo_pc"
let q_conv_vlo_pc = -q_conv_vlo*1e12
echo "q_conv_vlo_pc = $&q_conv_vlo_pc"
let q_wake_vin_pc = q_wake_vin*1e12
echo "q_wake_vin_pc = $&q_wake_vin_pc"
let q_conv_vin_pc = q_conv_vin*1e12
echo "q_conv_vin_pc = $&q_conv_vin_pc"

let code = 128*(v(dout7) gt 0.8) + 64*(v(dout6) gt 0.8) + 32*(v(dout5) gt 0.8) + 16*(v(dout4) gt 0.8) + 8*(v(dout3) gt 0.8) + 4*(v(dout2) gt 0.8) + 2*(v(dout1) gt 0.8) + (v(dout0) gt 0.8)
let trimcode = 16*(v(trim4) gt 0.8) + 8*(v(trim3) gt 0.8) + 4*(v(trim2) gt 0.8) + 2*(v(trim1) gt 0.8) + (v(trim0) gt 0.8)
let preamp = v(xtop.xcmp.op) - v(xtop.xcmp.om)
set wr_singlescale
set wr_vecnames
wrdata trimmed.dat v(en) v(valid) v(done) v(rst_int) v(trk) v(cal_bypass) v(vin_s) code trimcode preamp
+ v(xtop.op) v(xtop.on) v(az)
.endc
.end
