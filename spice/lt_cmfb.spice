* ============================================================================
* lt_cmfb.spice   Continuous-time resistive common-mode feedback
* ============================================================================

.subckt lt_cmfb op on vcm cmout vcmb ibias en enb vdda vss

* ----------------------------------------------------------------------------
* Sense network
* ----------------------------------------------------------------------------
* 1 MOhm each side, four segments
xrsp1    op     sp1    vss   sky130_fd_pr__res_high_po   w=1 l=770
xrsp2    sp1    sp2    vss   sky130_fd_pr__res_high_po   w=1 l=770
xrsp3    sp2    sp3    vss   sky130_fd_pr__res_high_po   w=1 l=770
xrsp4    sp3    scm    vss   sky130_fd_pr__res_high_po   w=1 l=770
xrsn1    on     sn1    vss   sky130_fd_pr__res_high_po   w=1 l=770
xrsn2    sn1    sn2    vss   sky130_fd_pr__res_high_po   w=1 l=770
xrsn3    sn2    sn3    vss   sky130_fd_pr__res_high_po   w=1 l=770
xrsn4    sn3    scm    vss   sky130_fd_pr__res_high_po   w=1 l=770
xcsp     op     scm          sky130_fd_pr__cap_mim_m3_1  w=7 l=7
xcsn     on     scm          sky130_fd_pr__cap_mim_m3_1  w=7 l=7

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------
xmb      ibias  ibias  vss    vss   sky130_fd_pr__nfet_01v8     w=10   l=2    ad=2.9   as=2.9   pd=20.58 ps=20.58 $ 10 uA diode
xmt      tail   ibias  vss    vss   sky130_fd_pr__nfet_01v8     w=20   l=2    ad=5.8   as=5.8   pd=40.58 ps=40.58 $ 20 uA
xm1      cmout  scm    tail   vss   sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58 $ density of the OTA pair, so both tails sit alike
xm2      dref   vcm    tail   vss   sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58  $ matches xm1
xm3      cmout  cmout  vdda   vdda  sky130_fd_pr__pfet_01v8_lvt w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58 $ half the density-matched OTA load
xm4      dref   dref   vdda   vdda  sky130_fd_pr__pfet_01v8_lvt w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58  $ matches xm3

* ----------------------------------------------------------------------------
* Plate-level buffer
* ----------------------------------------------------------------------------
* The unselected bank units take their top-plate level from this follower,
* not from VCM itself. Through those units the virtual grounds' common mode
* kicks the 50 kOhm VCM node, which, as the CMFB reference, turned the
* common-mode loop unstable in reset.
xm21     bx     vcm    btail  vss   sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58  $ follower pair, 15 uA a side
xm22     vcmb   vcmb   btail  vss   sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58  $ matches xm21
xm23     bx     bx     vdda   vdda  sky130_fd_pr__pfet_01v8_lvt w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58  $ mirror load, 15 uA
xm24     vcmb   bx     vdda   vdda  sky130_fd_pr__pfet_01v8_lvt w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58  $ matches xm23
xm25     btail  ibias  vss    vss   sky130_fd_pr__nfet_01v8     w=30   l=2    ad=8.7   as=8.7   pd=60.58 ps=60.58 $ 30 uA, slews the unselected plates from a rail within the wake phase
xcb      vcmb   vss          sky130_fd_pr__cap_mim_m3_1  w=16 l=16

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
xpb      ibias  enb    vss    vss   sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ bias gate to VSS in power-down, long against leakage
xpu1     cmout  en     vdda   vdda  sky130_fd_pr__pfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ keeps the OTA loads off in power-down
xpu2     dref   en     vdda   vdda  sky130_fd_pr__pfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ reference diode off in power-down
xpu3     bx     en     vdda   vdda  sky130_fd_pr__pfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ follower load off in power-down

* ----------------------------------------------------------------------------
* Wire loads (estimated)
* ----------------------------------------------------------------------------
cw1      scm    vss    5f
cw2      cmout  vss    10f
.ends lt_cmfb
