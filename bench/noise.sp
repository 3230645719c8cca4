* noise.sp   Decision noise estimated from .noise
* ============================================================================
* ngspice devices are silent in transient, so each term is taken from a .noise
* run of its block at the state in which it is sampled, and the terms are
* added as independent. Every term is referred to the held input difference,
* where 1 V of input is 1 V of differential ramp.
*   hold       sampler tracking VIN through 10 kOhm, integrated at the caps
*   autozero   preamplifier in auto-zero, integrated at its floating inputs
*   preamp     preamplifier opened at its auto-zero return, output noise
*              over its low-frequency gain
*   ramp       integrator output noise, weighted by 4 sin^2(pi f T) for the
*              difference between the reset and the crossing at T
* The ramp term is taken at mid-scale, T = 128 clock periods.

.include $ROOT/spice/lt_integrator.spice
.include $ROOT/spice/lt_bankswitch.spice
.include $ROOT/spice/lt_top.spice
.include $ROOT/bench/lib/bench_bias.spice
* The comparator core is not a listed cell, so its file is included for it.
.include $ROOT/spice/lt_comparator.spice

.param code   = 12

* ----------------------------------------------------------------------------
* Supply, references and bias
* ----------------------------------------------------------------------------
vdda   vdda   0      {vdd}
vrp    vrp_s  0      dc 0.8 ac 1
vrn    vrn_s  0      dc 0.8
rrp    vrp_s  vrefp  100
rrn    vrn_s  vrefn  100
rcm1   vrefp  vcm    100k
rcm2   vcm    vrefn  100k
ccm    vcm    0      1p

xib    ibias  vdda   bench_ibias
xbias  ibias  en     enb    ibota  ibcm   ibcmp  vdda   0      lt_bias

ven    en_s   0      {vdd}
venb   enb_s  0      0
ren    en_s   en     100
renb   enb_s  enb    100

* ============================================================================
* Integrator, integrating at the typical code
* ============================================================================
* The references sit at VCM, so the operating point is the symmetric one that
* the ramp passes at mid-scale (the trim bench's set-up).
vrst   rst    0      0
vt4    trim4  0      {vdd*(floor(code/16) - 2*floor(code/32))}
vt3    trim3  0      {vdd*(floor(code/8) - 2*floor(code/16))}
vt2    trim2  0      {vdd*(floor(code/4) - 2*floor(code/8))}
vt1    trim1  0      {vdd*(floor(code/2) - 2*floor(code/4))}
vt0    trim0  0      {vdd*(code - 2*floor(code/2))}
xint   vrefp vrefn vcm op on rst trim4 trim3 trim2 trim1 trim0 ibota ibcm en
+      vdda 0 lt_integrator
clp    op     0      250f
cln    on     0      250f

* ============================================================================
* Sampler and comparator, tracking and in auto-zero
* ============================================================================
vlo    vlo_s  0      0.1
rlo    vlo_s  vlo    1k
vmd    vmid_s 0      0.6
rmd    vmid_s vmid   1k
vin    vin_s  0      dc 0.6 ac 1
rin    vin_s  vin    10k
vtrk   trk    0      {vdd}
vsel   sel    0      0
vswp   swp    0      0
vaz    az     0      {vdd}
vclk   clk    0      0
vsrp   srp    0      0.8
vsrn   srn    0      0.8
rsrp   srp    rp     1k
rsrn   srn    rn     1k
xs     vin vmid vlo trk sel swp cp cn vdda 0 lt_sampler
xc     cp cn rp rn az clk cout ibcmp en vdda 0 lt_comparator
cwcp   cp     0      15f
cwcn   cn     0      15f
cout   cout   0      10f

* ============================================================================
* Preamplifier opened at its auto-zero return
* ============================================================================
* The inductors close the auto-zero loop at DC only, and the capacitors hold
* the returns at AC ground or drive them from vpa. The inputs then follow vpa
* through the closed switches.
xbias2 ibias2 en     enb    ibota2 ibcm2  ibcmp2 vdda   0      lt_bias
xib2   ibias2 vdda   bench_ibias
vqrp   qrp    0      0.8
vqrn   qrn    0      0.8
xq     qcp qcn qrp qrn az clk qout ibcmp2 en vdda 0 qom qomz qop qopz lt_comparator_core
vqcp   qcp    0      0.6
vqcn   qcn    0      0.1
cqout  qout   0      10f
lqm    qom    qomz   1g
lqp    qop    qopz   1g
vpa    pa     0      dc 0 ac 1
cqm    pa     qomz   1
cqp    pb     qopz   1
epb    pb     0      pa     0      -1

* ============================================================================
* Coupling of the held difference to the preamplifier inputs
* ============================================================================
* A copy of the comparator leaves auto-zero at 50 ns, and its held inputs then
* step by 10 mV differential at 150 ns. The step at the floating preamplifier
* inputs over the step at the held inputs refers their noise to the input.
xbias3 ibias3 en     enb    ibota3 ibcm3  ibcmp3 vdda   0      lt_bias
xib3   ibias3 vdda   bench_ibias
vkaz   kaz    0      pwl(0 {vdd} 50n {vdd} 51n 0)
vkcp   kcp_s  0      pwl(0 0.6 150n 0.6 151n 0.605)
vkcn   kcn_s  0      pwl(0 0.1 150n 0.1 151n 0.095)
rkcp   kcp_s  kcp    100
rkcn   kcn_s  kcn    100
vkrp   krp    0      0.8
vkrn   krn    0      0.8
xk     kcp kcn krp krn kaz clk kout ibcmp3 en vdda 0 lt_comparator
ckout  kout   0      10f

* ============================================================================
* Poly resistor check
* ============================================================================
* One input-resistor segment with a grounded end shows its thermal noise at
* the open end. A copy with 0.1 V across gives its resistance.
xrt    rt     rtz    0      sky130_fd_pr__res_high_po w=1 l=310.4
crt    rt     0      10f
vrt    rtd    0      0.1
vrz    rtz    0      dc 0 ac 1
xrd    rtd    0      0      sky130_fd_pr__res_high_po w=1 l=310.4
vrdm   rtd    rtm    0
xrm    rtm    0      0      sky130_fd_pr__res_high_po w=1 l=310.4
btk    tk     0      v = temper + 273.15
rtk    tk     0      1k

.control
set num_threads=1

* Each analysis leaves its figure in a variable, because a vector stays in the
* plot that made it. The noise plots are numbered in the order of the runs,
* spectra first (noise1, noise3, ...), integrals second.

* ----------------------------------------------------------------------------
* Held difference, tracking
* ----------------------------------------------------------------------------
noise v(xs.hp, xs.hn) vin dec 20 1k 100g
setplot noise2
let figure = onoise_total
set hold_v = "$&figure"

* ----------------------------------------------------------------------------
* Preamplifier inputs, auto-zero
* ----------------------------------------------------------------------------
* Above 1 GHz the plates' series resistance and the bench's reference sources
* still add, so the part below 1 GHz is printed too.
noise v(xc.xcore.xp, xc.xcore.xn) vin dec 20 1k 100g
setplot noise3
let fq = real(frequency)
let sx = onoise_spectrum^2
let area = integ(sx*(fq le 1e9))
let figure = sqrt(area[length(area) - 1])
set az_x_1g_v = "$&figure"
setplot noise4
let figure = onoise_total
set az_x_v = "$&figure"

* ----------------------------------------------------------------------------
* Preamplifier, open
* ----------------------------------------------------------------------------
ac lin 1 1k 1k
let figure = abs(v(qom) - v(qop))/2
set preamp_gain = "$&figure"
noise v(qom, qop) vpa dec 20 1k 100g
setplot noise6
let figure = onoise_total
set preamp_out_v = "$&figure"

* ----------------------------------------------------------------------------
* Ramp, mid-scale
* ----------------------------------------------------------------------------
* Above 1 MHz the weight is replaced by its mean of 2, because the log grid
* there is coarser than the 250 kHz period of sin^2.
noise v(op, on) vrp dec 200 100 1g
setplot noise7
let tramp = 4e-6
let fq = real(frequency)
let sout = onoise_spectrum^2
let wt = 4*sin(pi*fq*tramp)^2
let wt = wt*(fq lt 1e6) + 2*(fq ge 1e6)
let area = integ(sout*wt)
let figure = sqrt(area[length(area) - 1])
set ramp_v = "$&figure"

* ----------------------------------------------------------------------------
* Poly resistor
* ----------------------------------------------------------------------------
op
let figure = 0.1/i(vrdm)
set resistance = "$&figure"
let figure = v(tk)
set kelvin = "$&figure"
noise v(rt) vrz dec 10 1k 10k
setplot noise9
let figure = onoise_spectrum[0]
set rt_density = "$&figure"

* ----------------------------------------------------------------------------
* Coupling to the preamplifier inputs
* ----------------------------------------------------------------------------
* The loop-break parts would stall the transient at ss_cold, so they are
* made a plain short and a small capacitor first.
alter lqm = 1e-12
alter lqp = 1e-12
alter cqm = 1e-15
alter cqp = 1e-15
tran 0.5n 300n
let xk = v(xk.xcore.xp) - v(xk.xcore.xn)
meas tran xk_before find xk at=140n
meas tran xk_after find xk at=250n
let coupling = (xk_after - xk_before)/0.01

* ----------------------------------------------------------------------------
* Terms at the held input, in uV rms
* ----------------------------------------------------------------------------
let hold_uv = 1e6*$hold_v
let autozero_uv = 1e6*$az_x_v/coupling
let autozero_1g_uv = 1e6*$az_x_1g_v/coupling
let preamp_uv = 1e6*$preamp_out_v/$preamp_gain/coupling
let ramp_uv = 1e6*$ramp_v
let total_uv = sqrt(hold_uv^2 + autozero_uv^2 + preamp_uv^2 + ramp_uv^2)

* Calibration moves 0.2 % of gain per mV at the input, and 1 LSB is 3.906 mV
let cal_gain_pct = 0.2*total_uv/1000
let conversion_lsb = total_uv/3906.25
let preamp_gain = $preamp_gain
let resistance_kohm = $resistance/1000
let rt_density_nv = 1e9*$rt_density
let resistor_noise_ratio = $rt_density/sqrt(4*1.380649e-23*$kelvin*$resistance)

echo "hold_uv = $&hold_uv"
echo "autozero_uv = $&autozero_uv"
echo "autozero_1g_uv = $&autozero_1g_uv"
echo "preamp_uv = $&preamp_uv"
echo "ramp_uv = $&ramp_uv"
echo "total_uv = $&total_uv"
echo "cal_gain_pct = $&cal_gain_pct"
echo "conversion_lsb = $&conversion_lsb"
echo "coupling = $&coupling"
echo "preamp_gain = $&preamp_gain"
echo "resistance_kohm = $&resistance_kohm"
echo "rt_density_nv = $&rt_density_nv"
echo "resistor_noise_ratio = $&resistor_noise_ratio"
.endc
.end
