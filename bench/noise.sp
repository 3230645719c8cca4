* noise.sp   Decision noise estimated from .noise
* ============================================================================
* ngspice devices are silent in transient, so each term is a .noise run of
* its block at the state in which it is sampled. The deck writes the spectra,
* the capacitive weights and the coupling measures, and
* bench/noise_figures.py refers them to the converter input and adds them.
* The auto-zero term is the frozen charge of the floating preamplifier
* inputs. Its spectrum needs the correlation between those inputs and the
* plates, which .noise does not give, so the deck also runs the pairwise sums.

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
vrp    vrp_s  0      dc 0.8 ac 0
vrn    vrn_s  0      dc 0.8 ac 0
rrp    vrp_s  vrefp  100
rrn    vrn_s  vrefn  100

* VCM divider and its switches, as drawn in lt_top
xsp    vrefp  enb    vcm_a  vdda   sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrc1   vcm_a  vcm    0      sky130_fd_pr__res_high_po w=1 l=150
xrc2   vcm    vcm_b  0      sky130_fd_pr__res_high_po w=1 l=150
xsn    vcm_b  en     vrefn  0      sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcv1   vcm    0      sky130_fd_pr__cap_mim_m3_1 w=22 l=22

xib    ibias  vdda   bench_ibias
xbias  ibias  en     enb    ibota  ibcm   ibcmp  vdda   0      lt_bias

ven    en_s   0      {vdd}
venb   enb_s  0      0
ren    en_s   en     100
renb   enb_s  enb    100

* ============================================================================
* Integrator at the typical code
* ============================================================================
* For the ramp run the references sit at VCM, so the operating point is the
* symmetric one that the ramp passes at mid-scale (the trim bench's set-up).
* For the reset run they are at the converter's levels and RST is high.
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
* Sampler and comparator
* ============================================================================
* The control levels are altered from run to run. The ramp plates are driven
* from one differential source through 100 Ohm, which stands for the
* integrator's output in reset and keeps the bench's own noise at the
* plates small.
vlo    vlo_s  0      0.1
rlo    vlo_s  vlo    1k
vmd    vmid_s 0      0.6
rmd    vmid_s vmid   1k
vin    vin_s  0      dc 0.6 ac 0
rin    vin_s  vin    10k
vtrk   trk    0      {vdd}
vsel   sel    0      0
vswp   swp    0      0
vaz    az     0      {vdd}
vclk   clk    0      0
vrd    rd     0      dc 0 ac 0
erp    rp_s   rpm    rd     0      0.5
ern    rn_s   rnm    rd     0      -0.5
vrpm   rpm    0      0.8
vrnm   rnm    0      0.8
rsrp   rp_s   rp     100
rsrn   rn_s   rn     100
xs     vin vmid vlo trk sel swp cp cn vdda 0 lt_sampler
xc     cp cn rp rn az clk cout ibcmp en vdda 0 pom pomz pop popz
+      lt_comparator_core
cwcp   cp     0      15f
cwcn   cn     0      15f
cout   cout   0      10f

* Auto-zero returns
* A short while the preamplifier samples. For the comparing run they become
* 1 GH, which leaves the returns floating at AC, so no charge reaches the
* inputs through the switches, as with them open, while the operating point
* stays the auto-zeroed one. With the switches turned off instead, only the
* junctions hold the inputs, and they settle near 0.14 V with the
* preamplifier off.
lm     pom    pomz   1e-12
lp     pop    popz   1e-12

* Pairwise sums of the inputs and the plates
bxc    sxc    0      v = v(xc.xp) - v(xc.xn) + v(cp) - v(cn)
bxr    sxr    0      v = v(xc.xp) - v(xc.xn) + v(rp) - v(rn)
bcr    scr    0      v = v(cp) - v(cn) + v(rp) - v(rn)

* ============================================================================
* Capacitive weights of the plates
* ============================================================================
* A copy of the comparator with ideal plate drivers and its preamplifier
* outputs held at AC ground, so that no Miller charge adds to the inputs.
* The inductors leave the inputs floating at AC, as in the comparing run.
xbias2 ibias2 en     enb    ibota2 ibcm2  ibcmp2 vdda   0      lt_bias
xib2   ibias2 vdda   bench_ibias
vwc    wc     0      dc 0 ac 0
ewcp   wcp    wcpm   wc     0      0.5
ewcn   wcn    wcnm   wc     0      -0.5
vwcpm  wcpm   0      0.6
vwcnm  wcnm   0      0.1
vwr    wr     0      dc 0 ac 0
ewrp   wrp    wrpm   wr     0      0.5
ewrn   wrn    wrnm   wr     0      -0.5
vwrpm  wrpm   0      0.8
vwrnm  wrnm   0      0.8
xw     wcp wcn wrp wrn az clk wout ibcmp2 en vdda 0 wom womz wop wopz
+      lt_comparator_core
cwout  wout   0      10f
lwm    wom    womz   1g
lwp    wop    wopz   1g
cwom   wom    0      1
cwop   wop    0      1

* ============================================================================
* Coupling of the held input and of the ramp
* ============================================================================
* Two copies hold +5 and -5 mV against VLO and go through the conversion's
* order (sampler open, auto-zero open, swap), then the ramp plates of both
* step by 5 mV. Their difference leaves out what the switches inject.
xbias3 ibias3 en     enb    ibota3 ibcm3  ibcmp3 vdda   0      lt_bias
xib3   ibias3 vdda   bench_ibias
xbias4 ibias4 en     enb    ibota4 ibcm4  ibcmp4 vdda   0      lt_bias
xib4   ibias4 vdda   bench_ibias
vktrk  ktrk_s 0      pwl(0 {vdd} 100n {vdd} 101n 0)
vkaz   kaz_s  0      pwl(0 {vdd} 150n {vdd} 151n 0)
vkswp  kswp_s 0      pwl(0 0 200n 0 201n {vdd})
rktrk  ktrk_s ktrk   50
rkaz   kaz_s  kaz    50
rkswp  kswp_s kswp   50
vkinp  kinp_s 0      0.105
vkinm  kinm_s 0      0.095
rkinp  kinp_s kinp   10k
rkinm  kinm_s kinm   10k
vklo   klo_s  0      0.1
rklo   klo_s  klo    1k
vkrp   krp_s  0      pwl(0 0.8 300n 0.8 301n 0.8025)
vkrn   krn_s  0      pwl(0 0.8 300n 0.8 301n 0.7975)
rkrp   krp_s  krp    100
rkrn   krn_s  krn    100
xks1   kinp vmid klo ktrk sel kswp k1cp k1cn vdda 0 lt_sampler
xk1    k1cp k1cn krp krn kaz clk k1out ibcmp3 en vdda 0 lt_comparator
xks2   kinm vmid klo ktrk sel kswp k2cp k2cn vdda 0 lt_sampler
xk2    k2cp k2cn krp krn kaz clk k2out ibcmp4 en vdda 0 lt_comparator
ck1cp  k1cp   0      15f
ck1cn  k1cn   0      15f
ck2cp  k2cp   0      15f
ck2cn  k2cn   0      15f
ck1out k1out  0      10f
ck2out k2out  0      10f

* ============================================================================
* Poly resistor check
* ============================================================================
* One input-resistor segment with a grounded end shows its thermal noise at
* the open end. A copy with 0.1 V across gives its resistance.
xrt    rt     rtz    0      sky130_fd_pr__res_high_po w=2 l=625.86
crt    rt     0      10f
vrt    rtd    0      0.1
vrz    rtz    0      dc 0 ac 0
xrd    rtd    0      0      sky130_fd_pr__res_high_po w=2 l=625.86
vrdm   rtd    rtm    0
xrm    rtm    0      0      sky130_fd_pr__res_high_po w=2 l=625.86
btk    tk     0      v = temper + 273.15
rtk    tk     0      1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "* noise.sp scalars" > scalars.txt

* ngspice numbers its noise plots in the order of the runs, so each run is
* written as soon as it ends, from the plot just before its integrated one,
* and all plots are then dropped. Each run's own total goes to scalars.txt,
* against which the script checks the spectrum that it reads.

op
let supply = v(vdda)
set vsupply = "$&supply"
destroy all

* ----------------------------------------------------------------------------
* Hold, tracking
* ----------------------------------------------------------------------------
noise v(xs.hp, xs.hn) vin dec 20 1k 100g
echo "hold_total = $&onoise_total" >> scalars.txt
setplot previous
wrdata hold.dat onoise_spectrum
destroy all

* ----------------------------------------------------------------------------
* Auto-zero, input held
* ----------------------------------------------------------------------------
* The hold capacitors have no DC path here and float to about half the
* supply, not to the sampled levels. Only the plates' source impedance
* depends on that.
alter @vtrk[dc] = 0
noise v(xc.xp, xc.xn) vrd dec 20 1k 100g
echo "autozero_x_total = $&onoise_total" >> scalars.txt
setplot previous
wrdata autozero_x.dat onoise_spectrum
destroy all

noise v(cp, cn) vrd dec 20 1k 100g
echo "autozero_c_total = $&onoise_total" >> scalars.txt
setplot previous
wrdata autozero_c.dat onoise_spectrum
destroy all

noise v(rp, rn) vrd dec 20 1k 100g
echo "autozero_r_total = $&onoise_total" >> scalars.txt
setplot previous
wrdata autozero_r.dat onoise_spectrum
destroy all

noise v(sxc) vrd dec 20 1k 100g
echo "autozero_xc_total = $&onoise_total" >> scalars.txt
setplot previous
wrdata autozero_xc.dat onoise_spectrum
destroy all

noise v(sxr) vrd dec 20 1k 100g
echo "autozero_xr_total = $&onoise_total" >> scalars.txt
setplot previous
wrdata autozero_xr.dat onoise_spectrum
destroy all

noise v(scr) vrd dec 20 1k 100g
echo "autozero_cr_total = $&onoise_total" >> scalars.txt
setplot previous
wrdata autozero_cr.dat onoise_spectrum
destroy all

* ----------------------------------------------------------------------------
* Preamplifier comparing, swapped, auto-zero returns open
* ----------------------------------------------------------------------------
alter @vswp[dc] = $vsupply
alter lm = 1e9
alter lp = 1e9
noise v(pom, pop) vrd dec 20 1k 100g
echo "preamp_total = $&onoise_total" >> scalars.txt
setplot previous
wrdata preamp.dat onoise_spectrum inoise_spectrum
destroy all

* ----------------------------------------------------------------------------
* Capacitive weights
* ----------------------------------------------------------------------------
alter @vwc[acmag] = 1
ac lin 1 1meg 1meg
let ratio = (v(xw.xp) - v(xw.xn))/(v(wcp) - v(wcn))
let weight = real(ratio)
let imaginary = imag(ratio)
echo "weight_c = $&weight" >> scalars.txt
echo "weight_c_imag = $&imaginary" >> scalars.txt
destroy all
alter @vwc[acmag] = 0
alter @vwr[acmag] = 1
ac lin 1 1meg 1meg
let ratio = (v(xw.xp) - v(xw.xn))/(v(wrp) - v(wrn))
let weight = real(ratio)
let imaginary = imag(ratio)
echo "weight_r = $&weight" >> scalars.txt
echo "weight_r_imag = $&imaginary" >> scalars.txt
destroy all
alter @vwr[acmag] = 0

* ----------------------------------------------------------------------------
* Ramp, mid-scale
* ----------------------------------------------------------------------------
noise v(op, on) vrp dec 200 100 1g
echo "ramp_total = $&onoise_total" >> scalars.txt
setplot previous
wrdata ramp.dat onoise_spectrum
destroy all

* ----------------------------------------------------------------------------
* Integrator in reset
* ----------------------------------------------------------------------------
* The outputs move with this noise from the auto-zero opening until the
* release freezes them on the banks. The script weights the spectrum with
* that interval.
alter @vrp[dc] = 1.05
alter @vrn[dc] = 0.55
alter @vrst[dc] = $vsupply
noise v(op, on) vrp dec 20 1k 100g
echo "reset_total = $&onoise_total" >> scalars.txt
setplot previous
wrdata reset.dat onoise_spectrum
destroy all
alter @vrp[dc] = 0.8
alter @vrn[dc] = 0.8
alter @vrst[dc] = 0

* ----------------------------------------------------------------------------
* Poly resistor
* ----------------------------------------------------------------------------
op
let resistance = 0.1/i(vrdm)
echo "resistance = $&resistance" >> scalars.txt
let kelvin = v(tk)
echo "kelvin = $&kelvin" >> scalars.txt
destroy all
noise v(rt) vrz dec 10 1k 10k
setplot previous
let density = onoise_spectrum[0]
echo "rt_density = $&density" >> scalars.txt
destroy all

* ----------------------------------------------------------------------------
* Coupling transient
* ----------------------------------------------------------------------------
* The loop-break parts stalled the transient at ss_cold, so they are made a
* plain short and a small capacitor first.
alter lm = 1e-12
alter lp = 1e-12
alter lwm = 1e-12
alter lwp = 1e-12
alter cwom = 1e-15
alter cwop = 1e-15
save v(xk1.xcore.xp) v(xk1.xcore.xn) v(xk2.xcore.xp) v(xk2.xcore.xn)
save v(xks1.hp) v(xks1.hn) v(xks2.hp) v(xks2.hn) v(krp) v(krn)
tran 1n 400n
linearize
let x1 = v(xk1.xcore.xp) - v(xk1.xcore.xn)
let x2 = v(xk2.xcore.xp) - v(xk2.xcore.xn)
let held1 = v(xks1.hp) - v(xks1.hn)
let held2 = v(xks2.hp) - v(xks2.hn)
let plates = v(krp) - v(krn)

* Samples at 190, 290 and 390 ns on the 1 ns grid
let held_plus = held1[190]
let held_minus = held2[190]
let swap_plus = x1[290] - x1[190]
let swap_minus = x2[290] - x2[190]
let ramp_plus = x1[390] - x1[290]
let ramp_minus = x2[390] - x2[290]
let ramp_step = plates[390] - plates[290]
let sample_time = time[190]
echo "held_plus = $&held_plus" >> scalars.txt
echo "held_minus = $&held_minus" >> scalars.txt
echo "swap_plus = $&swap_plus" >> scalars.txt
echo "swap_minus = $&swap_minus" >> scalars.txt
echo "ramp_plus = $&ramp_plus" >> scalars.txt
echo "ramp_minus = $&ramp_minus" >> scalars.txt
echo "ramp_step = $&ramp_step" >> scalars.txt
echo "sample_time = $&sample_time" >> scalars.txt
wrdata coupling.dat x1 x2 held1 held2 plates
.endc
.end
