* ota_gain.sp   OTA incremental gain against the output difference
* ============================================================================
* For the OTA characteristic a servo sets the output difference to a target
* at DC through the references. Its low-pass (1 GOhm, 1 F) leaves it open at
* 1 Hz, so the AC gain at each target is the OTA's incremental gain there,
* the output difference over the difference of the virtual grounds. The
* ramp only rises from the reset level and the circuit is symmetric, so the
* targets run from 0 to 1.6 V, where VON reaches VSS. Every operating point
* needs gmin stepping (about 0.7 s with its AC point), so the step is 50 mV.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lt_integrator.spice
.include $ROOT/spice/lt_top.spice
.include $ROOT/bench/lib/bench_bias.spice

* ----------------------------------------------------------------------------
* Supply, references and bias
* ----------------------------------------------------------------------------
vdda   vdda   0      {vdd}
vdm    dm     dms    dc 0 ac 1
brp    vrp_s  0      v = 0.8 + v(dm)/2
brn    vrn_s  0      v = 0.8 - v(dm)/2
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
* Output servo
* ----------------------------------------------------------------------------
vtg    target 0      dc 0
bse    serr   0      v = v(target) - v(op) + v(on)
rsf    serr   sfilt  1G
csf    sfilt  0      1
bsv    dms    0      v = v(sfilt)

* ----------------------------------------------------------------------------
* Control pins, integrating at code 12
* ----------------------------------------------------------------------------
ven    en_s   0      {vdd}
venb   enb_s  0      0
vrst   rst_s  0      0
vb4    bit4   0      0
vb3    bit3   0      1
vb2    bit2   0      1
vb1    bit1   0      0
vb0    bit0   0      0
bt4    t4_s   0      v = v(vdda)*v(bit4)
bt3    t3_s   0      v = v(vdda)*v(bit3)
bt2    t2_s   0      v = v(vdda)*v(bit2)
bt1    t1_s   0      v = v(vdda)*v(bit1)
bt0    t0_s   0      v = v(vdda)*v(bit0)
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

.options klu

* Every target solves its operating point afresh, through the servo's high
* DC loop gain. Started from zero, some targets at ff_hot settled on dead
* states (gains of 0.02 to 1.7), so the outputs and virtual grounds start
* near VCM.
.nodeset v(op)=0.8 v(on)=0.8 v(xint.xloop.vgp)=0.8 v(xint.xloop.vgn)=0.8

.control
set num_threads=1
save v(op) v(on) v(vrefp) v(vrefn) v(xint.xloop.vgp) v(xint.xloop.vgn)

* Loop variables live in the const plot, which every later plot can see
setplot const
let n = 0
let level = 0
let gain0 = 0
let last = 0
let points = 33
let step = 0.05

* ----------------------------------------------------------------------------
* OTA characteristic at code 12
* ----------------------------------------------------------------------------
op
let vcm_out = (v(op) + v(on))/2
echo "vcm_out = $&vcm_out"

while n < points
  let level = n*step
  alter vtg dc = $&level
  ac lin 1 1 1
  let gain = mag((v(op) - v(on))/(v(xint.xloop.vgn) - v(xint.xloop.vgp)))
  if n = 0
    let gain0 = gain
    echo "ota_gain_ramp_low = $&gain"
  end
  if n = 20
    echo "ota_gain_ramp_high = $&gain"
  end
  if n < 10
    echo "ota_level_0$&n = $&level"
    echo "ota_gain_0$&n = $&gain"
  else
    echo "ota_level_$&n = $&level"
    echo "ota_gain_$&n = $&gain"
  end
  let last = gain
  let n = n + 1
end

* The swept range must reach the collapse of the gain
if last >= gain0/10
  echo "the gain at the last target is still $&last, above a tenth of its balance value"
  quit 1
end
.endc
.end
