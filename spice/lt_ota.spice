* ============================================================================
* lt_ota.spice   Two-stage Miller OTA of the integrator
* ============================================================================

.subckt lt_ota inp inn outp outn cmin ibias en enb vdda vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xmb      ibias  ibias  vss    vss   sky130_fd_pr__nfet_01v8     w=10   l=2    ad=2.9   as=2.9   pd=20.58 ps=20.58 $ 10 uA diode
xmt      tail   ibias  vss    vss   sky130_fd_pr__nfet_01v8     w=40   l=2    ad=11.6  as=11.6  pd=80.58 ps=80.58 $ 40 uA, L = 2 keeps the CMFB balance

* ----------------------------------------------------------------------------
* Input pair and loads
* ----------------------------------------------------------------------------
xm1      d1     inp    tail   vss   sky130_fd_pr__nfet_01v8_lvt w=20   l=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58 $ gm/Id 20, 0.8 V common mode
xm2      d2     inn    tail   vss   sky130_fd_pr__nfet_01v8_lvt w=20   l=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58  $ matches xm1
xm3      d1     cmin   vdda   vdda  sky130_fd_pr__pfet_01v8_lvt w=22   l=1    ad=6.38  as=6.38  pd=44.58 ps=44.58 $ 22 uA, set by the CMFB
xm4      d2     cmin   vdda   vdda  sky130_fd_pr__pfet_01v8_lvt w=22   l=1    ad=6.38  as=6.38  pd=44.58 ps=44.58  $ matches xm3

* Bleeders pull the first stage low when the pair is starved. Without them
* the integrator can wake with both outputs, and so the inputs, held at VSS.
xm9      d1     ibias  vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 2 uA
xm10     d2     ibias  vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ matches xm9

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
xm5      outp   d1     vdda   vdda  sky130_fd_pr__pfet_01v8_lvt w=60   l=1    ad=17.4  as=17.4  pd=120.6 ps=120.6 $ 60 uA, density of the loads
xm6      outn   d2     vdda   vdda  sky130_fd_pr__pfet_01v8_lvt w=60   l=1    ad=17.4  as=17.4  pd=120.6 ps=120.6  $ matches xm5
xm7      outp   ibias  vss    vss   sky130_fd_pr__nfet_01v8     w=60   l=2    ad=17.4  as=17.4  pd=120.6 ps=120.6 $ 60 uA, 0.3 V swing floor
xm8      outn   ibias  vss    vss   sky130_fd_pr__nfet_01v8     w=60   l=2    ad=17.4  as=17.4  pd=120.6 ps=120.6  $ matches xm7

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* Rz (3.5 kOhm) moves the zero just above the loop's crossover at code 31
xrz1     d1     z1     vss   sky130_fd_pr__res_high_po   w=1 l=10
xrz2     d2     z2     vss   sky130_fd_pr__res_high_po   w=1 l=10
xcc1     z1     outp         sky130_fd_pr__cap_mim_m3_1  w=36 l=36
xcc2     z2     outn         sky130_fd_pr__cap_mim_m3_1  w=36 l=36

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
xpb      ibias  enb    vss    vss   sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long against leakage
xpu1     d1     en     vdda   vdda  sky130_fd_pr__pfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ keeps the output PMOS off
xpu2     d2     en     vdda   vdda  sky130_fd_pr__pfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ matches xpu1

* ----------------------------------------------------------------------------
* Wire loads (estimated)
* ----------------------------------------------------------------------------
cw1      d1     vss    5f
cw2      d2     vss    5f
cw3      tail   vss    5f
.ends lt_ota
