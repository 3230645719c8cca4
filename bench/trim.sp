* trim.sp   RC product of the integrator at every capacitor code
* ============================================================================
* RC is read from a short ramp at the converter's own reference levels, through
* the same source resistors and VCM divider. An AC reading needs both
* references at VCM, because the integrator has no DC feedback, and it read
* 0.85 % high at ss_cold, where both reference switches conduct least at VCM.
* RC is referred to the source difference, so it includes the divider's drop
* in the 100 Ohm sources, as the converter's ramp does.

.include $ROOT/spice/lt_integrator.spice
.include $ROOT/spice/lt_bankswitch.spice
.include $ROOT/spice/lt_top.spice
.include $ROOT/bench/lib/bench_bias.spice

.param code = 12
.param refp = 1.05
.param refn = 0.55

* ----------------------------------------------------------------------------
* Supply, references and bias
* ----------------------------------------------------------------------------
vdda   vdda   0      {vdd}
vrp    vrp_s  0      {refp}
vrn    vrn_s  0      {refn}
rrp    vrp_s  vrefp  100
rrn    vrn_s  vrefn  100

* VCM divider and its switches, as drawn in lt_top
xsp    vrefp  enb    vcm_a  vdda   sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrc1   vcm_a  vcm    0      sky130_fd_pr__res_high_po w=1 l=150
xrc2   vcm    vcm_b  0      sky130_fd_pr__res_high_po w=1 l=150
xsn    vcm_b  en     vrefn  0      sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcv1   vcm    0      sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* The converter's own bias chain, its comparator branch into a copy of the
* comparator's reference diode
xib    ibias  vdda   bench_ibias
xbias  ibias  en     enb    ibota  ibcm   ibcmp  vdda   0      lt_bias
xcd    ibcmp  ibcmp  0      0      sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Control pins, reset released at 0.2 us
* ----------------------------------------------------------------------------
ven    en_s   0      {vdd}
venb   enb_s  0      0
vrst   rst_s  0      pwl(0 {vdd} 0.2u {vdd} 0.2005u 0)
vt4    t4_s   0      {vdd*(floor(code/16) - 2*floor(code/32))}
vt3    t3_s   0      {vdd*(floor(code/8) - 2*floor(code/16))}
vt2    t2_s   0      {vdd*(floor(code/4) - 2*floor(code/8))}
vt1    t1_s   0      {vdd*(floor(code/2) - 2*floor(code/4))}
vt0    t0_s   0      {vdd*(code - 2*floor(code/2))}
ren    en_s   en     100
renb   enb_s  enb    100
rrst   rst_s  rst    100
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
save v(op) v(on) v(vrp_s) v(vrn_s)

* RC from the ramp between 0.5 and 4.1 us after the release, about the span
* of a calibration ramp, on a 20 ns grid. A code whose ramp is missing, short
* or bent by more than 1 % keeps RC at zero, and no figure is printed.
let first = 35
let last = 215
let middle = 125
let rc = vector(32)*0
let bent = vector(32)*0
let supply = @vdda[dc]
let weight = 0
let level = 0
let k = 0

* The code sources are set by alter, because a reset per code reads the
* whole netlist again
while k < 32
  destroy all
  let weight = 16
  foreach bit 4 3 2 1 0
    let level = supply*(floor(k/weight) - 2*floor(k/(2*weight)))
    alter vt$bit dc = $&level
    let weight = weight/2
  end
  tran 20n 4.35u 0 20n
  linearize v(op) v(on) v(vrp_s) v(vrn_s)
  let ramp = v(op) - v(on)
  let reference = v(vrp_s) - v(vrn_s)
  if length(ramp) > last
    let rise = ramp[last] - ramp[first]
    let bend = (ramp[middle] - (ramp[first] + ramp[last])/2)/rise
    let bent[k] = bend
    if abs(bend) < 0.01
      let rc[k] = reference[first]*(time[last] - time[first])/rise
    end
  end
  let k = k + 1
end

let rc_centre = (rc[15] + rc[16])/2
let span_high = rc[31]/rc_centre - 1
let span_low = 1 - rc[0]/rc_centre
let span_pct = 100*min(span_high, span_low)
let steps = rc[1,31] - rc[0,30]
let step_pct = 100*vecmax(steps)/rc_centre
let rc_code0_us = rc[0]*1e6
let rc_code12_us = rc[12]*1e6
let rc_code31_us = rc[31]*1e6
print rc bent
if vecmin(rc) > 0
  echo "span_pct = $&span_pct"
  echo "step_pct = $&step_pct"
  echo "rc_code0_us = $&rc_code0_us"
  echo "rc_code12_us = $&rc_code12_us"
  echo "rc_code31_us = $&rc_code31_us"
else
  echo "trim: a ramp failed, so no figure is printed"
end
.endc
.end
