* bankstep.sp   Feedback-bank capacitance at every capacitor code
* ============================================================================
* The core is powered down (EN low) and both sides of the bank are driven
* from their outputs in antiphase, with every other node at its integrating
* DC level. The virtual grounds are held by sources, so the quadrature part
* of their current is the bank's own capacitance between output and virtual
* ground. The OTA takes no part, so mismatch can't rail an operating point.

.include $ROOT/spice/lt_core.spice
.include $ROOT/spice/lt_bankswitch.spice

.param code = 12
.param level = 0.8

* ----------------------------------------------------------------------------
* Supply, power-down and levels
* ----------------------------------------------------------------------------
vdda   vdda   0      {vdd}
ven    en_s   0      0
venb   enb_s  0      {vdd}
ren    en_s   en     100
renb   enb_s  enb    100

* Outputs driven in antiphase, virtual grounds held at the same level
vop    op     0      dc {level} ac 1
von    on     0      dc {level} ac 1 180
vgp    vgp    0      {level}
vgn    vgn    0      {level}

* Reference ends of the input resistors, VCM and the plate level
vref   ref_s  0      {level}
rap    ref_s  ap     100
ran    ref_s  an     100
vcm    cm_s   0      {level}
rcm    cm_s   vcm    50k
vcb    vcmb   0      {level}

* ----------------------------------------------------------------------------
* Capacitor code
* ----------------------------------------------------------------------------
vt4    t4_s   0      {vdd*(floor(code/16) - 2*floor(code/32))}
vt3    t3_s   0      {vdd*(floor(code/8) - 2*floor(code/16))}
vt2    t2_s   0      {vdd*(floor(code/4) - 2*floor(code/8))}
vt1    t1_s   0      {vdd*(floor(code/2) - 2*floor(code/4))}
vt0    t0_s   0      {vdd*(code - 2*floor(code/2))}
rt4    t4_s   t4     100
rt3    t3_s   t3     100
rt2    t2_s   t2     100
rt1    t1_s   t1     100
rt0    t0_s   t0     100
vt4b   t4b_s  0      {vdd - vdd*(floor(code/16) - 2*floor(code/32))}
vt3b   t3b_s  0      {vdd - vdd*(floor(code/8) - 2*floor(code/16))}
vt2b   t2b_s  0      {vdd - vdd*(floor(code/4) - 2*floor(code/8))}
vt1b   t1b_s  0      {vdd - vdd*(floor(code/2) - 2*floor(code/4))}
vt0b   t0b_s  0      {vdd - vdd*(code - 2*floor(code/2))}
rt4b   t4b_s  t4b    100
rt3b   t3b_s  t3b    100
rt2b   t2b_s  t2b    100
rt1b   t1b_s  t1b    100
rt0b   t0b_s  t0b    100

* ----------------------------------------------------------------------------
* Core and its bank switches
* ----------------------------------------------------------------------------
xcore  an ap vgp vgn op on op on qp qn bp4 bp3 bp2 bp1 bp0 bn4 bn3 bn2 bn1 bn0
+      vcm vcmb ibota ibcm en enb vdda 0 lt_core
xswp   op vcmb bp4 bp3 bp2 bp1 bp0 t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b vdda 0 lt_bankswitch
xswn   on vcmb bn4 bn3 bn2 bn1 bn0 t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b vdda 0 lt_bankswitch

.control
set num_threads=1
save i(vgp) i(vgn)

* 10 kHz keeps the switch resistance out of the quadrature part
let freq = 10e3
let cp = vector(32)
let cn = vector(32)
let supply = @vdda[dc]
let weight = 0
let level = 0
let k = 0

* The code sources are set by alter, because a reset per code reads the
* whole netlist again
while k < 32
  let weight = 16
  foreach bit 4 3 2 1 0
    let level = supply*(floor(k/weight) - 2*floor(k/(2*weight)))
    alter vt$bit dc = $&level
    let level = supply - level
    alter vt{$bit}b dc = $&level
    let weight = weight/2
  end
  ac lin 1 10k 10k
  let cp[k] = abs(imag(i(vgp)))/(2*pi*freq)
  let cn[k] = abs(imag(i(vgn)))/(2*pi*freq)
  let k = k + 1
end

* Positive side, as judged
let c_centre = (cp[15] + cp[16])/2
let steps = cp[1,31] - cp[0,30]
let step_pct = 100*vecmax(steps)/c_centre
let span_high = cp[31]/c_centre - 1
let span_low = 1 - cp[0]/c_centre
let span_pct = 100*min(span_high, span_low)
let c_centre_pf = c_centre*1e12

* Mean of both sides, which sets the differential RC
let cm = (cp + cn)/2
let cm_centre = (cm[15] + cm[16])/2
let steps_mean = cm[1,31] - cm[0,30]
let step_mean_pct = 100*vecmax(steps_mean)/cm_centre
let step_n_pct = 100*vecmax(cn[1,31] - cn[0,30])/((cn[15] + cn[16])/2)

print cp cn
echo "step_pct = $&step_pct"
echo "span_pct = $&span_pct"
echo "c_centre_pf = $&c_centre_pf"
echo "step_n_pct = $&step_n_pct"
echo "step_mean_pct = $&step_mean_pct"
.endc
.end
