* ============================================================================
* lt_capbank.spice   Binary MIM feedback capacitor bank
* ============================================================================

.subckt lt_capbank out vg vcm t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b vdda vss

* ----------------------------------------------------------------------------
* Fixed part, 35 units
* ----------------------------------------------------------------------------
xcf1     out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2     out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf3     out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf4     out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf5     out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf6     out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf7     out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf8     out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf9     out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf10    out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf11    out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf12    out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf13    out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf14    out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf15    out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf16    out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf17    out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf18    out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf19    out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf20    out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf21    out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf22    out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf23    out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf24    out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf25    out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf26    out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf27    out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf28    out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf29    out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf30    out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf31    out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf32    out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf33    out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf34    out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf35    out    vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ----------------------------------------------------------------------------
* Binary units
* ----------------------------------------------------------------------------
xc0_1    b0     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1_1    b1     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1_2    b1     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_1    b2     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_2    b2     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_3    b2     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_4    b2     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3_1    b3     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3_2    b3     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3_3    b3     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3_4    b3     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3_5    b3     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3_6    b3     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3_7    b3     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3_8    b3     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4_1    b4     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4_2    b4     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4_3    b4     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4_4    b4     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4_5    b4     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4_6    b4     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4_7    b4     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4_8    b4     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4_9    b4     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4_10   b4     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4_11   b4     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4_12   b4     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4_13   b4     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4_14   b4     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4_15   b4     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4_16   b4     vg     sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ----------------------------------------------------------------------------
* Top-plate switches
* ----------------------------------------------------------------------------
* Switch widths follow the bit weight, so every unit sees the same RC.
* LVT on both sides: regular devices leave a dead zone near mid-rail at 1.62 V.
xno0     b0     t0     out    vss   sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ 0.5 um per unit of the bit
xpo0     b0     t0b    out    vdda  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 2:1 of the NMOS half, LVT
xnv0     b0     t0b    vcm    vss   sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ as xno0
xpv0     b0     t0     vcm    vdda  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ as xpo0
xno1     b1     t1     out    vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 0.5 um per unit of the bit
xpo1     b1     t1b    out    vdda  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 2:1 of the NMOS half, LVT
xnv1     b1     t1b    vcm    vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ as xno1
xpv1     b1     t1     vcm    vdda  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ as xpo1
xno2     b2     t2     out    vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 0.5 um per unit of the bit
xpo2     b2     t2b    out    vdda  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 2:1 of the NMOS half, LVT
xnv2     b2     t2b    vcm    vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ as xno2
xpv2     b2     t2     vcm    vdda  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ as xpo2
xno3     b3     t3     out    vss   sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 0.5 um per unit of the bit
xpo3     b3     t3b    out    vdda  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 2:1 of the NMOS half, LVT
xnv3     b3     t3b    vcm    vss   sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ as xno3
xpv3     b3     t3     vcm    vdda  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58  $ as xpo3
xno4     b4     t4     out    vss   sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 0.5 um per unit of the bit
xpo4     b4     t4b    out    vdda  sky130_fd_pr__pfet_01v8_lvt w=16   l=0.35 ad=4.64  as=4.64  pd=32.58 ps=32.58  $ 2:1 of the NMOS half, LVT
xnv4     b4     t4b    vcm    vss   sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58  $ as xno4
xpv4     b4     t4     vcm    vdda  sky130_fd_pr__pfet_01v8_lvt w=16   l=0.35 ad=4.64  as=4.64  pd=32.58 ps=32.58  $ as xpo4

* ----------------------------------------------------------------------------
* Wire loads (estimated)
* ----------------------------------------------------------------------------
cw0      b0     vss    2f
cw1      b1     vss    4f
cw2      b2     vss    6f
cw3      b3     vss    8f
cw4      b4     vss    10f
.ends lt_capbank
