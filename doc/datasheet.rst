.. ===========================================================================
.. datasheet.rst   lumtick datasheet
.. ===========================================================================

===========================================================
lumtick: 8-bit self-trimming single-slope ADC, SKY130 1.8 V
===========================================================

1. Description
==============

lumtick is an 8-bit single-slope converter for housekeeping in a
power-management chip. It converts a divided rail of 0.1 to 1.1 V, taken
through a 10 kOhm source, and is powered down between conversions. A
fully differential active-RC integrator ramps a 0.5 V reference difference,
and an auto-zeroed comparator stops a 32 MHz count when the ramp crosses the
held input. The gain of such a converter follows the absolute RC product,
which the kit's models spread by +25.2 % (ss_cold) and -22.6 % (ff_hot) at
a fixed capacitor code (trim bench, extracted core, RC at code 12). At each cold wake-up lumtick therefore runs the RC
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
     - -0.58 to +0.27 %FS at the three corners (limit +-2 %FS)
   * - INL, DNL (model)
     - 0.071 LSB (without the comparator path's bow of up to 0.25 LSB),
       0.060 LSB
   * - Enable to first valid code
     - 33.4 us (limit 45 us)
   * - Supply current while converting
     - 0.346 mA at tt, both supplies
   * - Power-down current of VDDA
     - 0.168 uA at ff_hot
   * - Core area
     - 515 x 235 um (integrator core, drawn)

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
     - 33.3 us at ss_cold (convert bench)
   * - Enable to a full-scale code (warm wake-up with KEEP)
     - about 360
     - 11.25 us (convert bench)

3.3 Power-down
--------------

EN low resets the phase machine and the counter asynchronously, opens the
IBIAS switch, pulls every bias gate to its rail and discharges the
capacitor banks. The stored code and its valid flag are kept while RST_N is
high. VALID falls with EN.

3.4 KEEP, RECAL and CAL_BYPASS
------------------------------

KEEP and CAL_BYPASS are read on the rising CLK edge on which the sequencer
leaves its idle state, the third after EN rises, which also starts the wake
phase (section 9.2). With KEEP high and a valid stored code, the search is
skipped and the stored code is used. RECAL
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
resistance and capacitance). Every figure comes from ``signoff run`` inside
.ci/run on commit f06ca8c in a fresh clone. "Extracted core" marks a
bench that holds the drawn integrator core as its extracted layout
(capacitance only), with the other blocks as schematics with junction areas
and estimated wire loads. "Schematic" marks a bench without the core, and
"model" a figure of the real-number model.

.. list-table::
   :header-rows: 1
   :widths: 34 16 26 12 12

   * - Row
     - Limit
     - Result (worst first)
     - Corner
     - Netlist
   * - Gain error after trim, from conversions at 0.2 and 1.0 V (real-valued codes)
     - +-2 %FS
     - -0.58 %FS (ss_cold +0.27, ff_hot +0.21)
     - tt
     - extracted core
   * - Offset, 30 mismatch samples, 3 sigma about the mean
     - +-4 LSB
     - -0.62 to +0.51 LSB
     - tt
     - schematic
   * - Enable to first valid code at mid-scale
     - at most 45 us
     - 33.4 us (tt 33.1, ff_hot 32.6)
     - ss_cold
     - extracted core
   * - Supply current while converting, both supplies, logic as kit cells,
       over the first 64 periods of a conversion at mid-scale
     - at most 0.75 mA
     - 0.346 mA
     - tt
     - extracted core
   * - Power-down current of VDDA, taken from a transient
     - at most 1 uA
     - 0.168 uA
     - ff_hot
     - extracted core
   * - INL over a full input ramp
     - at most 1 LSB (stretch 0.5)
     - 0.071 LSB (tt 0.051, ss_cold 0.051), model, without the
       comparator path's bow of up to 0.25 LSB
     - ff_hot
     - model
   * - DNL over a full input ramp
     - at most 0.5 LSB
     - 0.060 LSB (tt 0.056, ss_cold 0.060)
     - ff_hot
     - model
   * - Trim span each side of the centre RC
     - at least 30 %
     - 30.57 %
     - ff_hot
     - extracted core
   * - Largest trim step
     - at most 2 %
     - 1.977 %
     - ss_cold
     - extracted core
   * - Code error of trimmed conversions at 0.2, 0.6 and 1.0 V
     - at most 6 LSB
     - 1.4 LSB (ss_cold 0.6, ff_hot 0.6)
     - tt
     - extracted core
   * - Integrator phase margin, codes 0 and 31, integrating and in reset
     - at least 60 deg
     - 70.5 deg
     - ff_hot
     - extracted core
   * - CMFB phase margin
     - at least 45 deg
     - 75.8 deg
     - ff_hot
     - extracted core
   * - Preamplifier phase margin in auto-zero
     - at least 60 deg
     - 63.4 deg
     - ss_cold
     - extracted core
   * - Start-up of integrator and preamplifier, from either rail and from power-down
     - at most 3 us
     - 2.35 us
     - ss_cold
     - extracted core
   * - Model against transistors, code at mid-scale (CAL_BYPASS)
     - at most 1 LSB
     - 0 LSB at every corner (real-valued codes within 0.07)
     - all
     - model and extracted core
   * - Logic bench: failures, checks, unknown outputs after reset
     - 0, at least 64, 0
     - 0, 2852, 0
     - one run
     - RTL and model
   * - Sequencer flow: setup slack, hold slack, violations
     - at least 0 ns, 0 ns, 0
     - 3.203 ns, 0.142 ns, 0
     - slow, fast
     - routed layout
   * - Gain error before trim (CAL_BYPASS, code 12), printed
     - none
     - +24.0 %FS, -22.7 %FS (tt -0.6)
     - ss_cold, ff_hot
     - extracted core
   * - Warm wake-up with KEEP to a full-scale code (stretch)
     - at most 12 us
     - 11.25 us (code 255 at every corner)
     - tt
     - extracted core

The project's own rows are given in the table below, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 34 16 26 12 12

   * - Row
     - Limit
     - Result
     - Corner
     - Netlist
   * - RC at code 31 of the lowest-RC parts, ss with low passives at
       -40 C and 1.62 or 1.98 V (code-range configuration)
     - at least 4.012 us
     - 4.017 us (4.031 at 1.62 V)
     - 1.98 V
     - extracted core
   * - RC at code 0 of the highest-RC parts, ff or ss with high passives
       at 85 C and 1.62 V (code-range configuration)
     - at most 3.988 us
     - 3.983 us (ss 3.945)
     - ff
     - extracted core
   * - IBIAS current against the 10 uA reference, end of the wake phase
     - 0.95 to 1.05
     - 0.993
     - ss_cold
     - extracted core
   * - IBIAS pin below VDDA
     - at least 0.3 V
     - 0.786 V
     - ss_cold
     - extracted core
   * - First against second code after a CAL_BYPASS wake-up at 0.6 V
     - at most 1 LSB
     - 0 LSB
     - every corner
     - extracted core
   * - Landing window of the calibration with the offset term, low edge
     - at least -2 %
     - -1.91 % (tt -1.61, ff_hot -0.99)
     - ss_cold
     - model
   * - Landing window of the calibration with the offset term, high edge
     - at most 2 %
     - +1.64 % (tt +1.45, ff_hot +1.62)
     - ss_cold
     - model
   * - Gain error at code 12 with CAL_BYPASS, transistors less model
     - within +-0.1 %
     - -0.023 % (tt -0.021, ff_hot -0.014)
     - ss_cold
     - model and extracted core
   * - Largest bank step, 30 MIM mismatch samples, 3 sigma (stretch)
     - at most 2 %
     - 1.990 %
     - tt
     - extracted core
   * - Noise of an input-resistor segment against 4kTR
     - 0.9 to 1.1
     - 1.00
     - every corner
     - kit model
   * - Decision noise as an rms gain term of the calibration (stretch)
     - at most 0.033 %
     - 0.129 % (tt 0.105, ss_cold 0.073), missed
     - ff_hot
     - schematic comparator, extracted core
   * - Model INL over a full input ramp at 1.62 V and 85 C
     - at most 1 LSB
     - 0.094 LSB (tt 0.079, ss 0.065), model, without the comparator
       path's bow of up to 0.19 LSB at 1.62 V and 85 C
     - ff
     - model
   * - Model DNL over a full input ramp at 1.62 V and 85 C
     - at most 0.5 LSB
     - 0.059 LSB (tt 0.054, ss 0.052)
     - ff
     - model
   * - OTA incremental gain at 0 V of output difference, start of the ramp
     - at least 256
     - 1883 (tt 2212, ss_cold 2124)
     - ff_hot
     - extracted core
   * - OTA incremental gain at 1 V of output difference, end of the ramp
     - at least 256
     - 1463 (tt 1775, ff_hot 1499)
     - ss_cold
     - extracted core
   * - The same two at 1.62 V and 85 C
     - at least 256
     - 1729 at 0 V, 795 at 1 V
     - ff
     - extracted core
   * - Code error of a trimmed conversion at 1.08 V (ideal code 250.9)
     - at most 6 LSB
     - 1.88 LSB (code 249; ss_cold 252, ff_hot 251)
     - tt
     - extracted core

The rows at 1.62 V and 85 C are judged at each of the three process
corners with the supply at 1.62 V and the temperature at 85 C, where the
output stage has the least room. The trim landed at code 12 at tt, 3 at
ss_cold and 26 at ff_hot on the convert bench. Every row of the
specification is met. The decision noise row is a stretch row of the
project that holds the design budget (lumtick design budgets, section 2),
and it is missed by a factor of two to four (section 6).

The gain error before and after trim at each corner is shown below (convert
bench, extracted core, same run). Before trim the nominal code 12 is used
with CAL_BYPASS.

.. image:: plots/gain_trim.png

The RC product at every capacitor code, from the model bench's block runs
on the extracted core at each corner (same run), is shown below. The code
range reaches the 4.0 us target with 0.3 % of RC to spare at the kit's
lowest- and highest-RC parts (project rows trim_reach_low_rc and
trim_reach_high_rc, section 5).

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
extracted core, the OTA's incremental gain against its output difference
from 0 to 1.6 V, the ramp's start and its delay at every code, the
comparator path's offset, delay and coupling, and the sampler's droop. The
model integrates the OTA's virtual-ground difference along that gain, so
it bends and stops the ramp only where the circuit does. It runs a cold
wake-up with its own search and then an input ramp from 0.1 to 1.1 V at 16
steps a code. The same bench runs one transistor-level CAL_BYPASS wake-up
and conversion at mid-scale, and the model's code at the nominal code must
agree with it within 1 LSB. The figures are given in the table below
(model bench, same run).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - INL (limit 1 LSB), model without the comparator path's bow
     - 0.051 LSB
     - 0.051 LSB
     - 0.071 LSB
   * - DNL (limit 0.5 LSB)
     - 0.056 LSB
     - 0.060 LSB
     - 0.060 LSB
   * - Missing codes
     - 0
     - 0
     - 0
   * - OTA incremental gain at 0 and 1 V of output difference
     - 2212, 1775
     - 2124, 1463
     - 1883, 1499
   * - Mid-scale code, transistors / model (CAL_BYPASS, code 12)
     - 127 / 127
     - 159 / 159
     - 99 / 99
   * - Mid-scale real-valued code, difference
     - 0.017
     - 0.006
     - 0.069
   * - Gain error at code 12, transistors less model (CAL_BYPASS)
     - -0.021 %
     - -0.023 %
     - -0.014 %
   * - Landing code of the model's search
     - 12
     - 3
     - 26
   * - Gain error after trim, model
     - -0.56 %
     - +0.30 %
     - +0.26 %
   * - Code at 1.08 V, model (real-valued)
     - 249.77
     - 252.17
     - 251.60
   * - RC sweep of the landing window
     - -2.08 to +2.17 %
     - -2.56 to +2.69 %
     - -1.61 to +1.66 %
   * - Landing window, search alone
     - -1.12 to +0.97 %
     - -1.43 to +1.16 %
     - -0.51 to +1.13 %
   * - Landing window with the offset term (project rows)
     - -1.61 to +1.45 %
     - -1.91 to +1.64 %
     - -0.99 to +1.62 %

At 1.62 V and 85 C the model reads the figures in the table below (same
bench and run, each process corner with its own passives).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - INL (model without the comparator path's bow), DNL
     - 0.079, 0.054 LSB
     - 0.065, 0.052 LSB
     - 0.094, 0.059 LSB
   * - OTA incremental gain at 0 and 1 V of output difference
     - 1951, 931
     - 2065, 1020
     - 1729, 795

A constant incremental gain A bows the transfer curve by about 64/A LSB
after an end-point fit, so the project's rows hold the gain at both ends of
the full-scale ramp to at least 256, a bow of 0.25 LSB. The model's INL is
mostly the 1/16 LSB resolution of the ramp and that bow. The model leaves
out the bow of the comparator path, whose hold pedestal grows faster than
the input, so the converter's INL exceeds the model's by up to that bow,
-0.250 LSB at mid-scale at ff_hot (-0.063 LSB at tt, -0.001 LSB at
ss_cold), and -0.187, -0.125 and -0.062 LSB at ff, tt and ss at 1.62 V and
85 C (the model bench's coupling_bow, which it prints in volts of held
difference, here divided by the LSB of 3.906 mV, in the CI runs of
commits 8ac1fd5 and 567c878, whose circuit and benches are those of
commit f06ca8c). The
convert bench at tt, 1.62 V and 85 C read 251 at 1.08 V, where the model
read 251.85 (design notes, section 17).

The model's search lands on the same codes as the transistors at the
three corners, with gains after trim 0.02 to 0.04 % above the convert
bench's, and at code 12 the model bench's own transistor conversions read
0.014 to 0.023 % below the model (project row model_gain_gap). The window
sweeps every RC of the corner by one code step
either side of the corner's own, at the step of its landing code, so that
it holds every landing position that a part near the corner can reach. It
never goes past the kit's RC extremes, RC at code 12 of 2.854 us (low
resistance and capacitance, ss, 1.98 V, -40 C) and 5.328 us (high, ff,
1.62 V, 85 C). The MOS corner moves RC by about 1.1 % through the poly
width of the input resistors, and the model bench fails a corner whose RC
lies outside those extremes. It adds the offset row's 3-sigma term (0.62
LSB, at 0.2 % of gain per mV) at each edge.

The code range covers the kit's RC extremes with a margin, given in the
table below (model bench at the two parts of bench/crossings.toml, outside
CI). The margin is how far RC can still move before the residual at the
end code grows past one code step.

.. list-table::
   :header-rows: 1

   * - Part
     - Landing code
     - Margin of the code range
   * - Lowest RC (ss, low passives, 1.98 V, -40 C)
     - 31
     - 1.17 % of RC
   * - Highest RC (ff, high passives, 1.62 V, 85 C)
     - 0
     - 1.74 % of RC

The convert bench at the same parts lands at code 31 with +0.62 % after
trim and at code 0 with -0.57 % (extracted core, design notes, section
19.7).

The windows of the high-RC parts at 85 C and 1.62 V read -2.10 % (ss) and
-2.03 % (ff) at their low edge with the offset term, which no row holds
(design notes, section 9.3).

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
bench ramp in place of the integrator. It reads -0.62 to +0.51 LSB at 3 sigma
about the mean (limit +-4 LSB, schematic, same run). At 0.2 % of gain per
mV this is a gain term of +-0.48 % at 3 sigma, which the landing window of
section 5 includes.

Mismatch of the MIM bank was run on the bankstep bench over 30 samples at
tt. The largest step of one side's bank reads 1.989 % of its centre
capacitance at 3 sigma (stretch row, at most 2 %, extracted core, same
run). The kit's models give MIM mismatch as 0.47 % um over the square root
of the area, which is six times below the 2.8 % that the design budgets
assumed (lumtick design budgets, section 3). With that figure the 15 to 16
transition would reach about 2.07 % at 3 sigma.

Six mismatch samples of the whole converter at tt (``make mismatch``,
extracted core, outside CI) read -1.03 to +1.15 % of gain after trim, with
landing codes 12 and 13, on an earlier circuit (before the CMFB finger
change and the model's changes of this release). They were not rerun.

Noise at the decision is an estimate from .noise, because ngspice has no
periodic noise analysis and its devices are silent in transient. The noise
bench refers every term to the converter input at the state in which it is
sampled, as given in the table below (noise bench, schematic sampler and
comparator, extracted integrator core, same run).

.. list-table::
   :header-rows: 1

   * - Term, uV rms at the converter input
     - tt
     - ss_cold
     - ff_hot
   * - Hold kT/C (2 x 2 pF through 10 kOhm)
     - 65
     - 52
     - 75
   * - Charge frozen on the preamplifier inputs by the auto-zero
     - 370
     - 156
     - 472
   * - Preamplifier while comparing
     - 218
     - 169
     - 281
   * - Integrator resistors and OTA over 128 periods
     - 207
     - 196
     - 233
   * - Integrator in reset, auto-zero opening to release (2.5 periods)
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

The charge that the auto-zero freezes on the preamplifier inputs
dominates. It reaches the converter input through Cr (the held difference
reaches those inputs through 2a Cc/Ctot with the swap, which equals
Cr/Ctot), and the bench checks the coupling with the swap against a step
of the ramp plates (0.486 and 0.487 at tt). The total is two to four times
the 0.15 mV of the design budget (lumtick design budgets, section 2). The
integrator's own noise in reset, from the auto-zero opening to the
release, is frozen onto the banks at the release and reaches the decision
as the ramp's own noise does. The total gives a random gain term of 0.073
to 0.129 % rms in the calibration, or 0.22 to 0.39 % at 3 sigma, which the
landing window of section 5 does not yet include, and 0.09 to 0.16 LSB rms
on a single conversion. This is an
open item of this release (signoff/pending, decision_noise). The poly
resistors do make their thermal noise in .noise (ratio to 4kTR of 1.00 at
every corner).

7. Layout of the core
=====================

The integrator core (OTA, CMFB, input and reset resistors, Rz and Cc, both
MIM banks) is drawn by one klayout.db script, layout/lt_core.py, on the
kit's layers. It measures 515 x 235 um (120,811 um2) and adds 4.42 pF of
wiring capacitance in all. The 132 MIM units of both banks form one 13 x 11
common-centroid array with a dummy ring, in which the p and n banks and
every bit share one centroid. The input pair and the other pairs are
interdigitated AABBBBAA with shorted dummies, and the input and sense
resistors are straight strips in n p p n groups with dummies, so that both
chains of each pair share one centroid. The input resistors are 2 um wide
(16 strips a side), so that the poly width that the MOS corner carries
moves them by 0.55 % rather than 1.1 %. The CMFB diodes are drawn in the
finger width of the OTA loads that they mirror, because the kit bins its
MOS models by finger width. The core's own
configuration (signoff/lumtick_core.toml) requires zero DRC errors, an LVS
match and the trim span on the extracted netlist, and the same CI run ended in SIGNOFF PASS for it.

.. image:: plots/lt_core_layout.png

8. Verification
===============

Every row of section 4 comes from one configuration of kind models,
signoff/lumtick.toml, which ``signoff run`` judges at the three corners.
The drawn core has its own configuration of kind analog,
signoff/lumtick_core.toml, with DRC, LVS and its trim span, and the code
range has one of kind models, signoff/lumtick_reach.toml, which runs the
trim bench alone at the kit's four extreme-RC parts. CI (``.ci/run``)
builds everything from source and runs all three whole. Only a final line
of SIGNOFF PASS is signed off. The benches are listed in the table below
with their CPU time in the CI run of commit 567c878, whose circuit and
benches are those of commit f06ca8c (command benches add up the CPU time
of their decks, plain decks give the time of each run's own folder).

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Runs
     - CPU minutes, all runs
   * - convert
     - two decks side by side, sequencer in d_cosim: a cold wake-up with its search, trimmed conversions at 0.2, 0.6, 1.0 and 1.08 V and a KEEP wake-up; a CAL_BYPASS wake-up with conversions at 0.6 (twice), 0.2 and 1.0 V
     - 3 corners
     - 119.6
   * - model
     - five block decks (two at a time), CAL_BYPASS conversions at 0.6, 0.2 and 1.0 V on transistors, and the Icarus model
     - 3 corners
     - 36.3
   * - current
     - the first 64 periods of a conversion, sequencer as 237 kit cells
     - tt
     - 18.2
   * - model_hot
     - the same without the transistor conversions
     - 3 corners at 1.62 V and 85 C
     - 6.7
   * - startup
     - three starts of integrator and preamplifier
     - 3 corners
     - 7.4
   * - powerdown
     - transient with EN low
     - 3 corners
     - 17.8
   * - flow
     - OpenROAD flow of the sequencer
     - once
     - 3.9
   * - offset
     - comparator and sampler with a bench ramp, to the first decision
     - 30 samples
     - 6.7
   * - bankstep
     - bank capacitance at 32 codes
     - 30 samples
     - 1.0
   * - trim, opbias, noise, stability
     - short transient, DC, AC and .noise runs
     - 3 corners, and trim at the 4 extreme parts
     - 18.7
   * - logic
     - nine Icarus testbenches around the model
     - once
     - 0.1

The whole run took 3,363 s of wall time on 8 cores and 262 CPU minutes of
tools, as printed by ``.ci/run``, of which the planted faults took 1,089 s
of wall time. The CI run of commit f06ca8c took 3,624 s and 301 CPU
minutes on the same circuit and benches, in a slower run. The budget
of 140 CPU minutes and the 30-minute aim of CI are missed, and a machine
with 2 cores is estimated at about 131 to 150 minutes (signoff/pending).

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
       the OTA still biases with an incremental gain of 32 to 37 at the
       balance and 0.06 to 1.8 at 1 V of output difference
     - the model's INL (23.6, 56.3 and 10.4 LSB at tt, ss_cold and ff_hot)
   * - layout_bank_plates_on_wrong_track
     - a bank plate strap drawn on the wrong track, shorting vgp and vgn
     - LVS of the core
   * - flag_set_with_code_write
     - the stored code's valid flag set with the code write, one cycle
       early
     - the logic bench (tb_commit_edge)

The OTA fault was meant to cut the gain below 25. The miswire that keeps
the OTA biased gives 32 to 37, and the INL row fails by far, because the
gain collapses toward the top of the ramp.

9. Interface
============

9.1 Outputs
-----------

DOUT, VALID and DONE are flip-flop outputs of the sequencer, clocked on the
rising edge of CLK. The edge that ends a conversion writes the new code to
DOUT, raises DONE for exactly one clock period and, after a wake-up, raises
VALID. The timing is given in the table below, from the RTL and from
OpenSTA on the routed sequencer of the flow bench (50 fF on each output).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - DOUT, DONE and VALID after the rising CLK edge
     - 1.0 ns at tt, 0.63 to 2.03 ns over the flow's fast and slow corners
   * - DONE high time
     - one CLK period
   * - DOUT stable after DONE rises
     - until the next DONE, at least 38 CLK periods (1.19 us)
   * - Interval between DONE pulses
     - 38 periods plus the code: 38 (code 0) to 293 (code 255), up to 421
       with CAL_BYPASS
   * - EN high to the first DONE, CAL_BYPASS or KEEP
     - 104 to 105 periods plus the ramp count (the code, or 383 when a
       CAL_BYPASS ramp times out); a cold wake-up is given in section 3.2
   * - VALID and DONE after EN falls
     - 0.79 to 2.33 ns, asynchronous
   * - DOUT after RST_N falls
     - cleared to 0 in 0.61 to 1.61 ns, asynchronous

DOUT can be read on any rising CLK edge from the one after DONE rises until
DONE rises again. The timing drawing below shows one conversion ending.

::

   CLK    _/^^^^\____/^^^^\____/^^^^\____/^^^^\____/^^^^\___
                     :         :
   DONE   ___________/^^^^^^^^^\_____________________________
                     :
   DOUT   ===========X===== new code, held 38 or more periods
                     :
   VALID  ___________/^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^  (first code only)

EN low clears VALID and DONE and leaves DOUT at its last code. RST_N low
clears DOUT to 0.

9.2 Wake-up, KEEP and CAL_BYPASS
--------------------------------

EN is taken through a two-flop synchroniser. The sequencer leaves its idle
state on the third rising CLK edge after EN rises, and KEEP and CAL_BYPASS
are read on that edge: they must be set before EN rises and held for at
least four CLK periods after it. The choice holds until EN falls. The wake
phase of 96 cycles starts on the same edge.

EN low powers the analog blocks down and resets the phase machine
asynchronously, so CLK may stop with it. The stored code and its valid flag
are kept. The sequencer takes any low pulse longer than the reset pulse of
its flip-flops. On transistors, EN was held low for 1 us before the warm
wake-up of the convert bench, and the start-up bench starts the loops from
either rail and from the power-down state, which bound the states that a
shorter low time leaves. Shorter low times were not run on transistors.

9.3 Resets
----------

RST_N is an asynchronous reset, low at power-up. It clears the stored code
to 01100 and its valid flag, clears DOUT and holds the phase machine idle.
It may be released at any time. Every flip-flop that it releases holds its
reset value at the next edge while the phase machine is idle, except the
first stage of the EN synchroniser, so a release close to a CLK edge can't
corrupt a state. RECAL clears the valid flag asynchronously while it is
high, so the next wake-up calibrates.

9.4 Clock
---------

The search sets the RC product so that the ramp reaches VMID - VLO in
129.5 CLK periods, so the gain after trim does not depend on the clock
frequency, while the RC that the code range must reach does. At the kit's RC extremes the code range has 0.32 % of RC
to spare for the lowest-RC part and 1.77 % for the highest-RC part (section
5), so CLK must lie between 31.90 and 32.56 MHz. The wake and conversion
times scale with the period.

From trial code 8 up, a calibration ramp is released on the falling CLK
edge, and its last kept crossing is 130 periods less the high time of CLK.
The thresholds assume a duty cycle of 50 %. A duty-cycle error of 5 %
(45 or 55 %) moves that crossing by 0.05 periods, 0.039 % of 129.5, and the
gain after trim by the same 0.04 %, of either sign. Conversion ramps and
calibration ramps below code 8 are released on the rising edge and do not
depend on the duty cycle. The StrongARM latch resolves while CLK is high, in
2 to 3.2 ns at 1 LSB of overdrive, which a high time of 14 ns (45 %) holds
with a wide margin.

9.5 Input range
---------------

An input below VLO reads crossed at the first latch edge of the ramp, so
the code is 0. An input above the top of the ramp reaches the conversion
timeout of 255 counts, so the code is 255. The codes never wrap. At 1.1 V
the convert bench reads 253 to 255 over the corners, within the gain error
after trim. These codes follow from the RTL. The transistor benches convert
0.2 to 1.1 V only.

9.6 Analog inputs and references
--------------------------------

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
     - 32 MHz at a 50 % duty cycle (section 9.4), running through the
       wake-up and every conversion. A stopped clock leaves the phase
       machine where it is, and EN low resets it.

The references are loaded while EN is high, mostly by the VCM divider
(about 98 kOhm from VREFP to VREFN) and the integrator's input resistors.
The table below gives the charge that each pin's source delivers into the
IP over a cold wake-up (EN to the first code, 33 us) and over one
conversion at 1.0 V that follows one at 0.2 V (DONE to DONE, 8.34 us at tt
and 8.41 us at ss_cold and ff_hot), from the convert bench of the CI run of
commit f06ca8c (extracted core). A negative charge flows out of the IP into
the source.

.. list-table::
   :header-rows: 1

   * - Pin
     - Cold wake-up, tt (ss_cold, ff_hot)
     - One conversion, tt (ss_cold, ff_hot)
   * - VREFP
     - 183.3 pC (167.8, 202.9)
     - 46.2 pC (42.1, 52.2), 5.5 uA at tt
   * - VREFN
     - -181.9 pC (-166.0, -201.6)
     - -46.1 pC (-42.0, -52.2)
   * - VMID
     - -0.28 pC (-0.08, +0.17)
     - 0.00 pC
   * - VLO
     - -2.38 pC (-2.49, -1.36)
     - -0.02 pC (-0.03, -0.02)
   * - VIN (through 10 kOhm)
     - 0.11 pC (0.14, 0.10)
     - 1.75 pC (1.96, 1.55)

VIN is sampled on a hold capacitor of 2 pF. The input tracks during the
reset phase, and the sample is taken when TRK falls, on the rising CLK edge
32 periods after the previous DONE (96 periods after the sequencer leaves
idle for the first conversion of a wake-up), three periods before the ramp
starts. A step of 0.8 V between two conversions drew 1.55 to 1.96 pC, an
effective input capacitance of 1.9 to 2.5 pF with the switches and wiring
(2.2 pF at tt). The 10 kOhm source and 2.5 pF settle with a time constant
of 25 ns, so the 1 us of tracking leaves the sample settled to far below 1
LSB. VMID is read in the same way during the calibration ramps and draws
almost no net charge, because the held level returns to VMID each time.

9.7 Supplies and temperature
----------------------------

VDDA and VDDD may sit at opposite ends of 1.62 to 1.98 V. The short
benches and the model bench were run with them so (``make crossings``,
outside CI), and start-up, the model's linearity and its landing window
held. Power-down and the first code held there on the circuit before this
release's CMFB finger change, and were not rerun on it. The convert bench
was not run with unequal supplies.

KEEP reuses the stored code, so the gain follows RC from the temperature of
the last calibration. RC drifts by about 0.05 % per degree (trim bench at
tt), so a warm wake-up must be used only while the die stays within 5 C of
that temperature. A cold wake-up always calibrates. CAL_BYPASS is a test
mode with the untrimmed gain error of section 4.

CMP is sampled by one register. The StrongARM latch and its SR latch
resolve in 2 to 3.2 ns at 1 LSB of overdrive (model bench), so the register
sees a settled level for the rest of the 31.25 ns period in every case but
a decision left balanced for that long.
