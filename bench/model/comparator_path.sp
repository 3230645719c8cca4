* comparator_path.sp   Trip, coupling, delay and droop of the comparator path
* ============================================================================
* Sampler, coupling network, auto-zeroed preamplifier and latch, with a bench
* ramp in place of the integrator outputs, at nominal devices. Every run
* starts from the operating point with EN low and follows the sequencer's
* phases: a 96-cycle wake with tracking and auto-zero, then the hold, the
* auto-zero opening and the swap on the next three edges, and the ramp with
* the latch clock from the edge after. Controls change 1 ns after their edge.
*
* Runs 1 to 3 hold 0.1, 0.9 and 0.5 V and sweep the ramp difference fast to
* 4 LSB below the held difference, then by 1/8 LSB per clock. The trip is the
* ramp difference at the first latch edge that reads crossed, less half a
* step, from its level at the auto-zero opening. Run 4 holds 0.5 V, sets the
* ramp 2 LSB (of the coupling found in runs 1 and 2) below the mid-scale
* trip, steps it to 1 LSB above just after a latch edge and keeps it there.
* The next edge gives the decision delay, and the held difference over the
* remaining 3.3 us gives the droop, referred to the converter input. Run 5
* passes the mid-scale trip at 1 LSB a clock, the converter's own rate, and
* gives the preamplifier's lag there, from the ramp reaching the trip of run
* 3 to the last rising zero crossing of the preamplifier output.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lt_top.spice
.include $ROOT/bench/lib/bench_bias.spice

.param lsb    = {1/256}
.param tclk   = 31.25n
.param vhold  = 0.5
.param thold  = {98*tclk + 1n}
.param tramp  = {101*tclk + 1n}
.param tfast  = {tramp + 8*tclk}

* Ramp shape after the fast part: level1 at tfast, level2 at time2, level3
* from time2 + 1 ns to the end
.param level1 = {vhold - 4*lsb}
.param time2  = {tfast + 64*tclk}
.param level2 = {vhold + 4*lsb}
.param level3 = {vhold + 4*lsb}
.param tend   = {time2 + 3*tclk}

* ----------------------------------------------------------------------------
* Supplies, levels and bias
* ----------------------------------------------------------------------------
vdda  vdda   0 {vdd}
vddd  vddd   0 {vddd}
vlo   vlo_s  0 0.1
rlo   vlo_s  vlo 1k
vmd   vmid_s 0 0.6
rmd   vmid_s vmid 1k
vvin  vin_s  0 {0.1 + vhold}
rin   vin_s  vin 10k

* The converter's own bias chain, OTA and CMFB branches into copies of
* their diodes
xib   ibias vdda bench_ibias
xbias ibias en enb ibota ibcm ibcmp vdda 0 lt_bias
xod   ibota ibota 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcmd  ibcm  ibcm  0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ----------------------------------------------------------------------------
* Clock and controls
* ----------------------------------------------------------------------------
* Wake on edge 2, hold on edge 98, auto-zero open on 99, swap on 100, ramp
* on 101. The latch clock is gated on from edge 102, as the clock gate does.
vclk  clk_s 0 pulse(0 {vddd} {102*tclk} 0.5n 0.5n 15.125n 31.25n)
rclk  clk_s clk 50
ven   en_s  0 pwl(0 0 {2*tclk + 1n} 0 {2*tclk + 1.5n} {vdd})
venb  enb_s 0 pwl(0 {vdd} {2*tclk + 1n} {vdd} {2*tclk + 1.5n} 0)
vtrk  trk_s 0 pwl(0 0 {2*tclk + 1n} 0 {2*tclk + 1.5n} {vdd} {thold} {vdd} {thold + 0.5n} 0)
vaz   az_s  0 pwl(0 0 {2*tclk + 1n} 0 {2*tclk + 1.5n} {vdd} {99*tclk + 1n} {vdd} {99*tclk + 1.5n} 0)
vswp  swp_s 0 pwl(0 0 {100*tclk + 1n} 0 {100*tclk + 1.5n} {vdd})
vsel  sel_s 0 0
ren   en_s  en  50
renb  enb_s enb 50
rtrk  trk_s trk 50
raz   az_s  az  50
rswp  swp_s swp 50
rsel  sel_s sel 50

* ----------------------------------------------------------------------------
* Integrator stand-in
* ----------------------------------------------------------------------------
vramp ramp 0 pwl(0 0 {tramp} 0 {tfast} {level1} {time2} {level2} {time2 + 1n} {level3} {tend} {level3})
brp   rp_s 0 v = 0.8 + v(ramp)/2
brn   rn_s 0 v = 0.8 - v(ramp)/2
rrp   rp_s rp 1k
rrn   rn_s rn 1k

* ----------------------------------------------------------------------------
* Sampler and comparator with the top level's wire loads
* ----------------------------------------------------------------------------
xs   vin vmid vlo trk sel swp cp cn vdda 0 lt_sampler
xc   cp cn rp rn az clk out ibcmp en vdda 0 lt_comparator
cwp  cp  0 15f
cwn  cn  0 15f
cout out 0 10f

* The default tolerance moved the trips by up to 0.5 mV at ff_hot against
* reltol=1e-5 with chgtol=1e-16. At 1e-4 they agree within 5 uV.
.options reltol=1e-4

.control
set num_threads=1
save v(out) v(clk) v(rp) v(rn) v(xs.hp) v(xs.hn) v(xc.op) v(xc.om) v(vddd) v(vdda)

* Loop variables live in the const plot, which every later plot can see
setplot const
let lsb = 1/256
let tclk = 31.25e-9
let step = lsb/8
let thold = 98*tclk + 1e-9
let taz = 99*tclk + 1e-9
let tfast = 109*tclk + 1e-9
let tslow = tfast + 2e-9
let holds = vector(3)
let holds[0] = 0.1
let holds[1] = 0.9
let holds[2] = 0.5
let trips = vector(3)
let run = 0
let hold = 0
let low = 0
let high = 0
let t2 = 0
let coupling = 0

* ----------------------------------------------------------------------------
* Runs 1 to 3, trip at three held levels
* ----------------------------------------------------------------------------
* Nothing after the first decision is read, so each run stops at the first
* time point past it.
while run < 3
  let hold = holds[run]
  let low = hold - 4*lsb
  let high = hold + 4*lsb
  alterparam vhold = $&hold
  alterparam level1 = $&low
  alterparam level2 = $&high
  alterparam level3 = $&high
  reset
  op
  let half = v(vdda)/2
  stop when v(out) > $&half
  tran 0.2n 5.55u 0 1n
  delete all

  let vr = v(rp) - v(rn)
  let half = v(vdda)[0]/2
  meas tran vraz find vr at=$&taz
  let vh = v(xs.hp) - v(xs.hn)
  meas tran vhheld find vh at=$&taz
  echo "held_run$&run = $&vhheld"
  meas tran tout when v(out)=$&half rise=1
  let kedge = floor((tout - 0.25e-9)/tclk)
  let tedge = kedge*tclk + 0.25e-9
  if tedge < tslow
    echo "run $&run decided before the slow ramp at $&tedge s"
    quit 1
  end
  meas tran vredge find vr at=$&tedge
  let trips[run] = vredge - vraz - step/2
  let trip = trips[run]
  let decision = tedge - thold
  echo "trip_run$&run = $&trip"
  echo "decision_run$&run = $&decision"
  set wr_singlescale
  set wr_vecnames
  wrdata comparator_trip{$&run}.dat vr v(out) v(clk) v(xs.hp) v(xs.hn)
  let run = run + 1
end

* ----------------------------------------------------------------------------
* Run 4, decision delay at 1 LSB and droop while holding
* ----------------------------------------------------------------------------
let coupling = (trips[1] - trips[0])/(holds[1] - holds[0])
let low = trips[2] - 2*coupling*lsb
let high = trips[2] + coupling*lsb
let t2 = 117*tclk + 5e-9
alterparam vhold = 0.5
alterparam level1 = $&low
alterparam time2 = $&t2
alterparam level2 = $&low
alterparam level3 = $&high
reset
op
tran 0.2n 7.2u 0 1n

let vr = v(rp) - v(rn)
let half = v(vdda)[0]/2
let settled = 0.9*v(vdda)[0]
let clkhalf = v(vddd)[0]/2
let tbefore = 118*tclk - 1e-9
meas tran outbefore find v(out) at=$&tbefore
if outbefore > half
  echo "output already high before the overdrive edge"
  quit 1
end
let tlatch = 117*tclk + 10e-9
meas tran tclock when v(clk)=$&clkhalf rise=1 from=$&tlatch
meas tran tcross when v(out)=$&half rise=1 from=$&tlatch
meas tran tsettle when v(out)=$&settled rise=1 from=$&tlatch
let comp_delay = tsettle - tclock
let comp_delay_half = tcross - tclock
echo "comp_delay = $&comp_delay"
echo "comp_delay_half = $&comp_delay_half"

* Held difference just ahead of two latch edges, 3.3 us apart. After the
* swap each hold capacitor shares its charge with the coupling side, so the
* difference there is a fraction of the held one, and a change of it moves
* the trip as 1/(1 + fraction) of the same change at the converter input.
let vh = v(xs.hp) - v(xs.hn)
let tswapped = 101*tclk - 2e-9
let tfirst = 124*tclk - 2e-9
let tsecond = 230*tclk - 2e-9
meas tran vhheld find vh at=$&taz
meas tran vhswapped find vh at=$&tswapped
meas tran vhfirst find vh at=$&tfirst
meas tran vhsecond find vh at=$&tsecond
let fraction = vhswapped/vhheld
let droop_swapped = (vhsecond - vhfirst)/(tsecond - tfirst)
let droop = droop_swapped/(1 + fraction)
echo "held_difference = $&vhheld"
echo "swapped_fraction = $&fraction"
echo "droop_swapped = $&droop_swapped"
echo "droop = $&droop"

wrdata comparator_hold.dat vr vh v(out) v(clk)

* ----------------------------------------------------------------------------
* Run 5, preamplifier lag at the converter's ramp rate
* ----------------------------------------------------------------------------
let low = trips[2] - 8*coupling*lsb
let high = trips[2] + 6*coupling*lsb
let t2 = tfast + 14*tclk
alterparam level1 = $&low
alterparam time2 = $&t2
alterparam level2 = $&high
alterparam level3 = $&high
reset
op
tran 0.2n 3.94u 0 1n

let vr = v(rp) - v(rn)
let preamp = v(xc.op) - v(xc.om)
meas tran vraz find vr at=$&taz
let level = trips[2] + vraz
meas tran tstatic when vr=$&level rise=1
let tearly = tstatic - 3*tclk
let tlate = tstatic + 6*tclk
meas tran tcross when preamp=0 rise=last from=$&tearly to=$&tlate
let preamp_lag = tcross - tstatic
echo "preamp_lag = $&preamp_lag"
wrdata comparator_lag.dat vr preamp v(out) v(clk)
.endc
.end
