.. ===========================================================================
.. design_review.rst   Review findings of the plan and where they are covered
.. ===========================================================================

=========================
lumtick design review
=========================

1. Findings of the first review
===============================

The plan was reviewed before any circuit was designed, by reading and hand
calculation only. Each finding is listed with its failing case, its
severity, the fix that was folded into the plan, and the test or run of this
project that covers it. A row whose cover is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold the search lands near code 3.5, where a step is 2.6 % of
       RC. A threshold centred on the centre step leaves -1.6 % of residual,
       and the other terms push the gain past -2 %.
     - serious
     - The search threshold sits 1.3 % above the target (code 129 against
       128), the calibration timeout is 131, and the other terms are
       budgeted at 0.4 %. The threshold was moved again by T4.
     - convert bench, gain_error row at every corner
   * - R2
     - The latch clocks during auto-zero, so stale decisions reach the
       sequencer inside the latency window and stop every ramp at count 0.
     - serious
     - Decisions from before the first latch edge of the ramp are ignored,
       the decision is the first sample that reads crossed, the raw counter
       has 9 bits and the code is clamped.
     - Icarus test ``tb_stale_decision``; convert bench
   * - R3
     - EN falling during search step 1 leaves the trial code in the store,
       and the next wake-up reuses it. CAL_BYPASS wrote the same store.
     - serious
     - The search runs in a trial register and is committed with a valid
       flag after step 5. RST_N and RECAL clear the flag. CAL_BYPASS selects
       the nominal code through a multiplexer.
     - Icarus test ``tb_interrupted_search``
   * - R4
     - EN dropped together with a stopped CLK is never seen by the
       synchroniser, and the sequencer resumes an old ramp.
     - serious
     - EN low resets the phase machine and the counter asynchronously, and
       its rising edge is taken through the synchroniser.
     - Icarus test ``tb_async_enable``
   * - R5
     - The bench's 10 uA on IBIAS flows to VSS in power-down, about 10.5 uA
       against the 1 uA limit.
     - serious
     - A series switch opens IBIAS while EN is low and the bias gates are
       pulled to their rails behind it.
     - powerdown bench, IBIAS fed from VDDA through a PMOS mirror
   * - R6
     - Random offset becomes gain error through the single-point
       calibration, up to 1.3 % at 3 sigma with the first budget.
     - serious
     - Offset budgets are stated at the converter input (sigma at most
       0.7 mV, systematic at most 0.5 mV), with a preamplifier gain of at
       least 25.
     - offset bench, 30 samples at tt
   * - R7
     - Unselected bank units on the virtual ground give a feedback factor of
       0.57 to 0.92 and the output carries about 2.5 pF, so an OTA
       compensated at unity feedback reaches only 47 degrees.
     - serious
     - The OTA is compensated at the real feedback factor and load.
     - stability bench at codes 0 and 31, every corner
   * - R8
     - A planted OTA fault with 40 dB of gain still passes the INL row, and
       one that rails crashes the model's block run.
     - serious
     - The planted miswire keeps the OTA biased with a gain below 25.
     - not built yet (the model and the planted faults are open items)
   * - R9
     - VALID is not cleared across power-down, so an old code is read.
     - minor
     - VALID falls with EN and with RST_N.
     - Icarus tests ``tb_async_enable`` and ``tb_reset``
   * - R10
     - A VDDA clock buffer ahead of the latch-clock gate toggles in
       power-down.
     - minor
     - The latch clock is gated in the VDDD domain by a kit clock-gate
       cell.
     - powerdown bench (CLK running)
   * - R11
     - The bypass code 10000 is far from the typical landing code, and at
       ss_cold a 1.0 V bypass conversion passes 255 counts.
     - minor
     - CAL_BYPASS uses the nominal code, and bypass ramps run to 383 counts.
     - convert bench, gain_error_untrimmed figure
   * - R12
     - Cf drawn as one plate changes the unit ratio over corners through the
       MIM edge term.
     - minor
     - Cf is built from the same unit cells as the bits.
     - trim bench at every corner

2. Findings of the second review
================================

A second reading of the plan and the specification gave four more cases.
Each was checked as listed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A part calibrated cold at -40 C and then woken warm for hours while
       the die reaches 85 C has grown 6.4 % in RC, so 1.0 V reads about
       15 LSB high with VALID asserted.
     - serious
     - Every wake-up calibrates unless the KEEP input is high and a valid
       code is stored. KEEP may be used only while the die temperature stays
       within the window given in section 2 (Ports) of the lumtick overview.
     - Icarus test ``tb_keep``; convert bench (warm wake-up with KEEP)
   * - S2
     - A low-RC part at -40 C (RC -28 %) ends the search at code 31 with
       -2.2 % of gain error, although the bank's range could cover it.
     - serious
     - The input resistors are raised so that tt lands at code 12. The code
       range then corrects RC from about -29 % to +34 %, and the nominal
       bypass code is 01100.
     - project rows trim_reach_low_rc (ff_hot at -40 C) and
       trim_reach_high_rc (ss_cold at 85 C) on the trim bench
   * - S3
     - The gain row is judged on the schematic, while the specification
       asks for the extracted core. Routing capacitance on one bank bit can
       move the landing code and the residual past -2 %.
     - serious
     - The convert bench must instantiate the extracted integrator core at
       every corner once the core is drawn.
     - convert bench at every corner, with the core's layout key in the
       converter's configuration
   * - S4
     - EN falling at the edge that writes the stored code can leave a
       partly written code marked valid.
     - serious
     - The code is written first, and the valid flag is set one cycle later
       only if the phase machine is still running.
     - Icarus test ``tb_commit_edge``

3. Changes after the reviews
============================

The changes below were made after the reviews of the plan, the last four
after the review of the first circuit too. None has had an independent
review yet.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Change
     - Reason
     - Covered by
   * - The input resistors stay connected to the references through the
       reset, and the input-shorting switches are removed. The integrator in
       reset is an inverting amplifier with a gain of about 0.015, whose
       output offset of a few millivolts is stored by the auto-zero.
     - The charge of the resistors' own capacitance delayed each ramp by
       0.6 clock periods, which the single-point calibration turned into
       -0.55 % of gain.
     - convert bench at every corner
   * - A wake-up pull-down of 10 uA on each first-stage node of the OTA,
       released by the sensed output common mode.
     - The fix of T2, from the state that power-down leaves.
     - startup bench and the convert bench's CAL_BYPASS deck at every
       corner
   * - The nulling resistor is 6.3 kOhm instead of 3.5 kOhm.
     - The reset loop's margin on the extracted core was 54.6 degrees at
       ff_hot (T6).
     - stability bench at every corner
   * - The search keeps one more count for trial codes below 8, besides
       the half-period start of the calibration ramps.
     - The ramp of a slow part starts later against the clock, and no
       single threshold held both tt and ss_cold (T4). A fast part with high
       RC also lands below code 8, and its window is estimated, not run.
     - Icarus test ``tb_cal_threshold``; convert bench
   * - The input resistors are 1.6 % shorter.
     - RC at code 0 missed the 4.0 us target for fast MOS with high RC at
       85 C (a crossed corner).
     - trim bench, rows trim_reach_low_rc and trim_reach_high_rc, and the
       crossed corners

4. Findings of the review of the first circuit
==============================================

The first whole circuit was reviewed by reading its netlists and by short
runs of single benches outside CI, at the locked corners and at crossings of
the specification's ranges. Each case below failed on that circuit or was
shown by calculation from its figures. A serious case has a row or run that
fails on the first circuit and passes after the fix. The runs are those of
the design notes, sections 6 to 10.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The IBIAS series switch (regular NMOS, source at the 0.75 V master
       diode) lost its overdrive to body effect at ss_cold. IBIAS took
       5.5 uA with the pin 79 mV under VDDA, and every block ran on about
       half its bias.
     - serious
     - The switch is an LVT NMOS of the same size. The bias master and
       mirrors form the subcircuit lt_bias.
     - opbias bench, rows ibias_current and ibias_headroom at every corner
       (0.553 and 0.077 V at ss_cold before the fix)
   * - T2
     - From the state that power-down leaves, the integrator settled in
       5.8 us at ss_cold, and the first code after a CAL_BYPASS wake-up at
       0.6 V read 163 against 160 for the next one.
     - serious
     - A wake-up pull-down adds 10 uA to each first-stage node of the OTA
       while the sensed output common mode is low.
     - startup bench with the power-down start at every corner; the
       convert bench's CAL_BYPASS deck, row first_code_step at every corner
   * - T3
     - The 15 to 16 step switches 31 MIM units, so with 0.28 % per unit its
       sigma is 1.56 % of a step, and about one part in five would exceed
       the 2 % step.
     - serious
     - None in the circuit, because the bank stays binary. The reach of a
       binary bank and its area cost are given in the design notes.
     - bankstep bench, stretch row bank_step_mismatch (30 samples at tt)
   * - T4
     - A kept code could put the mid-scale crossing at about 130 clock
       periods, up to +1.56 % of gain before the random offset, and with
       the 3-sigma offset the window left +-2 %. The ramp also starts later
       at ss_cold (0.85 periods) than at tt (0.39).
     - serious
     - Calibration ramps start on the falling clock edge, and trial codes
       below 8 keep one more count, so the last kept crossing is 129.5
       periods (130.5 below code 8). After the model's window, ramps below
       code 8 start on the rising edge instead, with the same count, so
       their last kept crossing is 130.0 periods (design notes, note 8.6).
     - Icarus test ``tb_cal_threshold``; window edges at every corner in
       the design notes; convert bench
   * - T5
     - No bench ran VDDA and VDDD at opposite ends of their range.
       Power-down at ff_hot read 0.374 uA with VDDD at 1.62 V.
     - minor
     - None needed, the row holds.
     - crossed corners with both supply orders (make crossings)
   * - T6
     - In reset the differential margin was 60.2 degrees at ff_hot, code
       0, and only the integrating loop was checked. On the extracted core
       it fell to 54.6 degrees.
     - minor
     - The reset loop joins pm_diff_deg. The nulling resistor is 6.3 kOhm.
     - stability bench at codes 0 and 31, both loops, every corner
   * - T7
     - The stability and trim benches fed each block from the bench's own
       reference, at a bias that the chip never reached at ss_cold.
     - minor
     - Both benches bias through lt_bias from one bench reference.
     - stability and trim benches
   * - T8
     - The convert bench took 27 to 33 CPU minutes a corner, and the
       extracted core, the model and the faults must fit a 2-core machine
       inside CI's limit.
     - serious
     - KLU, a record on the simulator's own points, and a stop after the
       warm wake-up's code. Each bench's CPU time is recorded in the README.
     - CPU times of the last CI run (README)
   * - T9
     - The convert record was written with interpolation, which put
       excursions of -12 to +20 V on the control lines at their edges.
     - minor
     - The record is taken on the simulator's own time points, and a
       control line off its rails voids the record.
     - pytest case of the convert measurement

5. Findings of the review of the model and the noise bench
==========================================================

The release that met every binding row at the three corners was run again
at crossings of the specification's ranges that no row covered, and its
model and noise benches were rerun with scratch decks of the same
netlists. The cases below failed on that release. Each fix changed a bench,
the model or the drawn core. None changed the ramp level, the coupling
ratio or the references, so the architecture is as reviewed before.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The model clipped the ramp at the output difference where the OTA's
       incremental gain had fallen to half, 0.963 V at tt, 1.62 V and
       85 C, below the 1 V full-scale ramp. The model's INL read 8.9 LSB
       with 8 missing codes there, while the transistors held full scale,
       so the INL row would have failed where the circuit meets it. A code
       of 255 at 1.1 V was no proof, because a ramp that never crosses
       also stops at 255.
     - serious
     - The model follows the OTA's measured gain against the output
       difference and stops only where the gain runs out. The convert
       bench adds a trimmed conversion at 1.08 V whose crossing must be
       seen. The extracted core's CMFB diodes were redrawn, which took its
       output common mode from 17 mV to 1.5 mV above VCM (design notes,
       note 7.10).
     - model bench, rows inl_hot_low_supply, dnl_hot_low_supply and the
       four ota_gain_ramp rows at every corner and at 1.62 V and 85 C;
       convert bench, row fullscale_code at every corner; make crossings
   * - M2
     - The noise bench referred the noise of the floating preamplifier
       inputs through Cc/Ctot (0.255, a step without the swap) and
       integrated their voltage to 100 GHz, which overstated the decision
       noise about three times (1.29 to 1.99 mV).
     - serious
     - The frozen charge is integrated and referred through Cr, the swap
       coupling and the ramp coupling are measured and must agree within
       5 %, the comparing term runs with the auto-zero returns open and the
       auto-zero term with the sampler in hold. The arithmetic moved to a
       script with known-answer tests.
     - noise bench at every corner; pytest cases of
       bench/noise_figures.py (kT/C within 5 %, a coupling without the
       swap caught)
   * - M3
     - The model used the ramp delay of code 12 at every code, 3.2 ns short
       at code 3 at ss_cold and 2.5 ns long at code 26 at ff_hot. With the
       delay of the landing code the ss_cold window's low edge moved to
       -1.965 %.
     - minor
     - The model takes a delay for every code from the integrator's
       small-signal lag, scaled by transient delays at codes 0 and 12, and
       matched transient runs at codes 3 and 26 within 0.07 ns.
     - model bench at every corner; pytest cases of the delay table
   * - M4
     - The landing window scaled every RC by 0.96 to 1.04, which put parts
       beyond the kit's RC extremes and read -2.74 % and +3.97 % at two
       crossings.
     - minor
     - The window runs one code step either side of the corner's RC and
       stops at the kit's extremes. The code range's margin at those
       extremes (0.32 % and 1.77 %) is a figure of the model bench and is
       stated in the datasheet.
     - model bench, rows landing_window_low and landing_window_high;
       make crossings

6. Finding on the cost of CI
============================

CI of the release above was run again in a fresh clone with an empty HOME,
once on 8 cores and once restricted to two, as a machine with two cores
runs it. The case below failed there. Its fix cut benches and added no
circuit change.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - CI took 184 CPU minutes of tools, 1,886 s on 8 cores and 5,530 s
       (92 of CI's 120 minutes) on two cores, before the runs that the
       next releases add (a model population at every corner, and the
       sampler and comparator extracted in every bench that holds them).
       The convert bench alone ran 25 CPU minutes a corner.
     - serious
     - The convert bench runs its CAL_BYPASS wake-up in a deck of its own
       beside the trimmed one, and takes over the first-code figures, so
       the wakecode bench is gone. Every deck stops after the last edge
       that a figure needs. The current bench averages over the first 64
       periods of the conversion. The model's points at 1.62 V and 85 C
       leave out the mid-scale transistor conversion. The short benches
       run shorter or with KLU where their figures stayed equal (design
       notes, section 18).
     - CPU table of the README, from the CI run of this release; design
       notes, section 18, with the figures of every row before and after

7. Findings of the review of the code range and the noise bench
===============================================================

The landed netlists, model and benches were read again, and the trim and
noise benches were run at points that the project had not run. The cases
below failed on that release. One fix changed the drawn core, and the
others changed benches, the model bench and the configurations.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The reach rows were judged at ff_hot at -40 C and ss_cold at
       85 C, where RC is not extreme. The trim bench at ss with low
       passives at -40 C read RC at code 31 of 3.986 us (1.62 V) and
       3.972 us (1.98 V), short of 4.0 us, and ff with high passives at
       85 C and 1.62 V read 3.982 us at code 0, five times closer than the
       row printed.
     - serious
     - The poly critical dimension that the MOS corner carries moved the
       1 um input resistors by 1.1 % each way. They are drawn at 2 um,
       and the code range is centred between the extremes (design notes,
       section 19.2). Both rows moved to a configuration of their own at
       the four extreme parts, with 0.3 % of RC to spare in their limits.
     - signoff/lumtick_reach.toml, rows trim_reach_low_rc and
       trim_reach_high_rc; trim_span and trim_step at every corner
   * - R2
     - The model's RC extremes were typed in, and a corner beyond them
       only had its landing window clipped. The ss part with low passives
       at -40 C and 1.98 V lay 0.36 % below the lowest.
     - minor
     - The model bench fails a corner whose RC at code 12 lies outside the
       extremes, which were measured again on the new core at the two
       extreme parts. That part is a corner of bench/crossings.toml.
     - model bench at every corner and at 1.62 V and 85 C; pytest cases
       of the extremes check; make crossings
   * - R3
     - The noise bench left out the integrator's reset noise between the
       auto-zero opening and the release, about 206 uV rms at the input at
       tt.
     - minor
     - A .noise run of the integrator in reset, weighted over the 2.5
       periods of that interval, is added in quadrature (design notes,
       section 19.5).
     - noise bench at every corner; pytest cases of the interval weight
       against a one-pole spectrum
   * - R4
     - The model and the convert bench were compared across two runs and
       two circuits, and at tt the model's window without the offset term
       did not hold the convert bench's gain at code 12.
     - minor
     - The model bench converts 0.2 and 1.0 V on transistors after its
       mid-scale conversion, does the same in the model, and prints the
       gap in gain at code 12, which the three terms of design notes,
       section 19.6 account for.
     - model bench, row model_gain_gap at every corner

8. Finding on the documented INL
================================

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The documents gave the model's INL as the converter's. The model
       leaves out the comparator path's bow, -0.25 LSB at mid-scale at
       ff_hot.
     - minor
     - INL figures marked as the model's, without that bow.
     - datasheet and README
