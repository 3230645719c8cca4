.. ===========================================================================
.. datasheet.rst   lumtick datasheet
.. ===========================================================================

=========================================================
lumtick: 8-bit self-trimming single-slope ADC, SKY130 1.8 V
=========================================================

1. Description
==============

lumtick is an 8-bit single-slope converter for housekeeping in a
power-management chip. It converts a divided rail of 0.1 to 1.1 V, taken
through a 10 kOhm source, and is powered down between conversions. A
fully differential active-RC integrator ramps a 0.5 V reference difference,
and an auto-zeroed comparator stops a 32 MHz count when the ramp crosses the
held input. The gain of such a converter follows the absolute RC product,
which the kit's models spread by +26 % (ss_cold) and -22 % (ff_hot) at a
fixed capacitor code. At each cold wake-up lumtick therefore runs the RC
auto-calibration loop of a direct-conversion tuner baseband (M.-C. Kuo et
al., "A 1.2 V 114 mW Dual-Band Direct-Conversion DVB-H Tuner in 0.13 um
CMOS", Section IV-B). A five-step binary search sets a 5-bit feedback
capacitor code so that the ramp reaches a mid-scale level in 128 clock
periods. Conversions reuse the same sampler, ramp and comparator, so every
gain term of the signal path is trimmed together.

The block diagram below shows the signal path and the sequencer.

::

   VIN --10k--+                                    VREFP   VREFN
   VMID ------+--[ sampler ]  H+ H-                  |       |
   VLO -------+   TG mux, 2 x 2 pF, --[ Cc ]--+     [R]     [R]  407 kOhm
                  swap network                |      |       |
                                              |   [ integrator ]---- VOP, VON
                                              |    OTA, CMFB,           |
                                            X+ X-  Cbank(TRIM)       [ Cr ]
                                              |    reset R              |
                                              +-------------------------+
                                              |
                                   [ preamp with auto-zero ]
                                              |
                                   [ StrongARM, SR latch ]--- CMP ---+
                                                                     |
   IBIAS --> bias mirrors   EN RST_N RECAL CAL_BYPASS KEEP CLK --[ sequencer ]--> DOUT, VALID, DONE, TRIM

The main figures are given in the table below. Section 4 gives each with
its corner, run and netlist.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Resolution
     - 8 bits, 3.906 mV a code
   * - Input range
     - 0.1 to 1.1 V against VLO = 0.1 V
   * - Gain error after trim
     - @@GAIN_RANGE@@ %FS at the three corners (limit +-2 %FS)
   * - INL, DNL (model)
     - @@INL_MAX@@ LSB, @@DNL_MAX@@ LSB
   * - Enable to first valid code
     - @@WAKE@@ us (limit 45 us)
   * - Supply current while converting
     - @@IDD@@ mA at tt, both supplies
   * - Power-down current of VDDA
     - @@PD@@ uA at ff_hot
   * - Core area
     - 449 x 235 um (integrator core, drawn)

2. Ports
========

The IP has the following ports. Logic levels follow VDDD.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDDA, VSS
     - supply
     - 1.62 to 1.98 V
     - analog supply and common ground
   * - VDDD
     - supply
     - 1.62 to 1.98 V
     - sequencer supply
   * - VIN
     - in
     - 0.1 to 1.1 V
     - divided rail, through 10 kOhm
   * - VLO
     - in
     - 0.1 V
     - input reference, against which the input is held
   * - VMID
     - in
     - 0.6 V
     - mid-scale level of the calibration
   * - VREFP, VREFN
     - in
     - 1.05 V, 0.55 V
     - ramp reference, 0.5 V difference
   * - IBIAS
     - in
     - 10 uA
     - reference current, opened by a series switch while EN is low
   * - CLK
     - in
     - 32 MHz
     - counter and latch clock
   * - EN
     - in
     - logic
     - wake-up when high, power-down of the analog blocks when low
   * - RST_N
     - in
     - logic
     - clears the sequencer and the stored code's valid flag
   * - RECAL
     - in
     - logic
     - clears the valid flag, so the next wake-up calibrates
   * - CAL_BYPASS
     - in
     - logic
     - read at wake-up: the nominal code 01100 is used and the search skipped
   * - KEEP
     - in
     - logic
     - read at wake-up: a stored valid code is reused (warm wake-up)
   * - DOUT[7:0]
     - out
     - logic
     - code, straight binary, 0.1 V gives 0
   * - VALID
     - out
     - logic
     - high from the first valid code until EN falls
   * - DONE
     - out
     - logic
     - one-cycle pulse each time DOUT takes a new code
   * - TRIM[4:0]
     - out
     - logic
     - capacitor code in use

3. Operation
============

3.1 Conversion
--------------

Each ramp is preceded by a reset phase of 32 clock cycles. The integrator
is then a resistive-feedback amplifier whose outputs settle to 0.8 V, the
sampler tracks VIN against VLO, and the preamplifier stores its own offset
in unity feedback. The sampler then opens, the auto-zero opens, and the
coupling network swaps, which moves the preamplifier inputs by the held
difference. On the next rising edge the integrator ramps the reference
difference, and the latch is clocked every cycle. The code is the number of
whole clock periods before the first latch edge that reads crossed, less
the two cycles of decision latency, clamped to 0 to 255. A conversion ramp
stops at its decision or after 255 counts, so a conversion takes at most
about 290 cycles (9 us). DOUT changes with a DONE pulse, and conversions
repeat while EN is high.

3.2 Wake-up and calibration
---------------------------

EN high starts a wake phase of 96 cycles, in which the bias, the
integrator and the preamplifier settle from the power-down state. A cold
wake-up then runs five calibration ramps against VMID, most significant bit
first. A calibration ramp stops at its decision or at 131 counts, and a
bit is kept when the count is at most 129. From trial code 8 up the ramp
starts on the falling clock edge, so the last kept crossing is 129.5 clock
periods of ramp. Below code 8 it starts on the rising edge, and the last
kept crossing is 130.0 periods. The result is written to the
stored code, and its valid flag is set one cycle later if the sequencer is
still running. The first conversion follows at once. The timing is given
in the table below, for a 32 MHz clock.

.. list-table::
   :header-rows: 1

   * - Event
     - Cycles
     - Time
   * - Wake phase
     - 96
     - 3.0 us
   * - Five calibration ramps with their resets
     - about 830
     - about 26 us
   * - Enable to first valid code at mid-scale (cold wake-up)
     - about 1070
     - @@WAKE@@ us at ss_cold (convert bench)
   * - Enable to a full-scale code (warm wake-up with KEEP)
     - about 360
     - @@WARM@@ us (convert bench)

3.3 Power-down
--------------

EN low resets the phase machine and the counter asynchronously, opens the
IBIAS switch, pulls every bias gate to its rail and discharges the
capacitor banks. The stored code and its valid flag are kept while RST_N is
high. VALID falls with EN.

3.4 KEEP, RECAL and CAL_BYPASS
------------------------------

KEEP and CAL_BYPASS are read when the wake phase ends. With KEEP high and a
valid stored code, the search is skipped and the stored code is used. RECAL
clears the valid flag asynchronously, so the next wake-up calibrates. With
CAL_BYPASS high the nominal code 01100 (12) is used and nothing is stored.
A CAL_BYPASS conversion ramp runs to 383 counts, so that an untrimmed slow
part still crosses at 1.0 V. CAL_BYPASS is a test mode: its gain error is
that of the untrimmed RC (section 4).

4. Electrical characteristics
=============================

The table below gives every row of the specification with its worst value
over the corners at which it is judged: tt (1.8 V, 25 C), ss_cold (1.62 V,
-40 C, high resistance and capacitance) and ff_hot (1.98 V, 85 C, low
resistance and capacitance). Every figure comes from `signoff run` inside
.ci/run on commit @@COMMIT@@ in a fresh clone. "Extracted core" marks a
bench that holds the drawn integrator core as its extracted layout
(capacitance only), with the other blocks as schematics. "Schematic" marks
a bench without the core, and "model" a figure of the real-number model.

@@TABLE_ELECTRICAL@@

The gain error before and after trim at each corner is shown below (convert
bench, extracted core, same run). Before trim the nominal code 12 is used
with CAL_BYPASS.

.. image:: plots/gain_trim.png

The RC product at every capacitor code, from the model bench's block runs
on the extracted core at each corner (same run), is shown below. The code
range reaches the 4.0 us target at both ends of the temperature range
(project rows trim_reach_low_rc and trim_reach_high_rc).

.. image:: plots/rc_code.png

A cold wake-up at tt is shown below: both integrator outputs through the
wake phase, the five calibration ramps with the trial codes, and the first
conversions (convert bench, extracted core, same run).

.. image:: plots/wake.png

5. Linearity
============

INL and DNL are judged on the real-number model (model/lt_model.sv) around
the sequencer RTL in Icarus. Its parameters come from block runs that the
model bench makes at each corner: the RC product at every code of the
extracted core, the OTA's DC gain and output swing, the ramp's start, the
comparator path's offset, delay and coupling, and the sampler's droop. The
model runs a cold wake-up with its own search and then an input ramp from
0.1 to 1.1 V at 16 steps a code. The same bench runs one transistor-level
CAL_BYPASS wake-up and conversion at mid-scale, and the model's code at the
nominal code must agree with it within 1 LSB. The figures are given in the
table below (model bench, same run).

@@TABLE_LINEARITY@@

The transfer curve at tt with its DNL and INL is shown below (model, same
run).

.. image:: plots/transfer.png

6. Mismatch and noise
=====================

Mismatch and noise add random terms that the nominal rows do not see. The
single-point calibration turns an offset at the converter input into gain
error at 0.2 % of gain per mV.

The random offset at the converter input was run on the offset bench, with
the comparator and sampler over 30 fixed-seed mismatch samples at tt and a
bench ramp in place of the integrator. It reads @@OFFSET@@ LSB at 3 sigma
about the mean (limit +-4 LSB, schematic, same run). At 0.2 % of gain per
mV this is a gain term of +-0.48 % at 3 sigma, which the landing window of
section 5 includes.

Mismatch of the MIM bank was run on the bankstep bench over 30 samples at
tt. The largest step of one side's bank reads @@BANKSTEP@@ % of its centre
capacitance at 3 sigma (stretch row, at most 2 %, extracted core, same
run). The kit's models give MIM mismatch as 0.47 % um over the square root
of the area, which is six times below the 2.8 % that the plan assumed. With
that figure the 15 to 16 transition would reach about 2.07 % at 3 sigma.

Six mismatch samples of the whole converter at tt (``make mismatch``,
extracted core, outside CI) read -1.03 to +1.15 % of gain after trim, with
landing codes 12 and 13, all inside the landing window with the offset
term.

Noise at the decision is an estimate from .noise, because ngspice has no
periodic noise analysis and its devices are silent in transient. The noise
bench refers every term to the converter input at the state in which it is
sampled, as given in the table below (noise bench, schematic sampler and
comparator, extracted integrator core, same run).

@@TABLE_NOISE@@

The auto-zero sample of the preamplifier inputs dominates. It is referred
to the input through the coupling network, which passes only a quarter of
the held difference to those inputs. The total is about ten times the
0.15 mV that the plan budgeted. It gives a random gain term of
@@NOISE_GAIN@@ % rms in the calibration, which widens the landing window by
about three times that at 3 sigma, and @@NOISE_LSB@@ LSB rms on a single
conversion. This is an open item of this release (signoff/pending,
decision_noise). The poly resistors do make their thermal noise in .noise
(ratio to 4kTR of 1.00 at every corner).

7. Layout of the core
=====================

The integrator core (OTA, CMFB, input and reset resistors, Rz and Cc, both
MIM banks) is drawn by one klayout.db script, layout/lt_core.py, on the
kit's layers. It measures 449 x 235 um (105,332 um2) and adds 4.36 pF of
wiring capacitance in all. The 132 MIM units of both banks form one 13 x 11
common-centroid array with a dummy ring, in which the p and n banks and
every bit share one centroid. The input pair and the other pairs are
interdigitated AABBBBAA with shorted dummies, and the input and sense
resistors are interdigitated straight strips with dummies. The core's own
configuration (signoff/lumtick_core.toml) requires zero DRC errors, an LVS
match and the trim span on the extracted netlist, and @@CORE_VERDICT@@.

.. image:: plots/lt_core_layout.png

8. Verification
===============

Every row of section 4 comes from one configuration of kind models,
signoff/lumtick.toml, which ``signoff run`` judges at the three corners.
The drawn core has its own configuration of kind analog,
signoff/lumtick_core.toml, with DRC, LVS and its trim span. CI
(``.ci/run``) builds everything from source and runs both whole. Only a
final line of SIGNOFF PASS is signed off. The benches are listed in the
table below with the CPU time of one run in the same CI run.

@@TABLE_BENCHES@@

The sequencer is checked by nine self-checking Icarus testbenches around
the real-number model with typed-in design values (the logic bench), on
the RTL and on its gate netlist, and a reset test fails on any unknown
output. It goes through the kit's stock OpenROAD flow on sky130hd at the
slow and fast corners with a 5 % derate (the flow bench, section 4).

Four planted faults are applied to a copy of the project in every
``signoff run``, and each must fail the item given in the table below.

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted slip
     - Caught by
   * - bank_bit_miswired
     - the switches of bank bit 3 driven by the control lines of bit 2
     - trim_step (17.8 %)
   * - ota_sinks_diode_connected
     - the gates of the OTA's output-stage sinks drawn to their drains, so
       the OTA still biases with a DC gain of 31 to 36 and a swing of 0.47
       to 1.16 V
     - the model's INL (78.6 LSB at tt, model bench)
   * - layout_bank_plates_on_wrong_track
     - a bank plate strap drawn on the wrong track, shorting vgp and vgn
     - LVS of the core
   * - flag_set_with_code_write
     - the stored code's valid flag set with the code write, one cycle
       early
     - the logic bench (tb_commit_edge)

The OTA fault was meant to cut the gain below 25. The miswire that keeps
the OTA biased gives 31 to 36, and the INL row fails by far, because the
swing falls too and the top 78 codes go missing.

9. Integration notes
====================

The PMIC must supply the following, and every bench feeds the IP through
these impedances.

.. list-table::
   :header-rows: 1

   * - Input
     - Requirement
   * - VREFP, VREFN
     - 1.05 V and 0.55 V from a source of at most 100 Ohm each. An error
       of the difference moves the ramp as RC does, and the calibration
       trims it with RC within the code range.
   * - VMID
     - 0.6 V, at most 1 kOhm. The calibration sets the ramp against
       VMID - VLO, so an error of that difference is a gain error of the
       same size after trim.
   * - VLO
     - 0.1 V, at most 1 kOhm. It is the zero of the input scale.
   * - VIN
     - 0.1 to 1.1 V through 10 kOhm. Above about 1.1 V the code reads 255.
   * - IBIAS
     - 10 uA into the pin from a PMOS mirror on VDDA, with the pin at least
       0.3 V below VDDA. The pin sits 0.79 V below VDDA at ss_cold (opbias
       bench).
   * - CLK
     - 32 MHz, running through the wake-up and every conversion. A stopped
       clock leaves the phase machine where it is, and EN low resets it.

VDDA and VDDD may sit at opposite ends of 1.62 to 1.98 V. The short
benches were run with them so (``make crossings``, outside CI), and
power-down, start-up and the first code held. The convert bench was not
run with unequal supplies.

KEEP reuses the stored code, so the gain follows RC from the temperature of
the last calibration. RC drifts by about 0.05 % per degree (trim bench at
tt), so a warm wake-up must be used only while the die stays within 5 C of
that temperature. A cold wake-up always calibrates. CAL_BYPASS is a test
mode with the untrimmed gain error of section 4.

CMP is sampled by one register. The StrongARM latch and its SR latch
resolve in 2 to 3.2 ns at 1 LSB of overdrive (model bench), so the register
sees a settled level for the rest of the 31.25 ns period in every case but
a decision left balanced for that long.
