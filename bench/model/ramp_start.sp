* ramp_start.sp   Ramp start of the integrator after the reset release
* ============================================================================
* The transient starts from the operating point with EN low, wakes the
* integrator in reset on clock edge 2 and releases it on edge 101, as the
* sequencer does after its 96-cycle wake phase, at code 12 with the bench
* references. The releasing edge reaches the switches as the sequencer
* drives them: the bridge and co-simulation delays (0.3 ns), a 0.3 ns edge on
* rst_int and the top level's VDDA buffer. The ramp's zero intercept is taken
* from its reset level by a line through two points, 0.5 us and 2.5 us after
* the edge.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lt_integrator.spice
.include $ROOT/spice/lt_top.spice
.include $ROOT/bench/lib/bench_bias.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tclk  = 31.25n
.param twake = {5n + 2*tclk + 1n}
.param tedge = {5n + 101*tclk + 0.25n}

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
vdda   vdda   0      {vdd}
vddd   vddd   0      {vddd}
vrp    vrp_s  0      1.05
vrn    vrn_s  0      0.55
rrp    vrp_s  vrefp  100
rrn    vrn_s  vrefn  100

* VCM divider, 50 kOhm source with its decoupling
rcm1   vrefp  vcm    100k
rcm2   vcm    vrefn  100k
ccm    vcm    0      1p

* Bias chain, comparator branch into a copy of the comparator's diode
xib    ibias  vdda   bench_ibias
xbias  ibias  en     enb    ibota  ibcm   ibcmp  vdda   0      lt_bias
xcd    ibcmp  ibcmp  0      0      sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Clock and reset drive
* ----------------------------------------------------------------------------
* Rising clock edges at 5 ns + k x 31.25 ns
vclk   clk_s  0      pulse(0 {vddd} 5n 0.5n 0.5n 15.125n 31.25n)
rclk   clk_s  clk    50
vrst   rst_int 0     pwl(0 {vddd} {tedge + 0.3n} {vddd} {tedge + 0.6n} 0)
xbrst  rst_int 0 0 vdda vdda rst sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Control pins, power-down, wake phase and code 12
* ----------------------------------------------------------------------------
ven    en_s   0      pwl(0 0 {twake} 0 {twake + 0.5n} {vdd})
venb   enb_s  0      pwl(0 {vdd} {twake} {vdd} {twake + 0.5n} 0)
vt4    t4_s   0      0
vt3    t3_s   0      {vdd}
vt2    t2_s   0      {vdd}
vt1    t1_s   0      0
vt0    t0_s   0      0
ren    en_s   en     100
renb   enb_s  enb    100
rt4    t4_s   trim4  100
rt3    t3_s   trim3  100
rt2    t2_s   trim2  100
rt1    t1_s   trim1  100
rt0    t0_s   trim0  100

* ----------------------------------------------------------------------------
* Integrator with the comparator's coupling load
* ----------------------------------------------------------------------------
xint   vrefp vrefn vcm op on rst trim4 trim3 trim2 trim1 trim0 ibota ibcm en
+      vdda 0 lt_integrator
clp    op     0      250f
cln    on     0      250f

.control
set num_threads=1
save v(clk) v(vddd) v(rst) v(op) v(on) v(vrefp) v(vrefn)
tran 0.1n 5.75u 0 5n

let vod = v(op) - v(on)
let vref = v(vrefp) - v(vrefn)
let vcm = (v(op) + v(on))/2
let half = v(vddd)[0]/2
meas tran tedge when v(clk)=$&half rise=102
let tstart = tedge - 1n
let tfirst = tedge + 0.5u
let tsecond = tedge + 2.5u
meas tran vreset find vod at=$&tstart
meas tran vfirst find vod at=$&tfirst
meas tran vsecond find vod at=$&tsecond
meas tran vref_diff avg vref from=$&tfirst to=$&tsecond
meas tran ramp_cm avg vcm from=$&tfirst to=$&tsecond

let slope = (vsecond - vfirst)/(tsecond - tfirst)
let tzero = tfirst - (vfirst - vreset)/slope
let ramp_delay = tzero - tedge
echo "ramp_slope = $&slope"
echo "reset_level = $&vreset"
echo "ramp_cm = $&ramp_cm"
echo "vref_diff = $&vref_diff"
echo "ramp_delay = $&ramp_delay"

set wr_singlescale
set wr_vecnames
wrdata ramp_start.dat vod v(rst) v(clk)
.endc
.end
