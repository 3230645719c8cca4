.. ===========================================================================
.. design_notes.rst   Design failures met, with cause and fix
.. ===========================================================================

=====================
lumtick design notes
=====================

Each note records a failure met while designing, its cause and its fix. The
runs named are schematic simulations at the corner given, except where a
note says that the integrator core was extracted from its layout.

1. Integrator
=============

1.1 Regular PMOS too weak at 1.62 V
-----------------------------------

The kit's regular PMOS has a threshold of about 1.0 V at tt, so 20 uA at
W/L 10 needed 1.25 V of source-gate voltage, and regular-VT transmission
gates left a dead zone near mid-rail at ss_cold. Every signal-path PMOS and
every switch of the integrator is now LVT. Each LVT device sits behind an
off regular device or has no DC path in power-down.

1.2 Output common-mode error of 4.2 mV
--------------------------------------

The OTA tail ran at 0.23 V of drain-source voltage against 0.70 V on its
reference diode, so the mirror did not copy its current. The mirrors now
have L = 2 um and the CMFB pair runs at the current density of the OTA
pair. An operating point of the integrator level at code 12, tt, schematic
core, now reads -1.2 mV. The 0.2 mV first recorded here could not be
reproduced. The extracted core read 16.8 mV until note 7.10.

1.3 Start-up deadlock in reset
------------------------------

In reset the virtual grounds follow the outputs, so outputs at VSS switched
the input pair off and the integrator stayed there. Bleeders of 2 uA on the
first-stage outputs now pull it out of that state.

1.4 Common-mode relaxation oscillation in reset
-----------------------------------------------

The integrator oscillated rail to rail at about 500 kHz in reset. The
unselected bank units coupled the common mode of the virtual grounds onto
VCM (50 kOhm source, 1 pF), which is also the CMFB reference. A 10 uA
follower in the CMFB block now drives the unselected top plates, and VCM
drives only gates. The same deck ran clean with a stiff VCM, which
confirmed the cause.

1.5 Common-mode loop opened at the wrong place
----------------------------------------------

Opened at the CMFB output, the common-mode loop kept a second path closed
through the virtual grounds, and the measured gain showed a right-half-plane
pole with no usable margin. The stability bench now opens both loops at the
OTA outputs, where both common-mode paths are broken.

1.6 Differential margin of 55.9 degrees at ff_hot, code 0
---------------------------------------------------------

The Miller capacitor was raised from about 1.5 pF to 2.7 pF and the nulling
resistor from 3.2 kOhm to 3.6 kOhm. The margin at ff_hot is now 72.5
degrees (stability bench, schematic).

1.7 Reset residue of 0.3 % at ss_cold, code 31
----------------------------------------------

The reset switch was made three times wider and its poly resistor cut from
6.8 kOhm to 4.2 kOhm. The residue after 1 us is now 0.02 mV (a ramp deck of
the integrator at ss_cold, code 31, schematic).

2. Sampler and comparator
=========================

2.1 Preamplifier loads would not bias
-------------------------------------

A regular PMOS load needs about 1.3 V of source-gate voltage at 30 uA, which
put the outputs, and through the auto-zero the inputs, below 0.5 V. The
loads are now LVT current sources, and the tail is driven from the output
common mode.

2.2 Hysteresis of 20 to 70 mV in the SR latch
---------------------------------------------

The NAND gates loaded the two StrongARM nodes by state. Equal inverters now
buffer both nodes ahead of the SR latch.

2.3 Wrong latch decisions at small time steps
---------------------------------------------

The first StrongARM tail (W/L 2/0.15) regenerated faster than the
simulator's step and gave wrong decisions. A weaker tail (0.42/0.5) gives a
longer integration phase and simulates about three times faster.

2.4 Auto-zero switch leakage after the swap
-------------------------------------------

A PMOS half of the auto-zero switches saw zero gate-source voltage once its
output railed, and at ff_hot it moved the floating inputs by 20 mV in 7 us
(-2.2 % of gain at 1.0 V). The auto-zero switches are now NMOS LVT only,
wide enough to keep the preamplifier's margin.

2.5 Switch resistance of 33 kOhm at ss_cold
-------------------------------------------

The track and swap gates reached 33 kOhm at 0.75 V and ss_cold. They are now
NMOS W = 2 um with LVT PMOS W = 6 um, 12.5 kOhm at worst (a
switch-resistance deck at ss_cold, schematic).

2.6 Comparator power-down current of 0.24 uA at ff_hot
------------------------------------------------------

Minimum-length logic gates leak about 40 nA each at ff_hot. Every logic gate
of the sampler and comparator now has L = 0.5 um (2.4 nA in all, a
power-down deck of the comparator at ff_hot, schematic), and a
regular-VT header sits above the LVT loads.

2.7 False droop on the hold capacitors
--------------------------------------

With ngspice's default tolerances the floating 2 pF nodes drooped 1 to 2 mV
at ff_hot, against 0.06 mV with tighter charge and relative tolerances (a
droop deck of the sampler at ff_hot, schematic). The
channel currents were about 1 pA, so the droop was numerical.

3. Sequencer
============

3.1 Unknown outputs when EN and RST_N start low together
--------------------------------------------------------

With EN and RST_N both low from time zero, Icarus saw no reset edge and left
14 output bits unknown. The reset testbench now starts its inputs unknown
and asserts RST_N at 5 ns, which is how a real power-up reaches the block.

3.2 EN falling close to the commit edge in the gate netlist
-----------------------------------------------------------

With the kit's cell delays, EN falling within about 0.3 ns of the edge that
writes the stored code can land either way. The commit testbench accepts
either outcome there, and still checks at every offset that a warm wake-up
never uses a wrong code.

3.3 Cost of the gate netlist in ngspice
---------------------------------------

The synthesised sequencer (234 cells, about 2,660 transistors) costs about
140 CPU seconds per simulated microsecond with KLU, and twice that without
(a gate-netlist deck at tt).
An 8 us deck reached the 30-minute limit of a run. The current bench
therefore skips the search with CAL_BYPASS and measures one conversion at
mid-scale, with KLU on.

4. Benches
==========

4.1 Input pin kicked at the hold edge
-------------------------------------

The convert bench first classified each conversion by the VIN pin at the
falling edge of trk. The sampler's charge injection kicks that pin by up to
30 mV for a few nanoseconds through the 10 kOhm source, so settled
conversions were rejected. The bench now records the source behind the
10 kOhm, which is the level the conversion is meant to hold.

4.2 Mode pins read only at a wake-up
------------------------------------

CAL_BYPASS and KEEP are read when the sequencer wakes, so a bench that
raised CAL_BYPASS between conversions got trimmed codes. The convert bench
now drops EN for 1 us before each mode change, stepped by a counter of the
converter's own DONE pulses.

4.3 Latch kickback read as the crossing
---------------------------------------

The first whole CI run printed +12.3 % of gain error at tt while the integer
codes were right. The StrongARM kicks the preamplifier output at every clock
edge, and once, early in a 0.2 V ramp, the kick lifted it above zero, which
the measurement took as the crossing (real-valued code 1.4 against 26). The
measurement now takes the last rising crossing before the ramp stops, and a
pytest case plants such a kick. The next CI run gave +0.36 % at tt.

5. Converter top
================

5.1 VCM 100 mV low at ss_cold
-----------------------------

The power-down switches of the VCM divider were transmission gates at the
divider's midpoint. At ss_cold neither half conducted well near 0.8 V, the
two gates dropped unequally, and VCM sat at 0.70 V. The output common mode
followed it, the ramp clipped near the NMOS floor of the OTA, and a 1.1 V
input read 221 after a warm wake-up. Each switch now sits at the end where
its own type conducts best (an LVT PMOS at VREFP, an NMOS at VREFN), and VCM
is 0.796 V at ss_cold (startup bench, schematic).

5.2 Start-up of 3.48 us at ss_cold
----------------------------------

From outputs at VDDA the integrator undershot to 0.15 V and recovered only
after 3.5 us, past the 96-cycle wake phase. Most of it came from the low VCM
of note 5.1, which left the OTA tail without headroom. With VCM corrected the
start-up is 2.79 us at ss_cold (startup bench, schematic), the CMFB's VCM
follower being the last node to settle.

5.3 Ramp delayed by 0.6 clock periods
-------------------------------------

The real-valued codes sat 0.7 LSB above the ideal ones at every input, and
the single-point calibration turned that delay into -0.55 % of gain. The
input resistors (413 kOhm with about 100 fF of poly-to-substrate
capacitance) were disconnected from the references in reset, so their own
capacitance had to charge before the full current reached the virtual
ground. The references now stay connected through the reset, which leaves a
reset output of a few millivolts that the auto-zero stores. The delay fell
from 0.61 to 0.31 clock periods (a ramp deck on the integrator level at tt,
schematic).

5.4 Slow wake-up after an overrange ramp
----------------------------------------

A conversion with CAL_BYPASS at ss_cold runs past full scale, and EN can fall
at any point. The banks then kept up to 0.7 V across them through the
power-down, and at the next wake-up the common mode of the integrator was
still 0.23 V high when the wake phase ended (a deck that repeats that
sequence on the analog top at ss_cold). The integrator now discharges its
outputs, virtual grounds and plate level to VSS while EN is low, so every
wake-up starts from the state that the startup bench checks.

5.5 Plate-level follower too slow from a rail
---------------------------------------------

With the start-up from VDDA at code 3 (the landing code at ss_cold), the
follower that drives the unselected bank plates settled last, 3.08 us after
EN against the 3 us limit, because its 10 uA slewed about 12 pF of plates.
Its tail now carries 30 uA with a pair twice as wide, and the start-up at
code 3 is 2.63 us (a copy of the startup bench at code 3, ss_cold). The
startup bench itself stays at code 12.

6. Bias and wake-up
===================

The runs named in this section are runs of the converter's configuration,
schematic except where they say extracted.

6.1 IBIAS switch without overdrive at ss_cold
---------------------------------------------

The series switch on IBIAS had its source on the master diode at 0.75 V, and
body effect at ss_cold left the regular NMOS almost no overdrive. IBIAS took
5.5 uA with the pin at 1.54 V, which put the bench's PMOS mirror in triode
and ran every block at about half its bias. The opbias bench reads 0.553 of
the reference and 0.077 V of headroom there on the old switch. The switch is
now an LVT NMOS of the same size, and the bench reads 0.993 and 0.786 V at
ss_cold (opbias bench). The power-down current at ff_hot stays at 0.163 uA
(powerdown bench).

6.2 OTA tail headroom at ss_cold
--------------------------------

With the bias restored, the OTA tail sits at 0.175 V against a saturation
voltage of about 0.095 V (opbias bench, ss_cold, extracted core). The PMOS
mirrors deliver 0.937 of their design current there, so every block runs
about 6 % low at ss_cold. No size was changed.

6.3 Slow wake-up from the power-down state
------------------------------------------

Power-down leaves the outputs and virtual grounds at VSS and d1, d2 and cmout
at VDDA. The startup bench started every loop node from one rail, so it never
saw that state. From it, with only the 2 uA bleeders discharging the Miller
capacitors, the integrator settled in 5.78 us at ss_cold, and the first
CAL_BYPASS code at 0.6 V read 163 against 160 for the next one, because op
sat at 0.059 V when the auto-zero opened (wakecode bench on the landed
OTA). A wake-up pull-down now adds 10 uA to each first-stage node while the
sensed output common mode is low, and releases at 0.58 to 0.64 V. Settling
from the power-down state is 1.89 us at ss_cold and the two codes agree
(startup and wakecode benches). Pull-downs of 5, 10 and 20 uA gave 2.22,
1.89 and 1.71 us at ss_cold, and 10 uA was kept. The bias fix of note 6.1
alone gave 4.16 us.

6.4 Reset loop not checked
--------------------------

The stability bench opened only the integrating loop. In reset the loop
closes through the reset resistors as well as the banks, and raises the
feedback factor below about 20 MHz. The margin at ff_hot, code 0, was 60.3
degrees on the schematic and 54.6 degrees on the extracted core, against
72.6 degrees while integrating. A larger Miller capacitor helped slowly
(57.3 degrees at 40 x 40 um, 59.6 at 44 x 44) and cost common-mode margin.
The nulling resistor was raised from 3.5 to 6.3 kOhm instead, which gives
70.8 degrees in reset at ff_hot and 72.0 at ss_cold, where a larger value
starts to cost margin (64.3 degrees at 7 kOhm). The runs were stability
benches on the extracted core at each corner.

6.5 Block benches biased at a level the chip never reached
----------------------------------------------------------

The stability and trim benches fed each block 10 uA directly, while the
chip's own mirrors give 9.37 uA at ss_cold. Both now take their bias from
one bench reference through the chip's bias subcircuit lt_bias. The
preamplifier's margin at ss_cold moved from 66.2 to 63.4 degrees, and the
trim figures did not change.

7. Drawn core
=============

The runs in this section are on the extracted core, in the core's own
configuration or in the converter's.

7.1 MIM row pitch
-----------------

With a 13.0 um row pitch the plate tab of the next row sat 1.2 um from a
unit's capm, where Magic's rules ask for 1.34 um to unrelated met3 (168
errors). The row pitch is now 13.2 um.

7.2 Tap rail contact enclosure
------------------------------

The first contact of each tap rail had 0.015 um of met1 around it (m1.4).
The contact row now starts 0.05 um further in.

7.3 Trim step above 2 % after extraction
----------------------------------------

The first extraction gave a largest step of 2.038 %. Top-plate tracks that
stopped at their own units ran over more plate edges of one side, so bit 4
coupled 21 fF more to its own virtual ground than to the other. Full-height
tracks, with via tabs kept clear of them, give 1.9755 % (trim bench of the
core's own configuration, tt).

7.4 Output track beside a virtual ground
----------------------------------------

An op track beside vgn in the channel gave op 44 fF more to vgn than to
vgp, which is feedback of the wrong sign. Quiet bias and enable tracks now
stand between each output and each virtual ground.

7.5 Dummy fingers kept by LVS
-----------------------------

The dummy fingers of the input, CMFB and follower pairs had drain and source
on the tail and the gate on vss, so LVS counted them as devices. With the
gate on the tail as well, they are dropped as shorted.

7.6 Common-mode margin with full-length channel tracks
------------------------------------------------------

Every channel track first ran the whole 456 um, which put 114 fF on scm, and
the common-mode margin at tt fell from 92.7 to 62.5 degrees. Each track now
ends at its last connection, which restored 81 degrees.

7.7 Outputs on neighbouring column tracks
-----------------------------------------

Adjacent op and on tracks put 227 fF between the outputs, and the
differential margin at ff_hot was 62.6 degrees. op and on now take the outer
tracks of each column, with the tracks spread over the unit, which gave 67.2
degrees while integrating.

7.8 Split input strips raised RC
--------------------------------

Each input segment (315.4 um then, 310.4 um since note 9.1) is drawn as two
straight strips. The extra head raised RC at code 12 by 0.37 %, so each
strip is 0.6 um shorter than half the segment. RC at code 12 was 4.006 us
extracted against 4.003 us on the schematic (trim bench, tt, before note
9.1). LVS does not compare resistor bodies, so only
simulation checks this length.

7.9 Start-up slower on the extracted core
-----------------------------------------

The start-up at tt takes 1.89 us on the extracted core against 1.39 us on the
schematic, within the 3 us limit. Removing the wiring capacitance of one
group of nets at a time moved it by less than 0.02 us, and scaling all wiring
capacitance to 51 % gave 1.79 us. The rest of the difference was not traced.

7.10 Common-mode error of 16.8 mV on the extracted core
-------------------------------------------------------

The output common mode of the extracted core sat 16.8 mV above VCM at tt
(0.8168 V, an operating point of the integrator level at code 12 with the
bench bias chain), against -1.2 mV on the schematic and the 10 mV of the
CMFB budget (lumtick design budgets, section 3). At 1.62 V and 85 C it was
13 to 22 mV over the process corners, which took the same amount from the
top of the output swing. The layout drew the CMFB diodes xmc3 and xmc4 as
four fingers of 2.5 um and the OTA loads xmo3 and xmo4 that they mirror as
four fingers of 5.5 um. The kit bins its LVT PMOS models by finger width
(1 to 3 um and 5 to 7 um fall in different bins), so the 2.2 ratio of the
mirror was not copied, and the CMFB error amplifier, with a gain of about
2 on its diode loads, let the difference stand. Splitting the schematic's
devices into the same fingers gave 17.4 mV, which confirmed the cause.
The diodes are now drawn as two fingers of 5.0 um, in the bin of the
loads. The extracted core then reads 1.5 mV at tt, and 0.7 to 2.9 mV at
1.62 V and 85 C at tt, ss, ff and fs with their passives, where the OTA's
incremental gain at 1 V of output difference rose by 5 to 13 % (930 at
tt, 686 at fs). These are operating-point and AC runs of the integrator
level, not sign-off benches.

8. Calibration window and benches
=================================

8.1 Search window low at ss_cold
--------------------------------

The ramp starts later against the clock at ss_cold than elsewhere. The
intercept of the real-valued codes at 0.1 V is 0.39 clock periods at tt,
0.85 at ss_cold and 0.29 at ff_hot, while the comparator's decision falls
within 0.06 periods of the latch edge. With the first threshold (a kept
crossing no later than 130 periods), the window with the 3-sigma offset was
-1.25 to +1.85 % at tt and -2.21 to +1.37 % at ss_cold. No single threshold
at half-period resolution held both corners. Calibration ramps now start on
the falling clock edge, and trial codes below 8, where the slow high-RC part
lands, keep one more count. The last kept crossing is 129.5 periods from
code 8 up and 130.5 periods below it.

The window edges that follow are given in the table below, as gain error
after trim. The upper edge is the measured gain at the landing code, moved
to the last kept crossing. The lower edge is one step below it, from the RC
of the trim bench. The offset term is the offset row's 3-sigma figure at
0.2 % of gain per mV at the converter input (0.5 %). Runs: convert and trim
benches at each corner, schematic core, on the sequencer with the new
window, before the resistor cut of note 9.1. The upper edges follow from the
threshold and the ramp latency, which the cut leaves as they were. The cut
can move a landing code by one, and the lower edges then move with the step
of the new code, by less than 0.1 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - Landing code
     - Step
     - Last kept crossing
     - Window
     - With the offset term
   * - tt
     - 12
     - 2.12 %
     - 129.5 periods
     - -1.14 to +0.96 %
     - -1.64 to +1.46 %
   * - ss_cold
     - 3
     - 2.62 %
     - 130.5 periods
     - -1.38 to +1.21 %
     - -1.88 to +1.71 %
   * - ff_hot
     - 25
     - 1.66 %
     - 129.5 periods
     - -0.55 to +1.10 %
     - -1.05 to +1.60 %

The code-dependent threshold takes a code below 8 as the sign of a slow
part. A part with fast MOS and high resistance and capacitance also lands
below code 8, with the short ramp latency of a fast part, and its upper edge
with the offset term is estimated at about +2.2 %. That combination is none
of the locked corners, and it was not run on the convert bench.

The low-code edge was moved after the model's window, as note 8.6
describes. Below code 8 the last kept crossing is now 130.0 periods.

8.2 Device bypass corrupted the convert bench
---------------------------------------------

The option bypass=1 ran the convert bench about 25 % faster, but at tt the
search landed at code 9 and the untrimmed gain read +8.0 % (against 12 and
+0.37 %). The option is not used.

8.3 Stop condition on an unsaved node
-------------------------------------

A stop condition on a vector missing from the save list printed about
150,000 errors and voided the run. The stop flag is now saved.

8.4 Interpolated record
-----------------------

The convert record was written with interpolation, which put -12.2 to
+19.6 V on trk and down to -8.6 V on EN at their edges in the ss_cold
record. On the simulator's own time points every control line stays between
0 V and VDDD at every corner, and the figures moved by at most 0.003 % of
gain and 8 ns of wake time. A record with a control line more than 0.2 V off
its rails is now refused.

8.5 Trim step under MIM mismatch
--------------------------------

The bankstep bench measures one side's bank at every code with 30 mismatch
samples at tt and reads a largest step of 1.991 % at 3 sigma (1.981 to
1.991 %). The kit's models that the simulations load give MIM mismatch as
0.47 % um over the square root of the area, or 0.047 % for a 10 x 10 um
unit, which is six times less than the 2.8 % um of the kit's mismatch
figure that the design budgets used (lumtick design budgets, section 3).
The row therefore does not show the margin that the budget's figure
predicts, and the estimate below uses the larger figure.

The span of at least 30 % each side of the centre RC limits the centre
capacitance to 15.5/0.30 = 51.7 units, so the nominal step can't fall below
1/51.7 = 1.94 %. The 15 to 16 transition switches 31 units, so its sigma is
sqrt(31) times the unit's. A 3-sigma largest step within 2 % at a centre of
51.5 units (Cf = 36 units, span 30.1 %) needs a unit sigma of at most 0.18 %,
or a unit of at least 243 um2 (15.6 x 15.6 um). That raises the banks' MIM
area from 13,400 to about 32,600 um2, cuts the input resistors from 407 to
about 170 kOhm to hold the RC, and gives the OTA 2.4 times the bank
capacitance to drive. At the present Cf of 35 units the same goal would need
2,180 um2 per unit. With the kit's larger figure and 10 x 10 um units the
largest step is about 2.07 % at 3 sigma, which the datasheet must state.

8.6 Low-code threshold one half-period late
-------------------------------------------

The model bench sweeps every RC of a corner by a common factor from 0.96 to
1.04 and runs the model's own search at each step, so its window holds
every landing code that a part near the corner can reach. At ss_cold it
read -1.48 to +2.12 % with the offset term, over landing codes 2 to 5, which
missed the project row landing_window_high. The upper edge of 8.1 was
taken at the landing code alone.

The model's timing was checked against the convert bench's record at
ss_cold from the CI run of commit 9f88028. Every calibration ramp's
preamplifier crossing, counted from the ramp's start, lies 0.15 to 0.18
periods after the straight line from the block parameters, and 0.02 to 0.15
periods after it at tt and ff_hot. The later ramp start at ss_cold that 8.1
drew from the intercepts of the conversion codes does not show in the
calibration ramps, so the extra count below code 8 overshot by about half a
period (0.39 % of gain).

Calibration ramps below trial code 8 now start on the rising edge, as
conversions do, with the same threshold of 129 counts, so their last kept
crossing is 130.0 periods. From code 8 up nothing changed. The Icarus test
tb_cal_threshold and the expected search of the testbenches follow the new
edge, and the old sequencer fails tb_cal_threshold. The model's window at
ss_cold is now -1.87 to +1.71 % with the offset term (model bench at
ss_cold, extracted core), and at the crossing of fast MOS with high
resistance and capacitance at -40 C, the case that 8.1 left open, -1.88 to
+1.78 % (landing code 3). At the same crossing at 85 C the part lands at
code 0, and the sweep's upper edge reads +3.85 %, because parts with up to
4 % more RC than that corner lie beyond the code range (RC at code 0 is
3.977 us there, note 9.1).

8.7 A timed-out ramp read as full scale
---------------------------------------

A code of 255 at 1.1 V proved nothing about the top of the ramp, because a
ramp that never crosses also stops at 255. At tt, 1.62 V and 85 C the warm
conversion at 1.1 V is such a time-out: the preamplifier crossed 257.16
periods after the ramp start, after the timeout decision but before the
reset, so a check that only asked for a crossing passed it. The convert
bench now adds a trimmed conversion at 1.08 V (ideal code 250.9), and
bench/measure_convert.py fails unless its crossing lies within -0.5 to
+1.5 periods of its code, where the converter's own crossings lie 0.1 to
1.0 periods behind. It read 248 at tt and 251 at tt, 1.62 V and 85 C
(convert bench, extracted core).

8.8 Preamplifier read at the ramp end
-------------------------------------

A crossing must hold until the ramp stops. Read at the rst_int edge, that
check had 0.15 ns of margin, because the reset pulls the preamplifier
output through zero that soon after the edge (down to -0.11 V at 1.62 V
and 85 C). The output is now read half a period before the edge, where
every conversion reads +0.10 to +0.17 V.

8.9 Trim bench away from the real reference levels
--------------------------------------------------

The trim bench read RC in AC with both references at VCM, because the
integrator has no DC feedback while it integrates. There the reference
switches have their least gate drive, so at ss_cold the reading was
0.85 % above a ramp at 1.05 and 0.55 V. RC is now the slope of a 3.6 us
ramp after the reset release, through the 100 Ohm sources and the drawn
VCM divider, referred to the source difference. At tt and ff_hot it reads
0.2 % higher than before, because the divider's 5.5 uA drops 1.1 mV in the
two sources, as it does in the converter. The reach rows read 4.0545 us
(ff_hot at -40 C, at least 4.0 us) and 3.9006 us (ss_cold at 85 C, at
most 4.0 us), and span and step moved by less than 0.02 points (trim
bench, extracted core, each point run alone).

9. Crossed corners
==================

The short benches were run at fifteen crossings of the specification's
ranges besides the three locked corners (``make crossings``, corners in
bench/crossings.toml): slow MOS with low and high resistance and
capacitance at both temperature ends, fast MOS likewise at 1.98 V and, hot,
at 1.62 V, the skewed MOS corners sf and fs at both temperature ends and
1.62 V, and VDDA and VDDD at opposite ends. The table below gives the worst
figure of each bench over all eighteen corners, first on the circuit before
the repairs of sections 6 and 8 (schematic, trim, stability and startup
only), then on the present circuit with the extracted core. The present
circuit's figures other than trim were taken before the resistor cut of
note 9.1, which moves only the RC product by 1.6 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before the repairs
     - Present circuit
     - Limit
   * - startup settle_us
     - 3.022 us at fs_cold, from VDDA (missed)
     - 2.614 us at ff_highrc_hot
     - 3 us
   * - stability pm_diff_deg
     - 72.4 deg at ff_hot (integrating loop only)
     - 64.5 deg at ff_highrc_cold
     - 60 deg
   * - stability pm_cm_deg
     - 74.2 deg at ss_lowrc_hot
     - 69.2 deg at ff_lowrc_hot_lowv
     - 45 deg
   * - stability pm_preamp_deg
     - 64.5 deg at ss_lowrc_hot
     - 63.4 deg at ss_cold
     - 60 deg
   * - trim span_pct, step_pct
     - 30.60 %, 1.9765 %
     - 30.58 %, 1.9763 %
     - at least 30 %, at most 2 %
   * - trim RC at code 0, high RC at 85 C
     - 4.037 us at ff_highrc_hot_lowv (missed)
     - 3.977 us at ff_highrc_hot_lowv
     - at most 4.0 us
   * - trim RC at code 31, low RC at -40 C
     - 4.090 us at ss_lowrc_cold
     - 4.030 us at ss_lowrc_cold
     - at least 4.0 us
   * - offset offset_lsb, nominal devices
     - not run
     - -0.22 to +0.22 LSB
     - +-4 LSB
   * - opbias ibias_ratio, pin_headroom_v
     - not run (0.553 and 0.077 V at ss_cold, section 6.1)
     - 0.993 to 1.000, 0.76 V at fs_cold
     - 0.95 to 1.05, 0.3 V
   * - wakecode first_code_step_lsb
     - not run (3 at ss_cold, section 6.3)
     - 0 at every corner
     - 1 LSB
   * - powerdown ivdda_ua
     - not run (0.374 uA at ff_hot with VDDD at 1.62 V)
     - 0.508 uA at fs_hot (1.62 V), 0.379 uA at ff_hot with VDDD at
       1.62 V
     - 1 uA

9.1 RC reach at the fast high-RC crossings
------------------------------------------

RC at code 0 read 4.031 us for fast MOS with high resistance and
capacitance at 85 C and 1.98 V, and 4.037 us at 1.62 V, 0.8 to 0.9 % above
the 4.0 us target, while the project row trim_reach_high_rc held 3.962 us
for slow MOS at 85 C. Such a part would land at code 0 with that much more
gain error than the search residual. The cause of the MOS corner's effect on
RC was not traced. The input resistors were cut by 1.6 % (315.4 to 310.4 um
a segment), which centres the code range between the two reach limits. RC
at code 0 is now at most 3.977 us and RC at code 31 at least 4.030 us over
all eighteen corners (trim bench at the crossings, extracted core), and the
trim rows give the figures in the table above.

9.2 Other crossing cases
------------------------

The start-up miss at fs_cold
before the repairs came from the weak bias of section 6.1 and the slow
Miller discharge of section 6.3, and no crossing misses a row after them.

The wake-code bench first wrote its record with interpolation, like the
convert bench of section 8.4, and read the auto-zero opening 25 ns early at
three crossings, where op sat at 0.71 to 1.20 V. On the simulator's own
time points op reads 0.812 V at sf_hot and 0.815 V at tt with VDDD at
1.62 V, as at every other corner. The codes were equal in both readings.

9.3 Model bench at the crossings
--------------------------------

The model bench joined ``make crossings`` with this release. It ran at the
sixteen crossings of bench/crossings.toml and the three locked corners
(section 17) and, as its rows at 1.62 V and 85 C ask, at 1.62 V and 85 C
from each (``signoff sim bench/crossings.toml model --samples 0``,
extracted core, schematic comparator and sampler, after the CI run of
commit a1a9ffd on the same circuit). The table below gives its figures at
each crossing. The window is the landing window with the offset term.

.. list-table::
   :header-rows: 1

   * - Corner
     - INL, DNL (LSB)
     - Landing code
     - Gain after trim
     - Window
   * - ss_lowrc_cold
     - 0.095, 0.060
     - 31
     - -0.20 %
     - -1.00 to +1.47 %
   * - ss_lowrc_hot
     - 0.099, 0.061
     - 27
     - -0.18 %
     - -1.06 to +1.53 %
   * - ss_highrc_hot
     - 0.063, 0.063
     - 1
     - +0.01 %
     - -2.10 to +1.61 % (low edge missed)
   * - ff_highrc_cold
     - 0.049, 0.052
     - 3
     - +1.18 %
     - -1.83 to +1.73 %
   * - ff_highrc_hot
     - 0.088, 0.055
     - 0
     - -0.67 %
     - -1.97 to +1.76 %
   * - ff_lowrc_cold
     - 0.056, 0.060
     - 30
     - +0.22 %
     - -0.90 to +1.60 %
   * - ff_lowrc_hot_lowv
     - 0.106, 0.059
     - 26
     - +0.40 %
     - -1.06 to +1.55 %
   * - ff_highrc_hot_lowv
     - 0.068, 0.057
     - 0
     - -0.55 %
     - -2.03 to +1.71 % (low edge missed)
   * - sf_cold
     - 0.050, 0.060
     - 14
     - +0.25 %
     - -1.69 to +1.30 %
   * - sf_hot
     - 0.082, 0.060
     - 11
     - +0.25 %
     - -1.67 to +1.43 %
   * - fs_cold
     - 0.073, 0.059
     - 14
     - +0.34 %
     - -1.45 to +1.55 %
   * - fs_hot
     - 0.086, 0.059
     - 11
     - +0.42 %
     - -1.61 to +1.51 %
   * - ff_hot_vddd_low
     - 0.090, 0.060
     - 26
     - +0.23 %
     - -0.98 to +1.63 %
   * - ss_cold_vddd_high
     - 0.078, 0.054
     - 3
     - -0.82 %
     - -1.94 to +1.62 %
   * - tt_vddd_high
     - 0.068, 0.051
     - 12
     - -1.04 %
     - -1.63 to +1.48 %
   * - tt_vddd_low
     - 0.071, 0.054
     - 13
     - +0.88 %
     - -1.56 to +1.47 %

The windows are those of the bench run, except at ss_highrc_hot, whose
window comes from an Icarus run of bench/model/model_run.py on the same
parameter file after the RC extremes were corrected (section 17.2), which
widened its sweep upward. INL and DNL hold at every crossing and at 1.62 V
and 85 C from each, where
the worst are 0.106 and 0.063 LSB. The OTA's incremental gain at 1 V of
output difference is at least 686 (fs at 85 C and 1.62 V). The landing
window's low edge misses -2 % by 0.10 and 0.03 % at the two high-RC parts
at 85 C and 1.62 V (ss_highrc_hot, and ff_highrc_hot_lowv, which ff_highrc_cold
also reaches at 1.62 V and 85 C). Those parts land at codes 0 and 1, where
the RC step is coarsest, and the window there holds the search residual
and the offset term. No binding row is judged there, and the figure is
recorded here as the open margin of the slow, high-RC part.

The short benches were rerun at the same nineteen corners on this
release's circuit, with the CMFB finger change of note 7.10 and the trim
bench of note 8.9, except the powerdown and wakecode benches, which were
stopped to free the machine for CI and were not rerun. Their figures in the
table above are those of the earlier circuit. The worst figures of this
release are 64.5 deg of differential margin (ff_highrc_cold), 71.9 deg of
common-mode margin (ss_lowrc_hot), 63.4 deg of preamplifier margin
(ss_cold), a start-up of 2.446 us (ff_highrc_hot), a trim span of 30.55 %
and a step of 1.977 %, an offset of -0.22 to +0.22 LSB with nominal
devices, and an IBIAS ratio of 0.993 to 1.000 with at least 0.76 V of pin
headroom (fs_cold). With the trim bench at the real reference levels, RC
at code 0 is at most 3.982 us (ff_highrc_hot_lowv) and RC at code 31 at
least 3.986 us (ss_lowrc_cold), 0.35 % under the 4.0 us target. That part
still lands inside code 31's bin with 0.32 % to spare (section 17.2),
because the search keeps a bit up to 129.5 periods, not 128.

10. Gain after trim under mismatch
==================================

``make mismatch`` runs the convert bench at tt with six fixed-seed mismatch
samples of the kit's device models, with the core extracted, each through
its own cold wake-up and search, and reads each sample's gain error after
trim. The run on the present circuit gave
the figures below (the nominal run beside them landed at code 13 with
+0.93 %).

.. list-table::
   :header-rows: 1

   * - Sample
     - Landing code
     - Gain error after trim
   * - 1
     - 12
     - -1.031 %
   * - 2
     - 12
     - -1.030 %
   * - 3
     - 13
     - +0.444 %
   * - 4
     - 13
     - +0.434 %
   * - 5
     - 13
     - +1.145 %
   * - 6
     - 12
     - -0.907 %

Every sample is within +-2 %. The mean is -0.16 % and the sample sigma
0.95 %, which as a normal 3-sigma estimate gives -3.00 to +2.69 %. That
estimate overstates the spread, because the gain after trim is not normal:
the search residual is spread evenly over the landing window, and the
samples fall in two groups, one a code apart. The window of note 8.1 at tt
is -1.14 to +0.96 % before the random offset and -1.64 to +1.46 % with the
offset row's 3-sigma term. Every sample lies within the second, and the
highest (+1.145 %) lies 0.19 % above the first, as an offset of about 1 mV
at the converter input would put it. Six samples can't give a tail
probability, so the figure that the datasheet quotes for mismatch is the
window with the offset term, not the normal estimate.

11. Sequencer flow
==================

``make flow`` and the flow bench run the sequencer through the kit's stock
OpenROAD flow scripts on sky130hd, from the RTL (read by Yosys's built-in
slang front end) to a routed layout in build/flow. The core is placed at
30 % utilisation, which gives a die of 102.8 x 102.8 um, and the routed
block holds 271 cells besides taps and fill, 56 of them registers.

The flow repairs and times two corners at once. Their Liberty views are the
kit's nearest to the supply range of 1.62 to 1.98 V and the temperature
range of -40 to 85 C, as given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty view
     - Reason
   * - slow
     - ss_n40C_1v60
     - nearest ss supply below 1.62 V, and slower than the kit's only hot
       ss view at that supply (100 C)
   * - fast
     - ff_n40C_1v95
     - nearest ff supply to 1.98 V, and the kit's other ff view at that
       supply is at 100 C

The SDC sets derates of 0.95 early and 1.05 late on cells and nets, a
clock uncertainty of 0.25 ns for setup and 0.05 ns for hold, and an output
delay of a quarter period (7.81 ns) into 50 fF. Repair after the clock tree
runs in a post-CTS script, which reads the SDC again against the propagated
clock and repairs with a hold margin of 0.1 ns.

EN, RST_N and RECAL act only as asynchronous resets, and CAL_BYPASS and KEEP
are read only as the phase machine leaves IDLE, after the EN synchroniser.
CMP can change at any point of the period, because a StrongARM decision on
a small difference has no bounded delay. None of the six inputs has an
input delay. Each has a maximum delay of 5 ns from its pin, without clock
latency, and no hold or removal check. OpenSTA's check_setup therefore
lists the six inputs without an input delay, and the D pin of cmp_sample as
an endpoint without a clocked path.

The figures of the routed layout are given in the table below (``signoff
sim signoff/lumtick.toml flow --corner tt``). The worst setup slack at both
corners is on the 5 ns bound of the reset path into the asynchronous set of
phase[0], and register and port paths have 4.485 ns at slow. The worst hold
slack is on the EN synchroniser (en_meta to en_synced) at fast. The run
found no routing DRC, antenna or unrouted net. Two bench runs and one
``make flow`` in a fresh clone gave equal figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst setup slack
     - Worst hold slack
   * - slow
     - 2.696 ns
     - 0.653 ns
   * - fast
     - 4.361 ns
     - 0.159 ns

The CI run of commit 42b7162, on the sequencer after the low-code change of
note 8.6, gave 3.231 ns of setup and 0.648 ns of hold slack at slow, 4.528
ns and 0.158 ns at fast, and no violation.

One run took 145 to 157 s of user and about 15 s of system CPU time (2.7 to
2.9 CPU minutes). Pin access in global routing takes about 40 s of it and
detailed routing about 50 s.

Some checks were run by hand on the same layout and are not part of the
bench. Timed with the hot views, the worst setup slack is 3.234 ns
(ss_100C_1v60) and the worst hold slack 0.172 ns (ff_100C_1v95). The kit's
KLayout deck (sky130A_mr.drc with its front-end, back-end and off-grid rules,
on one thread) found no error in the final GDS, npc.2 included, so the tie
cell gets no placement padding. Note that the flow's own KLayout deck
(``make drc`` of the flow scripts) has its front-end rules, npc.2 among
them, switched off.

11.1 Delay cells as port buffers
--------------------------------

In the first run the resizer buffered every port except CLK with
clkdlybuf4s15_1, a delay cell, which put 1.09 ns on the rst_int output at
slow. The worst setup slack was 2.385 ns and the worst hold slack 0.157 ns.
The ports are now buffered with buf_2, which gives the figures above.

12. Decision noise over its budget
==================================

The design budgets allow about 0.15 mV rms of noise at the decision, from
the hold and auto-zero kT/C and the input resistors over the ramp (lumtick
design budgets, section 2). The noise bench takes each term from a .noise
run of its block at the state in which it is sampled, refers it to the
held input difference, and adds the terms as independent. ngspice has no
periodic noise analysis and its devices are silent in transient, so the
figures are estimates. The deck writes the spectra and the measured
weights and couplings, and bench/noise_figures.py does the arithmetic. The
bench also checks that one input-resistor segment shows 4kTR in .noise,
and it does (ratio 1.00 at every corner).

The terms are given in the table below, in uV rms at the converter input
(noise bench in the CI run of commit f06ca8c, schematic sampler and
comparator, extracted integrator core with 2 um input resistors).

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss_cold
     - ff_hot
   * - Hold kT/C (2 x 2 pF, 10 kOhm source)
     - 65
     - 52
     - 75
   * - Frozen charge of the preamplifier inputs, sampler in hold
     - 370
     - 156
     - 472
   * - Preamplifier while comparing, auto-zero returns open
     - 218
     - 169
     - 281
   * - Integrator (resistors and OTA) over 128 periods
     - 207
     - 196
     - 233
   * - Integrator in reset, auto-zero opening to release (section 19.5)
     - 205
     - 194
     - 230
   * - Sum of squares
     - 523
     - 363
     - 644
   * - Gain term of the calibration, rms
     - 0.105 %
     - 0.073 %
     - 0.129 %
   * - Single conversion, rms
     - 0.13 LSB
     - 0.09 LSB
     - 0.16 LSB

The budget missed the preamplifier's own noise. In auto-zero each
preamplifier half is a diode-connected input device, so its inputs carry
the device's noise over the loop's bandwidth on top of kT/C, and the
charge is frozen when the switches open. The total is two to four times
the budget, and the stretch row decision_noise_gain stays missed.

12.1 Noise referred through the wrong coupling
----------------------------------------------

The first noise bench read 1.29 to 1.99 mV at the converter input, about
three times too high, for two reasons. It referred the noise of the
preamplifier inputs through Cc/Ctot (0.255, a step at cp and cn with no
swap), while the swap moves cp - cn by twice the held difference, so the
held input reaches those inputs through 2a Cc/Ctot, which equals Cr/Ctot.
It also integrated the voltage of the floating inputs to 100 GHz, while
the auto-zero freezes their charge. Above 1 GHz that voltage carries the
noise of the plate drivers, which moves the plates and the inputs together
and cancels in the charge.

The bench now integrates the charge-weighted output V(X) - kc V(cp) -
kr V(rp), with the weights kc = Cc/Ctot and kr = Cr/Ctot measured in the
deck (0.306 and 0.578 at tt, Cr/Cc = 1.889). It measures the coupling of
the held difference in a transient with the swap (0.486 at tt) and with a
step of the ramp plates (0.487), and the script fails when the two differ
by more than 5 %, so a coupling taken without the swap is caught. The
frozen charge is referred through Cr alone (q/Cr), because at the crossing
the preamplifier's inputs and outputs are back at their auto-zero levels,
so only the plates balance the charge. The transient couplings are lower
than Cr/Ctot by the Miller charge of the input devices' gate-drain
capacitance, which is gone at the crossing. Referred through them instead,
the totals would be 11 % higher (535, 321 and 683 uV). The comparing term
is taken with the auto-zero returns open at AC (1 GH), so the switches'
kT/C is counted only once, and the auto-zero term with the sampler in
hold, so the hold noise does not leak into it.

The bench met four more failures on the way. Its first figures read every
term from the first .noise run, because ngspice numbers its noise plots in
the order of the runs, and the resistor check then read 0.34 of 4kTR. At
ss_cold the coupling transient stalled on the 1 GH and 1 F loop-break
parts of the open preamplifier, which are now altered to a short and
1 fF before the transient. In the rebuilt bench the noise copy of the
comparator first had its preamplifier output on the net op of the
integrator, so the preamplifier gain read 3.7 instead of 33 and the
comparing term 1.4 mV, and the copy's outputs now have their own names.
A .noise run whose input source has no AC value aborts, so every noise
input source carries ac 0, and an aborted run fails the bench because its
total is missing.

The hold capacitors float to about 0.9 V in the auto-zero runs, not to
their sampled levels, because .noise has no hold state. Flicker noise
between 1 and 10 kHz is counted as frozen (5 to 10 uV).

13. Block runs of the model bench
=================================

The model bench takes the parameters of the real-number model from four
decks in bench/model, which bench/model/blocks.py runs with ngspice at the
bench's own corner, two at a time. The decks include the corner's models and
the bench's cells from signoff, so every deck that holds the integrator
core simulates its extracted layout, and the sampler and comparator are
schematics. The driver writes parameters.txt and midscale.txt under blocks/
in the run folder. A failed run, a failed measure, an error line in a log
or a missing or non-finite figure stops the bench with an error. The decks
are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Parameters
     - Netlist
   * - rc_gain
     - integrator level with the bias chain and 250 fF loads, references at
       VCM
     - rc_00 to rc_31, ota_gain, ota_out_min, ota_out_max
     - extracted core
   * - ramp_start
     - analog top from power-down through a CAL_BYPASS wake at code 12,
       sources in place of the sequencer
     - vref_diff, vcm_out, ramp_delay, and the slope that scales the RC
     - extracted core
   * - comparator_path
     - sampler, comparator and bias chain from power-down, a bench ramp in
       place of the integrator
     - coupling_ratio, comp_offset, comp_delay, droop
     - schematic
   * - midscale
     - whole converter, sequencer in d_cosim, CAL_BYPASS wake-up and one
       conversion at 0.6 V, stopped 10 ns after DONE
     - code, code_real
     - extracted core

13.1 Methods
------------

RC is read at every code as the trim bench reads it, from the quadrature
output at 10 kHz per volt at the reference pins. That reading biases the
reference switches at 0.8 V, where they conduct worst at ss_cold (6.2 kOhm
against 0.9 and 3.1 kOhm at 0.55 and 1.05 V, from a DC deck of one switch),
so it read RC 0.93 % above the slope of the converter's own ramp at ss_cold.
Every code is therefore scaled by the one factor that gives the ramp's slope
at code 12 in ramp_start (1.0010 at tt, 0.9907 at ss_cold, 1.0004 at ff_hot).
Integrator-level ramps at codes 0, 12 and 31 at tt gave the same factor
within 0.013 %. The slope that the OTA's finite bandwidth costs a ramp (about
0.35 % at tt, which the network RC alone leaves out) is thus part of rc_NN.

The OTA gain is the output difference over the difference of the virtual
grounds at 1 Hz with the reset open and the common-mode loop closed. For the
swing, a servo sets the output difference at DC through the references, and
its 1 GOhm, 1 F low-pass leaves it open at 1 Hz. Each edge is bisected to
the output difference where that gain falls to half of its value at the
balance. Every operating point of the integrator needs gmin stepping (about
0.5 s), so a bisection of ten points a side takes the place of a DC sweep.
The two edges are symmetric about the output common mode at nominal devices,
and the range given is the one that both outputs keep.

The ramp delay runs from the clock's mid-level at the releasing edge to the
zero intercept of a line through the ramp at 0.5 us and 2 us, taken from
the level that the auto-zero stores. The swap one period before the release
kicks the integrator outputs through the coupling network, and about 1 mV of
the kick is left at the release. First taken on the integrator level from
its own reset level, the intercept was 11.9 ns at tt, while the converter's
ramp in midscale crossed its reset level 19.3 ns after the edge and its
stored level 11.7 ns after it. The deck now runs inside the analog top, with
the top level's VCM divider on the references and the comparator on the
outputs. The divider also takes 0.5 mV from vref_diff through the 100 Ohm
sources. The latch clock stays gated off in that deck, which moved the
intercept by 0.013 ns at ff_hot and saves about a quarter of the run.

Each trip is the ramp difference at the first latch edge that reads crossed,
while the ramp rises by 1/8 LSB per clock, less half a step. coupling_ratio
is the slope through the trips at 0.1 and 0.9 V. comp_offset puts that line
through the mid-scale trip, which the agreement row reads, with the
preamplifier's lag added at the ramp rate of code 12 (a run at 1 LSB a clock
gave 1.7 to 2.8 ns, or 0.06 to 0.09 LSB). The hold pedestal grows with VIN
and not in proportion (+3.2 mV at 0.9 V against +0.6 mV at 0.5 V at tt,
+5.5 mV against +1.6 mV at ff_hot), and the mid-scale trip lies off the line
through the other two by the bow given in the table below. The model
carries no such term. comp_delay runs from the latch clock's mid-level to
90 % of VDDA at a static overdrive of 1 LSB. The droop is the change of the
held difference over 3.3 us after the swap, read just ahead of two latch
edges and divided by 1.91, because after the swap a change of the difference
moves the trip as 1/(1 + 0.91) of the same change at the input. The
comparator deck runs at reltol=1e-4, because the default moved the trips by
up to 0.5 mV at ff_hot.

13.2 Figures
------------

The parameters from one run of the bench at each corner
(``signoff sim signoff/lumtick.toml model --corner NAME``) are given in the
following table, with the mid-scale conversion and the checks that the bench
prints beside them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - vref_diff
     - 0.49889 V
     - 0.49900 V
     - 0.49876 V
   * - rc_00, rc_12, rc_31
     - 2.939, 3.942, 5.530 us
     - 3.660, 4.910, 6.889 us
     - 2.288, 3.068, 4.303 us
   * - ota_gain
     - 2214
     - 2124
     - 1887
   * - ota_out_min, ota_out_max
     - 0.202, 1.432 V
     - 0.255, 1.362 V
     - 0.212, 1.433 V
   * - vcm_out
     - 0.8127 V
     - 0.8047 V
     - 0.8184 V
   * - ramp_delay
     - 11.64 ns
     - 10.28 ns
     - 11.73 ns
   * - coupling_ratio
     - 1.00063
     - 0.99635
     - 1.00490
   * - comp_offset
     - -0.35 mV
     - +0.39 mV
     - -0.87 mV
   * - comp_delay
     - 2.38 ns
     - 3.18 ns
     - 2.00 ns
   * - droop
     - -0.93 V/s
     - -0.87 V/s
     - -2.10 V/s
   * - code, code_real at 0.6 V
     - 126, 126.81
     - 157, 157.32
     - 99, 99.18
   * - RC scale factor
     - 1.0010
     - 0.9907
     - 1.0004
   * - bow at mid-scale
     - -0.063 LSB
     - -0.001 LSB
     - -0.250 LSB

The droop moves the held difference by less than 9 uV over a mid-scale
conversion. A line with the parameters' slope, delay and trip reaches the
mid-scale trip 126.78, 157.31 and 99.11 clock periods after the releasing
edge. The real-valued codes of the transistor-level conversions are 126.81,
157.32 and 99.18, counted from the fall of rst_int about 0.5 ns after that
edge.

13.3 CPU time
-------------

The CPU time of each ngspice run (user and system, as the driver reads it
from the operating system) in the runs of the table above is given below.
The machine ran other simulations at the same time. An earlier run of the
same mid-scale deck at tt took 109 s.

.. list-table::
   :header-rows: 1

   * - Deck
     - tt
     - ss_cold
     - ff_hot
   * - midscale
     - 183 s
     - 158 s
     - 153 s
   * - comparator_path
     - 75 s
     - 65 s
     - 79 s
   * - ramp_start
     - 67 s
     - 51 s
     - 50 s
   * - rc_gain
     - 24 s
     - 29 s
     - 30 s
   * - All four
     - 349 s
     - 303 s
     - 311 s

14. Sequencer fault not caught
==============================

The first CI run with the planted sequencer fault (the valid flag set with
the code write) ended in SIGNOFF FAIL. The fault made tb_commit_edge fail
two checks, and the logic bench's script then exited 1, as ``make
rtl-test`` needs it to. A command bench that exits non-zero gives no
figure, so the logic_bench row read as not measured, which is no catch. The
script now takes ``--figures`` in the bench's command, and then exits 0 once
every testbench has compiled and printed its result, so a failed check is
only the failures figure. A testbench that does not compile or report still
fails the bench. ``make rtl-test`` runs without the flag and still fails on
any failed check.

15. OTA fault above a gain of 25
================================

The OTA fault must keep the OTA biased with its gain below 25, so that it
fails the model's INL row as a bow of about 64/A LSB. Single miswires of
the OTA were tried on the schematic core at tt, in a scratch deck that
reads the integrator's DC gain from the references at 1 mHz with both
references at VCM, and none gave both. The results are given in the table
below.

.. list-table::
   :header-rows: 1

   * - Miswire
     - DC gain
     - Operating point
   * - none
     - 2169
     - outputs at 0.799 V
   * - output sinks xmo7, xmo8 with the gate on their drains
     - 34 (31 at ss_cold, 36 at ff_hot)
     - outputs at 0.796 V
   * - first-stage loads xmo3, xmo4 with the gate on their drains
     - 80
     - outputs at 0.707 V
   * - tail xmot with the gate on its drain
     - 153
     - outputs at 0.654 V
   * - output sinks with the gate on d1, d2
     - 4185
     - outputs at 0.795 V
   * - output sinks with the gate on the virtual grounds
     - 1973 to 2088
     - outputs at 0.796 V
   * - bleeders xmo9, xmo10 with the gate on their drains
     - 1.8
     - outputs at 1.72 V, not biased

The planted fault is the first of these. On the extracted core the model
bench's block runs read a gain of 32 to 38 and an output range of about
0.5 to 1.1 V, so the ramp clips before full scale and the INL row fails by
78 to 114 LSB (CI run of commit 42b7162). The fault is caught, but not as
the bow of 64/A alone, and the gain is not below 25. It stands as an open
item in signoff/pending. With the OTA characteristic in the model (section
17), the fault reads a gain of 35.7 at the balance and 0.20 at 1 V of
output difference, and an INL of 24.3, 57.5 and 10.4 LSB at tt, ss_cold
and ff_hot (the fault's runs in the CI run of commit a1a9ffd), and 35.0 LSB
at tt, 1.62 V and 85 C (model bench in a patched copy).

16. Model bench stopped by the OTA fault
========================================

The first run of the OTA fault on the model bench stopped with an error,
which is no catch. With the fault the ramp no longer reaches 1.0 V of held
input before the conversion's timeout, so the model's real-valued code at
1.0 V was NaN, and the strict reader of the model's records refused it. A
ramp that times out is a result, not a failed run, so the reader now takes
NaN in a real-valued code field only, the gain figures that need it are
left out (their rows then read as not measured), and the INL and DNL come
from the integer codes as before. Two pytest cases cover the timed-out
point and a NaN elsewhere, which still fails.

17. Model short of full scale at 1.62 V and 85 C
================================================

The model clipped the ramp at the output difference where the OTA's
incremental gain had fallen to half of its value at the balance. At tt,
1.62 V and 85 C that edge was 0.963 V, below the full-scale ramp of 1 V,
and the model's INL read 8.9 LSB with 8 missing codes and a DNL of 1 LSB,
while the transistors held full scale there. The INL row is judged on the
model, so it would have failed where the circuit meets it. No locked
corner is both hot and at 1.62 V, and no row looked there.

The rc_gain deck now sweeps the incremental gain over 33 output
differences from 0 to 1.6 V with the same servo, and stops the bench if the
gain at 1.6 V is still above a tenth of its balance value. The model
integrates the virtual-ground difference g(V), the integral of dV/a(V),
and follows dV/dt = (Vref - g)/(RC (1 + 1/a)), so the ramp bends and stops
only where the circuit does. Because time scales with RC, one table of
tau(V) serves every code. The finite-gain term is now counted once, in the
model. The block run divides it out of the measured slope, where it had
already been, and the model had then applied (1 + A) RC on top, about
0.05 % of gain.

The bench prints the incremental gain at both ends of the full-scale ramp
(0 and 1 V of output difference), which new rows hold to at least 256 at
the three corners and at 1.62 V and 85 C from each (lumtick design
budgets, section 3). The runs below are ``signoff sim
signoff/lumtick.toml model --corner NAME``, which with those rows also run
each corner at 1.62 V and 85 C, before the CI run.

.. list-table::
   :header-rows: 1

   * - Point
     - INL, DNL
     - Gain at 0 and 1 V
     - Landing code, gain after trim
   * - tt
     - 0.071, 0.053 LSB
     - 2212, 1775
     - 13, +0.96 %
   * - tt, 1.62 V, 85 C
     - 0.070, 0.060 LSB
     - 1951, 931
     - 11, +0.28 %
   * - ss_cold
     - 0.081, 0.054 LSB
     - 2124, 1463
     - 3, -0.82 %
   * - ss, 1.62 V, 85 C
     - 0.063, 0.063 LSB
     - 2065, 1020
     - 1, +0.01 %
   * - ff_hot
     - 0.083, 0.060 LSB
     - 1883, 1499
     - 26, +0.23 %
   * - ff, 1.62 V, 85 C
     - 0.106, 0.059 LSB
     - 1729, 795
     - 26, +0.40 %

The model was checked near full scale against the transistors at tt,
1.62 V and 85 C. The convert bench's conversion at 1.08 V read 251 with a
real-valued code of 252.00 there, and the model read 251.85. No change of
the ramp level, coupling ratio or references was needed, so the
architecture was not changed.

17.1 Ramp delay by code
-----------------------

The model used the ramp delay of code 12 at every code. At ss_cold the
transistor ramp starts 13.5 ns after its release at code 3 against 10.3 ns
at code 12, and at ff_hot 9.2 ns at code 26 against 11.7 ns. The rc_gain
deck now prints the small-signal lag of the closed integrator at every code
from its response at 310 kHz, and ramp_start adds a second ramp at code 0
after a 32-cycle reset. The lag alone overstates the change with code (3.64
against 3.23 ns from code 3 to 12 at ss_cold), because about 0.9 mV of the
swap kick is still on the outputs at the release and decays through the
reset path and the bank, which depends on the code. The two transient
delays at codes 0 and 12 therefore scale the lag, by 0.81 to 0.95 over the
runs, and a scale outside 0.5 to 1.5 stops the bench. Against transient
ramp_start runs at code 3 (ss_cold) and code 26 (ff_hot), the model's
delays were 0.07 and 0.03 ns long.

17.2 Landing window within the kit
----------------------------------

The window scaled every RC of a corner from 0.96 to 1.04, which placed
parts beyond the kit's RC extremes. It read -2.74 % for fast MOS with low
RC at -40 C and +3.97 % for high RC at 85 C and 1.62 V. The sweep now runs
one code step either side of the corner's RC, at the step of its landing
code, and is clipped at the kit's extremes, typed in as design values. They
were first taken at the passives' extremes with ss and ff MOS, 5.218 us
(ss, 1.62 V, 85 C) and 2.880 us (ff, 1.98 V, -40 C) at code 12. The model
bench at the crossings then showed that the MOS corner moves the ramp's RC
by about 2 % through the reference switches, so the extremes are now
5.326 us (ff, high passives, 1.62 V, 85 C) and 2.832 us (ss, low
passives, 1.62 V, -40 C), from those runs. The locked corners' windows are
not clipped by either pair.

The code range's margin at those extremes is a figure of the bench: how
far RC can still move before the residual at the end code grows past one
code step. Its first version stopped at the landing edge between codes 30
and 31, one step short, and read -1.2 % for the lowest-RC part, which
still lands inside code 31's bin (-0.20 % after trim). It now reads 0.32 %
for the lowest-RC part and 1.77 % for the highest-RC part (Icarus runs of
bench/model/model_run.py on the parameter files of the crossings runs).
The windows of the high-RC parts at 85 C and 1.62 V read -2.10 % (ss) and
-2.03 % (ff) at their low edge with the offset term, which no row holds
(section 9.3, the locked ss_cold corner reads -1.94 %).

17.3 Model against the convert bench
------------------------------------

The model's landing code and gain after trim were compared with the
convert bench of the last CI run before these changes (commit 42b7162).
The model lands at 13, 3 and 26 with +0.96, -0.82 and +0.23 %, and the
convert bench landed at 13, 3 and 26 with +0.93, -0.86 and +0.18 %. The old
model read -0.76 % at ss_cold. With the ss_cold parameters, setting every
delay shift to zero leaves the gain at -0.821 %, because a start delay adds
equally to the 0.2 and 1.0 V codes. A flat gain characteristic gives
-0.824 %, and putting back the double-counted finite-gain term gives
-0.778 %, which accounts for the old model's figure within 0.02 %. The
remaining 0.03 to 0.05 % to the convert bench was not traced, and those
convert figures came from the core before the CMFB finger change of note
7.10.

17.4 Failures of the new block runs
-----------------------------------

The first block runs stopped with no figure for two names, because ngspice
buffers its standard output into a file but writes the gmin-stepping notes
to standard error at once, and a note landed inside an echo line. The
driver now writes the two streams to separate files and checks both. In
the characteristic loop every level first printed as 0 after each AC
analysis, because the AC plot held the vector of the servo's source named
target, which hid the loop variable of the same name. After the model
change two checks of tb_keep failed with code 253, because a trip level
exactly at the ramp's reach returned a finite crossing time, and the
comparison is strict again. The first extreme-RC run took the lowest RC
from the wrong one of its two points (1.62 V instead of 1.98 V), and a part
just past an extreme stopped the window step. A part at or past an extreme
now keeps a one-sided window.

18. Cost of CI
==============

CI of the release before this one took 184 CPU minutes of tools, 1,886 s of
wall time on 8 cores and 5,530 s when restricted to two cores, 92 of CI's
120 minutes (design review, section 6). The convert bench alone took three
runs of 25 CPU minutes. Every row, fault and corner was kept, with its
limit and its kind of netlist, and the runs were cut to what their rows
need.

18.1 Cost of the extracted core
-------------------------------

The wakecode bench took 4.95 CPU minutes at tt with the extracted core and
3.0 with its schematic. A copy of its deck cut at 8.6 us was run both ways
with ngspice's ``rusage all`` (one run each, at the same time). Both took
14,300 accepted and 3,829 rejected time points and 74,981 Newton
iterations, within 0.1 %, so the extracted netlist does not set the time
step. Their load time differed, 166 s against 102 s. The layout draws each
MOS as fingers, and extraction gives every finger its own BSIM4 instance:
134 MOS in the core against 37 in the schematic, 14 of them shorted
dummies. The kit's MOS models carry a body-resistor network, so every
instance adds internal nodes (2,342 equations against 1,755). Merging the
parallel fingers of the extracted netlist by multiplicity, as a diagnosis
only, cut the run by 13 %. Dropping the extracted wiring capacitance or the
dummy devices moved it by less than the scatter of the loaded machine,
about 10 %. The widest fingers that stay in the same model bin would merge
the OTA output stage into 15 um fingers and remove 16 of the converter's
390 MOS instances, about 4 % of the load. The layout was not changed.

18.2 Simulator options
----------------------

The same deck (extracted core, KLU) was run with the options below. None
cut the Newton iterations, which set the CPU time, so none is used.

.. list-table::
   :header-rows: 1

   * - Option
     - Time points (accepted, rejected), iterations
     - CPU time
   * - none (KLU only)
     - 14,300, 3,829, 74,981
     - 185 s
   * - clock with tanh edges of the same slope, no breakpoints
     - 7,472, 3,873, 72,078
     - 178 s
   * - method=gear
     - 19,995, 6,333, 104,986
     - about 40 % more
   * - itl4=30
     - 14,300, 3,829, 74,981
     - equal

The gate netlist alone (current bench) gave the same picture: device bypass
cut its time by 12 % (not used, note 8.2), trtol=25 by 7 % with the current
moved by -0.7 %, reltol=3e-3 by 10 % with +0.8 %, and method=gear ran 49 %
slower. KLU in the comparator-path deck of the model bench moved the droop
from -0.932 to -0.948 mV and the preamplifier lag by 10 ps, because its
held differences at reltol 1e-4 follow the solver's roundoff, so that deck
keeps the default solver. KLU in the stability bench gave no gain and was
left out.

18.3 Convert bench in two decks
-------------------------------

The convert bench ran the cold wake-up, the trimmed conversions, a
CAL_BYPASS wake-up with its conversions and the KEEP warm wake-up in one 79
us transient. The locked rows tie the untrimmed gain to the convert bench,
so the bench is now a command that runs two decks side by side through the
model bench's deck runner. The trimmed deck keeps the cold wake-up from
power-down with its first code, the trimmed conversions at 0.2, 1.0 and
1.08 V and the KEEP warm wake-up, and ends at 65.5 us at tt. The CAL_BYPASS
deck is the former wakecode deck, from the power-down operating point, with
conversions at 0.2 and 1.0 V after its two codes at 0.6 V, stepped by DONE
and stopped 0.1 us after the last one (23.7 us at tt, 27.5 us at ss_cold).
It gives the untrimmed gain in the same way as before and the first-code
figures, so the wakecode bench is gone and the first_code_step row reads
the convert bench. ``make crossings`` runs the CAL_BYPASS deck alone at
every crossing. At ss_cold the CAL_BYPASS deck's standard error reads "Too
many iterations without convergence" right after its stop condition is met.
The midscale deck of the model bench shows the same line at its own stop,
and both records are complete, so it is not a failure of the run.

The trimmed deck also prints the charge that each reference and the input
draw over the cold wake-up and over one conversion at 1.0 V, for the
datasheet's interface section.

18.4 Current bench
------------------

The gate netlist costs about 118 CPU seconds a simulated microsecond, and
it must run from power-down through the 96-cycle wake phase before the
conversion. A split of the bench into a converter run with the sequencer in
d_cosim and a run of the gate netlist alone, driven by the first run's
recorded comparator output and loaded as the analog top loads it, read
0.348975 mA against 0.348923 mA, but saved only about 14 %, because the
gate netlist still ran the whole 7.4 us. It was not kept. Its first form,
both runs in one deck switched by ``.if``, stopped with "Undefined
parameter [rrdl]": any ``.if`` stops ngspice from dropping unused models,
and the kit's typical resistor file never defines rrdl, which one of its
resistor models uses.

The current is now averaged over the first 64 clock periods of the
conversion from the fall of trk, which covers the hold, the auto-zero
release, the swap and 61 periods of the ramp, and the run stops 0.1 us
later. The VDDA current rises slowly while the integrator outputs ramp, so
a shorter window reads low. One run at tt printed every window: 0.345481 mA
over 32 periods, 0.346035 mA over 64, 0.347089 mA over 96 and 0.348923 mA
to the DONE pulse, 131 periods. The 64-period figure is 0.83 % below the
whole conversion's, and the run ends at 5.4 us instead of 7.4 us.

18.5 Short benches and the model
--------------------------------

The start-up runs end 1 us after the 3 us limit, and a run stops with an
error if any node still moves by more than 0.1 mV in its last 0.5 us, so
each settle time is read against a settled level. At ss_cold every node was
within 40 uV of its 6 us level by 4 us. The power-down start now holds EN
low for 0.2 us, because it starts from the static power-down levels anyway.
The power-down bench keeps its window from 6 to 9 us, because at tt the
VDDA current still falls through it (3.38, 2.82 and 2.48 nA over 6 to 7, 7
to 8 and 8 to 9 us), so the tt figure is a decay tail of about 2.9 nA,
against about 2 nA settled. At ff_hot, where the row is decided, the tail
is about 1 %. The offset runs stop at their first decision, the comparator
trip runs of the model bench stop at theirs, and the bank-step and trim
benches set the capacitor code with ``alter`` instead of a reset per code.
Each changed bench printed every figure unchanged at tt and at its stress
corner (table of section 18.6).

The model's rows at 1.62 V and 85 C judge the model alone, so their points
run as a bench of their own, model_hot, with the same block runs and model
and without the mid-scale transistor conversion that only the agreement row
at the locked corners needs. At tt, 1.62 V and 85 C it read an INL of
0.0696 LSB, a DNL of 0.0600 LSB and incremental gains of 1951 and 931, as
the model bench did there before.

The OTA fault was also tried against the model's INL at 1.62 V and 85 C, to
rerun the shorter bench. At tt and ss there the faulty part read 35.0 and
28.9 LSB, but at ff the block runs stopped on their own consistency check
(the ramp delay against the integrator's lag), so a catch there would
partly rest on a run that stopped. The fault stays on the INL row at the
locked corners.

18.6 Figures before and after
-----------------------------

The table below gives every row at each corner, before the changes and
after them, as "before, after". Before is the run of commit 367cdee in a
fresh clone (``signoff run --only spec``), with the convert and current
benches rerun by ``signoff sim`` in the same clone, because the loaded
machine took them past their time-outs in the whole run. After is the CI
run of commit d6578b7. Rows at 1.62 V and 85 C, or at -40 C and 85 C for
the reach rows, stand under the process corner that they start from. Every
figure is from the extracted core, the schematic or the model as in the
README's key-parameter table.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - gain_error
     - -1.160, -1.160
     - -0.8592, -0.8592
     - 0.1808, 0.1808
   * - offset
     - -0.616 to 0.5094, -0.616 to 0.5094
     - 
     - 
   * - wake_time
     - 32.98, 32.98
     - 33.25, 33.25
     - 32.63, 32.63
   * - supply_current
     - 0.3489, 0.346
     - 
     - 
   * - powerdown_current
     - 0.002893, 0.002889
     - 0.004769, 0.004715
     - 0.1682, 0.1682
   * - inl
     - 0.07056, 0.07056
     - 0.08086, 0.08086
     - 0.08286, 0.08286
   * - dnl
     - 0.05342, 0.05342
     - 0.05391, 0.05391
     - 0.06042, 0.06042
   * - trim_span
     - 30.59, 30.59
     - 30.61, 30.61
     - 30.57, 30.57
   * - trim_step
     - 1.975, 1.975
     - 1.977, 1.977
     - 1.973, 1.973
   * - function_typical
     - 2.400, 2.400
     - 
     - 
   * - function
     - 2.400, 2.400
     - 2.400, 2.400
     - 0.6, 0.6
   * - stability_diff
     - 81.92, 81.92
     - 71.96, 71.96
     - 70.75, 70.75
   * - stability_cm
     - 93.59, 93.59
     - 117.6, 117.6
     - 75.26, 75.26
   * - stability_preamp
     - 93.67, 93.67
     - 63.38, 63.38
     - 95.43, 95.43
   * - startup
     - 1.802, 1.802
     - 2.336, 2.336
     - 1.526, 1.526
   * - model_agreement
     - 0, 0
     - 0, 0
     - 0, 0
   * - logic_bench
     - 0, 0
     - 
     - 
   * - logic_checked
     - 2852, 2852
     - 
     - 
   * - logic_reset
     - 0, 0
     - 
     - 
   * - flow_setup_slack
     - 3.203, 3.203
     - 
     - 
   * - flow_hold_slack
     - 0.142, 0.142
     - 
     - 
   * - flow_violations
     - 0, 0
     - 
     - 
   * - gain_error_untrimmed
     - -1.162, -1.159
     - 22.55, 22.57
     - -22.72, -22.72
   * - warm_wake
     - 11.19, 11.19
     - 11.22, 11.22
     - 11.25, 11.25
   * - inl_stretch
     - 0.07056, 0.07056
     - 0.08086, 0.08086
     - 0.08286, 0.08286
   * - trim_reach_low_rc
     - 
     - 
     - 4.054, 4.054
   * - trim_reach_high_rc
     - 
     - 3.901, 3.901
     - 
   * - ibias_current
     - 0.9972, 0.9972
     - 0.9929, 0.9929
     - 1.000, 1.000
   * - ibias_headroom
     - 1.032, 1.032
     - 0.7865, 0.7865
     - 1.252, 1.252
   * - first_code_step
     - 0, 0
     - 0, 0
     - 0, 0
   * - bank_step_mismatch
     - 1.982 to 1.991, 1.982 to 1.991
     - 
     - 
   * - landing_window_low
     - -1.578, -1.578
     - -1.938, -1.938
     - -0.9837, -0.9837
   * - landing_window_high
     - 1.445, 1.445
     - 1.618, 1.618
     - 1.626, 1.626
   * - poly_resistor_noise
     - 1.000, 1.000
     - 1.000, 1.000
     - 1, 1
   * - decision_noise_gain
     - 0.09617, 0.09617
     - 0.06145, 0.06145
     - 0.1203, 0.1203
   * - inl_hot_low_supply
     - 0.06958, 0.06958
     - 0.0625, 0.0625
     - 0.1062, 0.1062
   * - dnl_hot_low_supply
     - 0.05996, 0.05996
     - 0.0625, 0.0625
     - 0.05879, 0.05879
   * - ota_gain_ramp_start
     - 2212, 2212
     - 2124, 2124
     - 1883, 1883
   * - ota_gain_ramp_end
     - 1775, 1775
     - 1463, 1463
     - 1499, 1499
   * - ota_gain_ramp_start_hot_low_supply
     - 1951, 1951
     - 2065, 2065
     - 1729, 1729
   * - ota_gain_ramp_end_hot_low_supply
     - 930.8, 930.8
     - 1020, 1020
     - 794.9, 794.9
   * - fullscale_code
     - 2.880, 2.880
     - 1.880, 1.880
     - 0.12, 0.12

Every code is equal, every gain within 0.02 %FS, every wake time within 1
ns, and INL and DNL are equal to the last digit. The untrimmed gain moved
most, from +22.553 to +22.569 % at ss_cold, because its conversions now
follow a wake-up from the power-down operating point and two conversions at
0.6 V, not 1 us of power-down after the trimmed conversions. The supply
current reads 0.83 % lower over its 64-period window, as section 18.4
gives. One current moved by more than 1 %. The power-down current at
ss_cold moved from 4.769 to 4.715 nA (-1.1 %). It is a decay tail of a few
nA still falling through the window at that corner, and the 10 ns print
step of the power-down bench lifts the 1 ns step cap, so the tail is
integrated on other time points. At ff_hot, where the row is decided, it
moved by 1 pA (0.168163 to 0.168162 uA).


18.7 CPU time
-------------

The CI run of commit d6578b7 took 3,554 s of wall time on 8 cores and 285
CPU minutes of tools, and ended in SIGNOFF PASS for both configurations.
The machine was slow that day. The wakecode bench of commit 367cdee took
11.7 CPU minutes at tt alone on it, against at most 6.4 minutes in the run
of 184 CPU minutes, and the old convert bench about 40 minutes a corner
against 25.1. At that factor of about 1.9 the release's work is about 150
CPU minutes on the faster machine, against the budget of 140, and CI's
wall time is set by the trimmed deck at 40 CPU minutes a corner here. The
runs side by side on this machine gave the savings below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - After
   * - convert and wakecode at tt
     - about 40 and 11.7 CPU minutes
     - 40.2 and 13.6 (trimmed and CAL_BYPASS decks, CI run)
   * - current at tt
     - 1270 s (load 6 to 7)
     - 888 s (load 6 to 9)
   * - startup at ss_cold
     - 235.8 s
     - 143.9 s
   * - powerdown at ff_hot
     - 277.1 s
     - 178.6 s
   * - offset, three samples at tt
     - 55.6 s
     - 28.6 s
   * - bankstep, three samples at tt
     - 44.0 s
     - 11.2 s
   * - model block decks at tt (comparator path, RC, ramp start)
     - 107, 69, 109 s
     - 82, 33, 75 s

The convert bench costs about as much as the old convert and wakecode
benches together (53.8 against about 51.7 CPU minutes at tt, the old figure
from a loaded run), because its CAL_BYPASS deck runs the conversions that
the old deck ran and the wakecode deck's wake-up once more. Its gain is in
the wall time, because its longest run fell from the 79 us deck to the 65.5
us one. Three attempts at the budget are recorded above: the simulator
options of section 18.2, the extracted netlist of section 18.1 and the
bench cuts of sections 18.3 to 18.5. The next cut that this analysis points
at is the number of MOS instances that every whole-circuit deck carries
(about 390, of which the core's fingers are 134), which only a change of
layout or circuit can cut. The budget stays open in signoff/pending with
this run's figure.

19. Code range at the kit's RC extremes
=======================================

19.1 Reach rows judged away from the extremes
---------------------------------------------

The two reach rows were judged at the locked corners moved to the other
temperature end, RC at code 31 at ff_hot and -40 C (4.055 us) and RC at
code 0 at ss_cold and 85 C (3.901 us). Neither is the kit's extreme part.
The trim bench at ss with low passives at -40 C read RC at code 31 of
3.986 us at 1.62 V and 3.972 us at 1.98 V, short of the 4.0 us target, and
ff with high passives at 85 C and 1.62 V read RC at code 0 of 3.982 us.
The code range spans 1.88 to 1 in RC and the kit's RC from its lowest part
to its highest the same, so neither end had room. Both rows now stand in a
configuration of their own, signoff/lumtick_reach.toml, which runs the trim
bench alone at the four extreme parts (ss with low passives at -40 C at
1.62 and 1.98 V, ff and ss with high passives at 85 C and 1.62 V). Its
limits hold 0.3 % of RC to spare at each end (at least 4.012 us at code 31,
at most 3.988 us at code 0).

19.2 The MOS corner's share of RC
---------------------------------

The earlier notes put the MOS corner's 2 % on RC down to the reference
switches, untraced. Trim runs at code 31 with the four reference switches
replaced by 1 Ohm resistors moved RC by only 0.28 % (ss) and 0.15 % (ff),
so the switches are a small part of it. The rest is the poly critical
dimension. The kit's poly resistor model widens the body by 2e6 times
sw_polycd, and the MOS parameter sets carry sw_polycd of +5.5 nm (ss) and
-5.5 nm (ff), which moves the effective width by 0.011 um each way. On the
1 um input strips that is 1.1 % of R either way, 2.2 % in all.

The input resistors were redrawn at 2 um, which halves that share. The
code range can't widen instead, because trim_step has 0.023 % to spare and
the range already has the most codes that step allows. The resistors sit at
static levels through every ramp (the references stay connected in reset
and the virtual grounds stay at VCM), so their larger substrate capacitance
adds no ramp delay, only 8 fF more at each virtual ground.

The attempts are given in the table below (trim bench, extracted core, RC
in us). The first row edited only the extracted netlist of the old layout.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Segment, strip (um)
     - ss low RC, -40 C, code 31, 1.62 / 1.98 V
     - ff high RC, 85 C, 1.62 V, code 0
     - ss high RC, 85 C, 1.62 V, code 0
   * - Before, w = 1
     - 310.4, 154.6
     - 3.986 / 3.972
     - 3.982
     - 3.901
   * - Netlist only, w = 2, same R
     - about 621, 310.46
     - not run / 3.993
     - 3.961
     - 3.922
   * - A, w = 2
     - 625.81, 155.525
     - 4.032 / 4.018
     - 3.984
     - 3.946
   * - B, w = 2
     - 625.65, 155.485
     - 4.031 / 4.017
     - 3.983
     - 3.945
   * - C, w = 2, chains reversed (kept)
     - 625.86, 155.54
     - 4.031 / 4.017
     - 3.983
     - 3.945

Attempt C leaves 0.42 % of RC to spare at both ends (4.0169 and 3.9831 us).
Each segment is four straight strips, 16 strips a side in n p p n order
about one centroid with a dummy at each edge, on a 3 um pitch. The core
grew from 449 x 235 um to 515 x 235 um (120,811 um2).

Attempt B lost span margin. The wider block ran the vgp and vgn tracks
about 66 um further beside op and on, which added 2.3 to 2.7 fF of
feedback capacitance of the wrong sign, and the span at ff_hot fell to
30.557 %. The chains now start at the virtual grounds on the block's left
edge, which brought the op to vgp coupling to 97.6 fF (98.8 before) and the
span back to 30.568 %. trim_step keeps 0.0227 % to spare (0.0229 before).

19.3 Model bench stopped at ff_hot
----------------------------------

On the new core the OTA sweep of the model bench's RC deck found no
operating point at 9 of 33 targets at ff_hot. Gmin and source stepping
failed, and ngspice's transient operating point settled on dead states with
gains of 0.02 to 1.7, which the bench's failure check caught. Each target
and each code solves its operating point afresh, through the servo's high
DC loop gain. A .nodeset near VCM on the outputs and virtual grounds cures
it, but in the code loop it left failed dynamic gmin steppings that the
true gmin stepping then carried through, which the check also voided. The
OTA characteristic now runs in a deck of its own (ota_gain.sp), both decks
start from the .nodeset, and a failed dynamic gmin stepping that is
followed at once by a completed true gmin stepping no longer voids a run.
Source stepping and the transient operating point still do. RC at tt moved
by at most 1.1e-4 of its value with the .nodeset, and the OTA gains by
1e-5 except at the balance point (2218 against 2212).

19.4 RC extremes of the model
-----------------------------

The model's RC extremes at code 12 were typed in from the parts that the
crossings happened to run, and a corner beyond them only had its window
clipped. The ss part with low passives at -40 C and 1.98 V lay 0.36 %
below the lowest. The model bench now fails a corner whose RC at code 12
lies outside the two values, and bench/crossings.toml holds that part
(ss_lowrc_cold_highv). The values were measured again on the new core at
the two extreme parts.

19.5 Integrator reset noise
---------------------------

The noise bench drove the ramp plates from a quiet 100 Ohm source in its
auto-zero runs, so it left out the integrator's own noise while in reset.
The comparator decides on the ramp's level at the crossing less its level
at the auto-zero, and the level at the release is frozen onto the banks,
so the integrator's change from the auto-zero opening to the release
reaches the decision. That interval is 2.5 clock periods for a calibration
ramp (the release of trial codes 8 and up falls on a falling edge) and 2
for a conversion. A .noise run of the integrator in reset gives the output
spectrum, weighted by 4 sin^2(pi f tau) and referred as the ramp's own
noise. At tt the outputs carry 145 uV rms, the change over the interval
206 uV at the input, and the total rises from 481 to 523 uV rms.

19.6 Model against transistors in one run
-----------------------------------------

The model and the convert bench were compared across two runs. The model
bench now converts 0.2 and 1.0 V after its mid-scale CAL_BYPASS conversion
on transistors, does the same in the model, and prints the gap in gain
error at code 12, which is the tt part's landing code. The gap was
-0.024, -0.019 and -0.015 % at tt, ss_cold and ff_hot on the old core
(model bench, run by itself at each corner). It comes from three terms.
The comparator trip span that the model takes from the comparator path
deck, found in 1/8 LSB steps, against the span inside the conversions
gives -0.019 % at tt (up to +-0.06 % from the step alone). A kick at the
swap that grows with the held input (0.17 to 1.75 mV over 0.2 to 1.0 V at
tt) runs the 1.0 V ramp about 0.5 ns ahead, which the model's one ramp
start per code leaves out (-0.002 to -0.017 %). The ramp's bend near full
scale adds -0.011 to +0.002 %. The project row model_gain_gap holds the gap
within +-0.1 %.

19.7 Convert bench at the extreme parts
---------------------------------------

The convert bench was run once at each extreme part on the final circuit
(`signoff sim bench/crossings.toml convert`, extracted core). Both parts
land at the end of the code range with a gain after trim well inside the
limit, as the table below gives. The model bench at the same parts reads a
margin of the code range (how far RC can still move before the residual at
the end code grows past one code step) of 1.17 % for the lowest-RC part,
against 0.32 % on the old core, and 1.74 % for the highest-RC part (1.77 %
before). At the highest-RC part the model's landing window reads -2.03 %
at its low edge with the offset term, as before the change, where no row
is judged. The model's own search lands on the same end codes with +0.63 %
and -0.52 % after trim, 0.01 % and 0.05 % above the convert bench, and
its gap at code 12 reads -0.003 % and -0.021 %. The short benches at the
new crossing (ss, low passives, 1.98 V, -40 C, schematic blocks with the
extracted core) read a trim span of 30.58 % and step of 1.975 %, phase
margins of 82.9, 83.8 and 95.3 degrees, a start-up of 1.44 us, an IBIAS
ratio of 0.998 with 1.18 V of headroom and a power-down current of
1.9 nA. The rest of `make crossings` was not run on this circuit.

.. list-table::
   :header-rows: 1

   * - Part
     - Landing code
     - Gain after trim
     - Code error at 0.2, 0.6, 1.0 V
     - Code error at 1.08 V
   * - Lowest RC (ss, low passives, 1.98 V, -40 C)
     - 31
     - +0.62 %
     - 1.6 LSB
     - 1.12 LSB
   * - Highest RC (ff, high passives, 1.62 V, 85 C)
     - 0
     - -0.57 %
     - 1.4 LSB
     - 0.88 LSB

19.8 Planted OTA fault voided the model bench
---------------------------------------------

The first CI run of this release ended in SIGNOFF FAIL, because the planted
OTA fault was no longer caught. With the OTA's sinks diode-connected, the
ramp clips below 1 V of output difference, so the new 1.0 V conversion of
the model bench's CAL_BYPASS deck never crossed at tt and ss_cold. The
bench stopped on that record, so it printed no INL, and a bench that stops
does not count as a catch. A transistor ramp that times out now gives the
converter's own code (255) and no real-valued code. The model's rows still
print, and the gain and gap rows then fail unmeasured, as every row without
a value does. The record of that fault run at tt reads codes 136, 27 and
255 at 0.6, 0.2 and 1.0 V. A model bench run of the fast high-RC part,
started beside the first CI run, passed the bench's old 20-minute time-out
on the loaded machine, because the CAL_BYPASS deck now runs about 11
minutes alone. The time-out is now 30 minutes, and the CI runs' longest
model run took 20.9 minutes.

19.9 Result
-----------

The CI run of commit f06ca8c in a fresh clone with an empty HOME ended in
SIGNOFF PASS for all three configurations, in 3,624 s on 8 cores with 301
CPU minutes of tools. Its figures of every row equal those of the first CI
run of commit d91be5b, whose only failure was the fault of section 19.8.
The convert bench landed at codes 12, 3 and 26 with gains after trim of
-0.58, +0.27 and +0.21 % (before: -1.16, -0.86 and +0.18 %, CI run of
commit d6578b7), and the model's search landed on the same three codes,
0.02 to 0.04 % above. RC at code 12 moved with the centring of the code
range, to 3.974 us at tt (3.951 before). The reach rows read 4.017 us at
code 31 (ss, low passives, 1.98 V, -40 C) and 3.983 us at code 0 (ff,
high passives, 1.62 V, 85 C), and the code-range configuration's trim runs
took 4.5 CPU minutes. The model bench's transistor conversions at 0.2 and
1.0 V cost about 18 CPU minutes over the three corners and 10 more in the
planted OTA fault's copy, so the CI budget stays open in signoff/pending.
`make crossings` and `make mismatch` were not run on this circuit.
