* ramp_start.sp   Ramp start of the integrator after the reset release
* ============================================================================
* The integrator is simulated inside the analog top, so its references carry
* the VCM divider and its outputs the comparator's coupling network, and the
* swap one period before the release kicks its outputs as in a conversion.
* Sources stand in for the sequencer. Each control changes as the
* co-simulated sequencer changes it: 0.3 ns of bridge and co-simulation
* delay after the clock's mid-level, then a 0.3 ns edge.
*
* The transient starts from the operating point with EN low and follows a
* CAL_BYPASS wake-up at code 12: wake on clock edge 2, hold on edge 98,
* auto-zero open on 99, swap on 100 and reset release on 101. The latch clock
* stays gated off, which saves about a quarter of the run. With it running,
* the intercept moved by 0.013 ns at ff_hot. The ramp's zero intercept is taken
* from the level that the auto-zero stores, by a line through two points,
* 0.5 us and 2 us after the edge.
*
* A second ramp at code 0 follows a 32-cycle reset from edge 166, as in a
* conversion, and gives the delay at the other end of the lag's range. Its
* points are 0.3 and 0.8 us after the release on edge 198. At code 12 such a
* ramp starts about 0.1 ns later than the first one.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lt_top.spice
.include $ROOT/spice/lt_integrator.spice
.include $ROOT/bench/lib/bench_bias.spice
.include $ROOT/bench/lib/bench_sources.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tclk = 31.25n
.func  tout(k) {5n + k*tclk + 0.55n}

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
vin   vin_s 0 0.6
rin   vin_s vin 10k

* ----------------------------------------------------------------------------
* Sequencer outputs
* ----------------------------------------------------------------------------
* Clock edges at 5 ns + k x 31.25 ns come from bench_sources.spice
ven   ana_en  0 pwl(0 0 {tout(2)} 0 {tout(2) + 0.3n} {vddd})
vrst  rst_int 0 pwl(0 {vddd} {tout(101)} {vddd} {tout(101) + 0.3n} 0
+                    {tout(166)} 0 {tout(166) + 0.3n} {vddd} {tout(198)} {vddd} {tout(198) + 0.3n} 0)
vtrk  trk     0 pwl(0 0 {tout(2)} 0 {tout(2) + 0.3n} {vddd} {tout(98)} {vddd} {tout(98) + 0.3n} 0
+                    {tout(166)} 0 {tout(166) + 0.3n} {vddd} {tout(195)} {vddd} {tout(195) + 0.3n} 0)
vaz   az      0 pwl(0 0 {tout(2)} 0 {tout(2) + 0.3n} {vddd} {tout(99)} {vddd} {tout(99) + 0.3n} 0
+                    {tout(166)} 0 {tout(166) + 0.3n} {vddd} {tout(196)} {vddd} {tout(196) + 0.3n} 0)
vswp  swp     0 pwl(0 0 {tout(100)} 0 {tout(100) + 0.3n} {vddd}
+                    {tout(166)} {vddd} {tout(166) + 0.3n} 0 {tout(197)} 0 {tout(197) + 0.3n} {vddd})
vlat  lat_en  0 0
vsel  sel_mid 0 0
vt4   trim4   0 0
vt3   trim3   0 pwl(0 {vddd} {tout(166)} {vddd} {tout(166) + 0.3n} 0)
vt2   trim2   0 pwl(0 {vddd} {tout(166)} {vddd} {tout(166) + 0.3n} 0)
vt1   trim1   0 0
vt0   trim0   0 0

* ----------------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------------
xtop vin vmid vlo vrefp vrefn ibias clk
+ ana_en rst_int trk sel_mid az swp lat_en trim4 trim3 trim2 trim1 trim0
+ cmp vdda vddd 0 lt_top
ccmp  cmp 0 10f

.options klu

.control
set num_threads=1
save v(clk) v(vddd) v(xtop.op) v(xtop.on) v(vrefp) v(vrefn) v(xtop.rst)
tran 0.1n 7.1u 0 10n

let vod = v(xtop.op) - v(xtop.on)
let vref = v(vrefp) - v(vrefn)
let vcm = (v(xtop.op) + v(xtop.on))/2
let half = v(vddd)[0]/2
let tclk = 31.25e-9

* First ramp, code 12
meas tran tedge when v(clk)=$&half rise=102
let tstored = tedge - tclk - 2n
let tfirst = tedge + 0.5u
let tsecond = tedge + 2u
meas tran vreset find vod at=$&tstored
meas tran vfirst find vod at=$&tfirst
meas tran vsecond find vod at=$&tsecond
meas tran vref_diff avg vref from=$&tfirst to=$&tsecond
meas tran ramp_cm avg vcm from=$&tfirst to=$&tsecond

let slope = (vsecond - vfirst)/(tsecond - tfirst)
let tzero = tfirst - (vfirst - vreset)/slope
let ramp_delay = tzero - tedge
let ramp_level = (vfirst + vsecond)/2
echo "ramp_slope = $&slope"
echo "ramp_level = $&ramp_level"
echo "reset_level = $&vreset"
echo "ramp_cm = $&ramp_cm"
echo "vref_diff = $&vref_diff"
echo "ramp_delay = $&ramp_delay"

* Second ramp, code 0
meas tran tedge0 when v(clk)=$&half rise=199
let tstored0 = tedge0 - tclk - 2n
let tfirst0 = tedge0 + 0.3u
let tsecond0 = tedge0 + 0.8u
meas tran vreset0 find vod at=$&tstored0
meas tran vfirst0 find vod at=$&tfirst0
meas tran vsecond0 find vod at=$&tsecond0
let slope0 = (vsecond0 - vfirst0)/(tsecond0 - tfirst0)
let ramp_delay_code0 = tfirst0 - (vfirst0 - vreset0)/slope0 - tedge0
echo "ramp_delay_code0 = $&ramp_delay_code0"

set wr_singlescale
set wr_vecnames
wrdata ramp_start.dat vod v(xtop.rst) v(clk) v(xtop.op) v(xtop.on)
.endc
.end
