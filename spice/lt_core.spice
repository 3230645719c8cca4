* ============================================================================
* lt_core.spice   Drawn integrator core: OTA, CMFB, resistors, MIM banks
* ============================================================================

.subckt lt_core an ap vgp vgn op on oap oan qp qn
+ b4p b3p b2p b1p b0p b4n b3n b2n b1n b0n vcm vcmb ibota ibcm en enb vdda vss

* ============================================================================
* OTA, two-stage Miller
* ============================================================================
* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xmob     ibota  ibota  vss    vss    sky130_fd_pr__nfet_01v8     w=10   l=2    ad=2.9   as=2.9   pd=20.58 ps=20.58 $ 10 uA diode
xmot     otail  ibota  vss    vss    sky130_fd_pr__nfet_01v8     w=40   l=2    ad=11.6  as=11.6  pd=80.58 ps=80.58 $ 40 uA, L = 2 keeps the CMFB balance

* ----------------------------------------------------------------------------
* Input pair and loads
* ----------------------------------------------------------------------------
xmo1     d1     vgn    otail  vss    sky130_fd_pr__nfet_01v8_lvt w=20   l=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58 $ gm/Id 20, 0.8 V common mode
xmo2     d2     vgp    otail  vss    sky130_fd_pr__nfet_01v8_lvt w=20   l=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58  $ matches xmo1
xmo3     d1     cmout  vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=22   l=1    ad=6.38  as=6.38  pd=44.58 ps=44.58 $ 22 uA, set by the CMFB
xmo4     d2     cmout  vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=22   l=1    ad=6.38  as=6.38  pd=44.58 ps=44.58  $ matches xmo3

* Bleeders pull the first stage low when the pair is starved. Without them
* the integrator can wake with both outputs, and so the inputs, held at VSS.
xmo9     d1     ibota  vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 2 uA
xmo10    d2     ibota  vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ matches xmo9

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
xmo5     oap    d1     vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=60   l=1    ad=17.4  as=17.4  pd=120.6 ps=120.6 $ 60 uA, density of the loads
xmo6     oan    d2     vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=60   l=1    ad=17.4  as=17.4  pd=120.6 ps=120.6  $ matches xmo5
xmo7     oap    ibota  vss    vss    sky130_fd_pr__nfet_01v8     w=60   l=2    ad=17.4  as=17.4  pd=120.6 ps=120.6 $ 60 uA, 0.3 V swing floor
xmo8     oan    ibota  vss    vss    sky130_fd_pr__nfet_01v8     w=60   l=2    ad=17.4  as=17.4  pd=120.6 ps=120.6  $ matches xmo7

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* Rz (6.3 kOhm) puts the zero below the crossover. The reset loop at ff_hot
* wants it larger and the integrating loop at ss_cold smaller.
xrz1     d1     z1     vss    sky130_fd_pr__res_high_po   w=1 l=18   $ 71 deg in reset at ff_hot, 72 deg at ss_cold
xrz2     d2     z2     vss    sky130_fd_pr__res_high_po   w=1 l=18   $ matches xrz1
xcc1     z1     oap    sky130_fd_pr__cap_mim_m3_1  w=36 l=36   $ 2.6 pF Miller capacitor, 71 deg in reset at ff_hot with xrz1
xcc2     z2     oan    sky130_fd_pr__cap_mim_m3_1  w=36 l=36   $ matches xcc1

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
xpob     ibota  enb    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long against leakage
xpou1    d1     en     vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ keeps the output PMOS off
xpou2    d2     en     vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ matches xpou1

* ----------------------------------------------------------------------------
* Wake-up pull-down
* ----------------------------------------------------------------------------
* Power-down leaves the outputs at VSS and d1, d2 at VDDA, and the bleeders
* alone discharge the Miller capacitors. While the sensed output common mode
* is low, each first-stage node gets 10 uA more pull-down. sx falls at 0.58 to
* 0.64 V of sensed common mode in a wake-up, from ff_hot to ss_cold.
xms1     sx     scm    vss    vss    sky130_fd_pr__nfet_01v8_lvt w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ LVT sense, releases below the 0.8 V common mode
xms2     sx     enb    vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 0.8 to 2.2 uA of pull-up, off in power-down
xms3     sx     enb    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ holds sx low in power-down
xms4     d1     sx     kp     vss    sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ switch, 10 uA set below
xms5     d2     sx     kn     vss    sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ matches xms4
xms6     kp     ibota  vss    vss    sky130_fd_pr__nfet_01v8     w=10   l=2    ad=2.9   as=2.9   pd=20.58 ps=20.58 $ 10 uA, 1:1 with the OTA diode
xms7     kn     ibota  vss    vss    sky130_fd_pr__nfet_01v8     w=10   l=2    ad=2.9   as=2.9   pd=20.58 ps=20.58 $ matches xms6

* ============================================================================
* Common-mode feedback
* ============================================================================
* ----------------------------------------------------------------------------
* Sense network
* ----------------------------------------------------------------------------
* 1 MOhm each side, four segments
xrsp1    op     sp1    vss    sky130_fd_pr__res_high_po   w=1 l=770   $ 0.25 MOhm segment, 1 MOhm a side loads the outputs lightly
xrsp2    sp1    sp2    vss    sky130_fd_pr__res_high_po   w=1 l=770   $ as xrsp1
xrsp3    sp2    sp3    vss    sky130_fd_pr__res_high_po   w=1 l=770   $ as xrsp1
xrsp4    sp3    scm    vss    sky130_fd_pr__res_high_po   w=1 l=770   $ as xrsp1
xrsn1    on     sn1    vss    sky130_fd_pr__res_high_po   w=1 l=770   $ matches xrsp1
xrsn2    sn1    sn2    vss    sky130_fd_pr__res_high_po   w=1 l=770   $ as xrsn1
xrsn3    sn2    sn3    vss    sky130_fd_pr__res_high_po   w=1 l=770   $ as xrsn1
xrsn4    sn3    scm    vss    sky130_fd_pr__res_high_po   w=1 l=770   $ as xrsn1
xcsp     op     scm    sky130_fd_pr__cap_mim_m3_1  w=7 l=7   $ about 0.1 pF, bypasses the 1 MOhm sense above about 2 MHz
xcsn     on     scm    sky130_fd_pr__cap_mim_m3_1  w=7 l=7   $ matches xcsp

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------
xmcb     ibcm   ibcm   vss    vss    sky130_fd_pr__nfet_01v8     w=10   l=2    ad=2.9   as=2.9   pd=20.58 ps=20.58 $ 10 uA diode
xmct     ctail  ibcm   vss    vss    sky130_fd_pr__nfet_01v8     w=20   l=2    ad=5.8   as=5.8   pd=40.58 ps=40.58 $ 20 uA
xmc1     cmout  scm    ctail  vss    sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58 $ density of the OTA pair, so both tails sit alike
xmc2     dref   vcm    ctail  vss    sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58  $ matches xmc1
xmc3     cmout  cmout  vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58 $ half the density-matched OTA load
xmc4     dref   dref   vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58  $ matches xmc3

* ----------------------------------------------------------------------------
* Plate-level buffer
* ----------------------------------------------------------------------------
* The unselected bank units take their top-plate level from this follower,
* not from VCM itself. Through those units the virtual grounds' common mode
* kicks the 50 kOhm VCM node, which, as the CMFB reference, turned the
* common-mode loop unstable in reset.
xmf1     bx     vcm    btail  vss    sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58  $ follower pair, 15 uA a side
xmf2     vcmb   vcmb   btail  vss    sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58  $ matches xmf1
xmf3     bx     bx     vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58  $ mirror load, 15 uA
xmf4     vcmb   bx     vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58  $ matches xmf3
xmf5     btail  ibcm   vss    vss    sky130_fd_pr__nfet_01v8     w=30   l=2    ad=8.7   as=8.7   pd=60.58 ps=60.58 $ 30 uA, slews the unselected plates from a rail within the wake phase
xcb      vcmb   vss    sky130_fd_pr__cap_mim_m3_1  w=16 l=16   $ 0.5 pF holds the plate level against switching kicks

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
xpcb     ibcm   enb    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ bias gate to VSS in power-down, long against leakage
xpcu1    cmout  en     vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ keeps the OTA loads off in power-down
xpcu2    dref   en     vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ reference diode off in power-down
xpcu3    bx     en     vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ follower load off in power-down

* ============================================================================
* Input and reset resistors
* ============================================================================
* 408 kOhm per side, 2 um wide so that the poly CD of the MOS corners moves
* R by half as much as at 1 um. The code range then reaches the 4.0 us target
* with equal room at the lowest-RC and the highest-RC parts.
xrn1     an     rn1    vss    sky130_fd_pr__res_high_po   w=2 l=625.86  $ 102 kOhm, a quarter of the input resistor
xrn2     rn1    rn2    vss    sky130_fd_pr__res_high_po   w=2 l=625.86  $ as xrn1
xrn3     rn2    rn3    vss    sky130_fd_pr__res_high_po   w=2 l=625.86  $ as xrn1
xrn4     rn3    vgp    vss    sky130_fd_pr__res_high_po   w=2 l=625.86  $ as xrn1
xrp1     ap     rp1    vss    sky130_fd_pr__res_high_po   w=2 l=625.86  $ matches xrn1
xrp2     rp1    rp2    vss    sky130_fd_pr__res_high_po   w=2 l=625.86  $ as xrp1
xrp3     rp2    rp3    vss    sky130_fd_pr__res_high_po   w=2 l=625.86  $ as xrp1
xrp4     rp3    vgn    vss    sky130_fd_pr__res_high_po   w=2 l=625.86  $ as xrp1

* 4.2 kOhm, 6 kOhm with the reset switch outside the core
xrrp     qp     op     vss    sky130_fd_pr__res_high_po   w=1 l=12   $ 4.2 kOhm, reset settles to 0.1 % in 1 us at code 31
xrrn     qn     on     vss    sky130_fd_pr__res_high_po   w=1 l=12   $ matches xrrp

* ============================================================================
* Feedback capacitor banks
* ============================================================================
* Per side Cf = 35 units and binary bits of 1 to 16 units, 10 x 10 um each.
* Top plates (first terminal) go to the output or the bit's switch node,
* bottom plates to the virtual ground.

* ----------------------------------------------------------------------------
* Positive side
* ----------------------------------------------------------------------------
* Fixed part, 35 units
xcfp1    op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp2    op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp3    op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp4    op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp5    op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp6    op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp7    op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp8    op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp9    op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp10   op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp11   op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp12   op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp13   op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp14   op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp15   op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp16   op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp17   op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp18   op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp19   op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp20   op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp21   op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp22   op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp23   op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp24   op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp25   op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp26   op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp27   op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp28   op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp29   op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp30   op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp31   op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp32   op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp33   op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp34   op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfp35   op     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit

* Binary units 1, 2, 4, 8, 16
xc0p_1   b0p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc1p_1   b1p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc1p_2   b1p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc2p_1   b2p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc2p_2   b2p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc2p_3   b2p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc2p_4   b2p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc3p_1   b3p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc3p_2   b3p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc3p_3   b3p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc3p_4   b3p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc3p_5   b3p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc3p_6   b3p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc3p_7   b3p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc3p_8   b3p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4p_1   b4p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4p_2   b4p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4p_3   b4p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4p_4   b4p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4p_5   b4p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4p_6   b4p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4p_7   b4p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4p_8   b4p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4p_9   b4p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4p_10  b4p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4p_11  b4p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4p_12  b4p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4p_13  b4p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4p_14  b4p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4p_15  b4p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4p_16  b4p     vgp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit

* ----------------------------------------------------------------------------
* Negative side
* ----------------------------------------------------------------------------
* Fixed part, 35 units
xcfn1    on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn2    on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn3    on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn4    on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn5    on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn6    on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn7    on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn8    on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn9    on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn10   on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn11   on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn12   on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn13   on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn14   on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn15   on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn16   on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn17   on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn18   on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn19   on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn20   on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn21   on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn22   on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn23   on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn24   on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn25   on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn26   on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn27   on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn28   on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn29   on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn30   on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn31   on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn32   on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn33   on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn34   on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit
xcfn35   on     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ Cf unit

* Binary units 1, 2, 4, 8, 16
xc0n_1   b0n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc1n_1   b1n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc1n_2   b1n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc2n_1   b2n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc2n_2   b2n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc2n_3   b2n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc2n_4   b2n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc3n_1   b3n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc3n_2   b3n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc3n_3   b3n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc3n_4   b3n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc3n_5   b3n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc3n_6   b3n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc3n_7   b3n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc3n_8   b3n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4n_1   b4n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4n_2   b4n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4n_3   b4n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4n_4   b4n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4n_5   b4n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4n_6   b4n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4n_7   b4n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4n_8   b4n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4n_9   b4n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4n_10  b4n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4n_11  b4n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4n_12  b4n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4n_13  b4n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4n_14  b4n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4n_15  b4n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
xc4n_16  b4n     vgn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ bit unit
.ends lt_core
