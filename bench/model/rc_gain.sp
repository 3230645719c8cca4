* rc_gain.sp   Integrator RC and lag at every code
* ============================================================================
* Both references sit at VCM and carry only the difference dm, so the
* integrator rests at its symmetric operating point with the reset open.
* RC is read as the trim bench reads it, from the quadrature output at
* 10 kHz per volt of difference at the reference pins. The network alone
* (rc_network_code12, the current through the input resistors over the rate
* across the banks) leaves out the OTA's share of the slope.
*
* The lag of the closed integrator at each code is the first-order time
* constant of its response at 310 kHz, lag = -Re(1/H)/(w Im(1/H)). There the
* finite-gain leak adds under 0.05 ns and the second-order terms under 0.3 %.
* The input resistors' own delay is in it, so the model takes only its
* change from code to code.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lt_integrator.spice
.include $ROOT/spice/lt_top.spice
.include $ROOT/bench/lib/bench_bias.spice

* ----------------------------------------------------------------------------
* Supply, references and bias
* ----------------------------------------------------------------------------
vdda   vdda   0      {vdd}
vdm    dm     0      dc 0 ac 1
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

.options klu

* Every code solves its operating point afresh. Started from zero, some
* codes at ff_hot settled only through the transient operating point, so
* the outputs and virtual grounds start near VCM.
.nodeset v(op)=0.8 v(on)=0.8 v(xint.xloop.vgp)=0.8 v(xint.xloop.vgn)=0.8

.control
set num_threads=1
save v(op) v(on) v(vrefp) v(vrefn) v(xint.xloop.vgp) v(xint.xloop.vgn)

* Loop variables live in the const plot, which every later plot can see
setplot const
let k = 0
let bit = 0

* ----------------------------------------------------------------------------
* RC and lag at every code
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
  ac lin 3 10k 310k
  let vrd = v(vrefp) - v(vrefn)
  let vgd = v(xint.xloop.vgn) - v(xint.xloop.vgp)
  let vod = v(op) - v(on)
  let inverse = vrd/vod
  let omega = 2*pi*real(frequency)
  let rc = -1/(omega[0]*imag(vod[0]/vrd[0]))
  let lag = -real(inverse[2])/(omega[2]*imag(inverse[2]))
  echo "rc_code$&k = $&rc"
  echo "lag_code$&k = $&lag"
  if k = 12
    let rc_network = imag((vrd[0] - vgd[0])/(vgd[0] + vod[0]))/omega[0]
    echo "rc_network_code12 = $&rc_network"
  end
  let k = k + 1
end
.endc
.end
