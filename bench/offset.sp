* offset.sp   Untrimmed offset of sampler and comparator
* ============================================================================
* The input is held at VIN = VLO + 64 LSB. After the usual reset, swap and
* a fast ramp to 5 LSB below that point, the bench ramp rises by 1/16 LSB per
* clock. The offset is the ramp difference at the first edge that reads
* crossed, taken from its auto-zero value, less the held difference and half
* a ramp step, in LSB (1 V/256). The coupling gain is 1 by design (Cr = 2 a
* Cc, within 0.1 % from 0.2 to 1.0 V at tt), so no gain correction is
* applied and any sample's gain mismatch at 64 LSB counts as offset.
* A decision outside the slow window prints no figure, so the run fails.

.include $ROOT/bench/lib/bench_bias.spice

.param lsb   = {1/256}
.param vhold = {64*lsb}
.param tclk  = 31.25n
.param tramp = {11*tclk + 1n}
.param tslow = {tramp + 8*tclk}
.param tend  = {tslow + 160*tclk}
.param vstart = {vhold - 5*lsb}
.param vstop  = {vhold + 5*lsb}

* ----------------------------------------------------------------------------
* Supplies, levels and bias
* ----------------------------------------------------------------------------
vdda  vdda   0 {vdd}
vlo   vlo_s  0 0.1
rlo   vlo_s  vlo 1k
vmd   vmid_s 0 0.6
rmd   vmid_s vmid 1k
vvin  vin_s  0 {0.1 + vhold}
rin   vin_s  vin 10k
xib   ib vdda bench_ibias

* ----------------------------------------------------------------------------
* Clock and controls
* ----------------------------------------------------------------------------
* Rising clock edges at k x 31.25 ns, controls 1 ns after edges 8, 9 and 10
vclk  clk_s 0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n 31.25n)
rclk  clk_s clk 50
vtrk  trk_s 0 pwl(0 {vdd} {8*tclk + 1n} {vdd} {8*tclk + 1.5n} 0)
vaz   az_s  0 pwl(0 {vdd} {9*tclk + 1n} {vdd} {9*tclk + 1.5n} 0)
vswp  swp_s 0 pwl(0 0 {10*tclk + 1n} 0 {10*tclk + 1.5n} {vdd})
vsel  sel_s 0 0
ven   en_s  0 {vdd}
rtrk  trk_s trk 50
raz   az_s  az  50
rswp  swp_s swp 50
rsel  sel_s sel 50
ren   en_s  en  50

* ----------------------------------------------------------------------------
* Integrator stand-in
* ----------------------------------------------------------------------------
vrp   rp_s 0 pwl(0 0.8 {tramp} 0.8 {tslow} {0.8 + vstart/2} {tend} {0.8 + vstop/2})
vrn   rn_s 0 pwl(0 0.8 {tramp} 0.8 {tslow} {0.8 - vstart/2} {tend} {0.8 - vstop/2})
rrp   rp_s rp 1k
rrn   rn_s rn 1k

* ----------------------------------------------------------------------------
* Sampler and comparator
* ----------------------------------------------------------------------------
xs   vin vmid vlo trk sel swp cp cn vdda 0 lt_sampler
xc   cp cn rp rn az clk out ib en vdda 0 lt_comparator
cwp  cp  0 15f                    $ wire loads as at the top level
cwn  cn  0 15f
cout out 0 10f                    $ sequencer input

.control
set num_threads=1
save v(out) v(rp) v(rn)

let tclk   = 31.25e-9
let lsb    = 1/256
let vhold  = 64*lsb
let tslow  = 19*tclk + 1e-9
let tfirst = 11*tclk + 25e-9

* Nothing after the first decision is read, so the run stops at the first
* time point past it.
stop when time > $&tfirst when v(out) > 0.9
tran 0.2n 5.6u 0 1n

let vr     = v(rp) - v(rn)

meas tran vraz find vr at=280n
meas tran tout when v(out)=0.9 rise=1 from=$&tfirst
let kedge = floor(tout/tclk)
let tedge = kedge*tclk + 0.25e-9
meas tran vredge find vr at=$&tedge

if tedge > tslow
  let offset = (vredge - vraz - vhold - lsb/32)/lsb
  echo "offset_lsb = $&offset"
else
  echo "decision before the slow ramp, offset below -5 LSB"
end
.endc
.end
