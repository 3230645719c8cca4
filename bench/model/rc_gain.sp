* rc_gain.sp   Integrator RC at every code, OTA gain and swing
* ============================================================================
* Both references sit at VCM and carry only the difference dm, so the
* integrator rests at its symmetric operating point with the reset open.
* RC is read as the trim bench reads it, from the quadrature output at
* 10 kHz per volt of difference at the reference pins. The OTA's finite
* bandwidth costs a ramp about 0.3 % of its slope, and this reading keeps
* most of that loss, while the network alone (rc_network_code12, the current
* through the input resistors over the rate across the banks) leaves it out.
* The OTA gain is the output difference over the difference of the virtual
* grounds at 1 Hz, read through the integrator's own ports with the
* common-mode loop closed.
*
* For the swing, a servo sets the output difference to a target at DC
* through the references. Its low-pass (1 GOhm, 1 F) leaves it open at 1 Hz,
* so the AC gain at each target is the OTA's small-signal gain there. Each
* edge of the range is bisected to the target where that gain falls to half
* of its value at the balance. Every operating point of this circuit needs
* gmin stepping (about 0.5 s), so the search takes eleven a side instead of
* a fine DC sweep.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lt_integrator.spice
.include $ROOT/spice/lt_top.spice
.include $ROOT/bench/lib/bench_bias.spice

.param servo = 0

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
bsv    dms    0      v = servo*v(sfilt)

* ----------------------------------------------------------------------------
* Control pins, integrating, code bits set by alter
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

.control
set num_threads=1
save v(op) v(on) v(vrefp) v(vrefn) v(xint.xloop.vgp) v(xint.xloop.vgn)

* Loop variables live in the const plot, which every later plot can see
setplot const
let freq = 10e3
let k = 0
let bit = 0
let s = 0
let n = 0
let middle = 0
let target = 0
let gain0 = 0
let sides = vector(2)
let sides[0] = 1
let sides[1] = -1
let inner = 0
let outer = 0
let edges = vector(4)

* ----------------------------------------------------------------------------
* RC at every code
* ----------------------------------------------------------------------------
while k < 32
  let bit = floor(k/16) - 2*floor(k/32)
  alter vb4 dc = $&bit
  let bit = floor(k/8) - 2*floor(k/16)
  alter vb3 dc = $&bit
  let bit = floor(k/4) - 2*floor(k/8)
  alter vb2 dc = $&bit
  let bit = floor(k/2) - 2*floor(k/4)
  alter vb1 dc = $&bit
  let bit = k - 2*floor(k/2)
  alter vb0 dc = $&bit
  ac lin 1 10k 10k
  let vrd = v(vrefp) - v(vrefn)
  let vgd = v(xint.xloop.vgn) - v(xint.xloop.vgp)
  let vod = v(op) - v(on)
  let rc = -1/(2*pi*freq*imag(vod/vrd))
  echo "rc_code$&k = $&rc"
  if k = 12
    let rc_network = imag((vrd - vgd)/(vgd + vod))/(2*pi*freq)
    echo "rc_network_code12 = $&rc_network"
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* OTA gain and swing at code 12
* ----------------------------------------------------------------------------
alterparam servo = 1
reset
alter vb4 dc = 0
alter vb3 dc = 1
alter vb2 dc = 1
alter vb1 dc = 0
alter vb0 dc = 0

ac lin 1 1 1
let gain0 = mag((v(op) - v(on))/(v(xint.xloop.vgn) - v(xint.xloop.vgp)))
echo "ota_gain = $&gain0"
op
let vcm_out = (v(op) + v(on))/2
echo "vcm_out = $&vcm_out"

* Bisection of each edge over target differences of 0 to 1.8 V. The AC
* plots hold no DC levels, so each edge's outputs come from one more op.
let s = 0
while s < 2
  let inner = 0
  let outer = 1.8
  let n = 0
  while n < 10
    let middle = (inner + outer)/2
    let target = sides[s]*middle
    alter vtg dc = $&target
    ac lin 1 1 1
    let gain = mag((v(op) - v(on))/(v(xint.xloop.vgn) - v(xint.xloop.vgp)))
    if gain >= gain0/2
      let inner = middle
    else
      let outer = middle
    end
    let n = n + 1
  end
  if inner = 0
    echo "no target keeps half the gain on side $&s"
    quit 1
  end
  if outer = 1.8
    echo "half the gain is kept at a 1.8 V target on side $&s"
    quit 1
  end
  let target = sides[s]*inner
  alter vtg dc = $&target
  op
  let edges[2*s] = v(op)
  let edges[2*s + 1] = v(on)
  let edge_op = v(op)
  let edge_on = v(on)
  echo "edge $&s at target $&target: op $&edge_op, on $&edge_on"
  let s = s + 1
end

* Range that both outputs keep
let ota_out_max = min(edges[0], edges[3])
let ota_out_min = max(edges[1], edges[2])
echo "ota_out_max = $&ota_out_max"
echo "ota_out_min = $&ota_out_min"
.endc
.end
