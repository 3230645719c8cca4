* startup.sp   Enable to settled integrator and preamplifier, three starts
* ============================================================================
* The first two starts put every loop node at one rail. The third is the
* state that power-down leaves, with the outputs and virtual grounds at VSS
* and the first-stage nodes at VDDA, held for 0.2 us with EN low before the
* wake-up. The figure is the worst of the three.

.include $ROOT/spice/lt_top.spice
.include $ROOT/spice/lt_integrator.spice
.include $ROOT/bench/lib/bench_bias.spice
.include $ROOT/bench/lib/bench_sources.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param start = 0
.param ten   = 0.2u
.param hold  = 1

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
vin   vin_s 0 0.6
rin   vin_s vin 10k

* ----------------------------------------------------------------------------
* Control pins at their wake-phase levels
* ----------------------------------------------------------------------------
* From the power-down state, tracking and auto-zero start with EN
ven   en_s  0 pwl(0 0 {ten} 0 {ten + 0.5n} {vddd})
ren   en_s  ana_en 50
vrst  rst_int 0 {vddd}
vtrk  trk     0 pwl(0 {vddd*hold} {ten} {vddd*hold} {ten + 0.5n} {vddd})
vaz   az      0 pwl(0 {vddd*hold} {ten} {vddd*hold} {ten + 0.5n} {vddd})
vsel  sel_mid 0 pwl(0 {vddd*hold} {ten} {vddd*hold} {ten + 0.5n} {vddd})
vswp  swp     0 0
vlat  lat_en  0 0
vt4   trim4   0 0
vt3   trim3   0 {vddd}
vt2   trim2   0 {vddd}
vt1   trim1   0 0
vt0   trim0   0 0

xtop vin vmid vlo vrefp vrefn ibias clk
+ ana_en rst_int trk sel_mid az swp lat_en trim4 trim3 trim2 trim1 trim0
+ cmp vdda vddd 0 lt_top

* ----------------------------------------------------------------------------
* Starting levels
* ----------------------------------------------------------------------------
* Every floating or self-biased node of the loops starts at one rail
.param ic_op = {start}
.param ic_on = {start}
.param ic_vgp = {start}
.param ic_vgn = {start}
.param ic_cmout = {start}
.param ic_vcmb = {start}
.param ic_d1 = {start}
.param ic_d2 = {start}
.param ic_cop = {start}
.param ic_com = {start}
.param ic_xp = {start}
.param ic_xn = {start}
.param ic_vcm = {start}
.ic v(xtop.op)={ic_op}
.ic v(xtop.on)={ic_on}
.ic v(xtop.xint.xloop.vgp)={ic_vgp}
.ic v(xtop.xint.xloop.vgn)={ic_vgn}
.ic v(xtop.xint.xloop.xcore.cmout)={ic_cmout}
.ic v(xtop.xint.xloop.vcmb)={ic_vcmb}
.ic v(xtop.xint.xloop.xcore.d1)={ic_d1}
.ic v(xtop.xint.xloop.xcore.d2)={ic_d2}
.ic v(xtop.xcmp.op)={ic_cop}
.ic v(xtop.xcmp.om)={ic_com}
.ic v(xtop.xcmp.xcore.xp)={ic_xp}
.ic v(xtop.xcmp.xcore.xn)={ic_xn}
.ic v(xtop.vcm)={ic_vcm}

.options klu

.control
set num_threads=1
save v(vdda) v(xtop.op) v(xtop.on) v(xtop.xint.xloop.vcmb) v(xtop.xcmp.op) v(xtop.xcmp.om)
+ v(xtop.xint.xloop.vgp) v(xtop.xint.xloop.vgn) v(xtop.xint.xloop.xcore.cmout) v(xtop.xint.xloop.xcore.d1)
+ v(xtop.xint.xloop.xcore.d2) v(xtop.xcmp.xcore.xp) v(xtop.xcmp.xcore.xn) v(xtop.vcm)
let settle = vector(3)
let rail = vector(1)
let tol = 1e-3
let wake = 0.2e-6

* Each run ends 1 us after the 3 us limit. Every node must then move by
* less than a tenth of the tolerance over the last 0.5 us (250 points), so
* that the final level each settle time is read against is a settled one.
let tail = 250
let run = 0
while run < 3
  if run = 1
    alterparam start = $&rail
    reset
  end

* Power-down start
* An .ic node is held through the transient's operating point, so each one
* is first set to its power-down level from a plain op, which ignores .ic.
  if run = 2
    alterparam hold = 0
    reset
    op
    set names = ( op on vgp vgn cmout vcmb d1 d2 cop com xp xn vcm )
    set nodes = ( xtop.op xtop.on xtop.xint.xloop.vgp xtop.xint.xloop.vgn xtop.xint.xloop.xcore.cmout xtop.xint.xloop.vcmb xtop.xint.xloop.xcore.d1 xtop.xint.xloop.xcore.d2 xtop.xcmp.op xtop.xcmp.om xtop.xcmp.xcore.xp xtop.xcmp.xcore.xn xtop.vcm )
    let k = 1
    foreach name $names
      set node = $nodes[$&k]
      let level = v($node)
      alterparam ic_$name = $&level
      let k = k + 1
    end
    reset
    tran 2n 4.2u
  else
    tran 2n 4.2u uic
    let rail[0] = v(vdda)[0]
  end
  linearize
  let late = 0
  foreach node xtop.op xtop.on xtop.xint.xloop.vcmb xtop.xcmp.op xtop.xcmp.om
    let wave = v($node)
    let final = wave[length(wave) - 1]
    let outside = abs(wave - final) gt tol
    let last = vecmax(outside*time)
    echo "run $&run $node settles at $&last s"
    let drift = abs(wave[length(wave) - 1 - tail] - final)
    if drift > tol/10
      echo "run $&run $node still moves by $&drift V in the last 0.5 us"
      quit 1
    end
    if last > late
      let late = last
    end
  end
  let settle[run] = (late - wake)*1e6
  let run = run + 1
end
setplot const
let settle_us = vecmax(settle)
let settle_low = settle[0]
let settle_high = settle[1]
let settle_real = settle[2]
echo "settle_from_vss_us = $&settle_low"
echo "settle_from_vdda_us = $&settle_high"
echo "settle_from_powerdown_us = $&settle_real"
echo "settle_us = $&settle_us"
.endc
.end
