.. ===========================================================================
.. budgets.rst   Design budgets of the lumtick converter
.. ===========================================================================

=======================
lumtick design budgets
=======================

The blocks were sized against the budgets below. Each budget is stated
once here, and the other documents of the project cite this one by its
title and section. A budget is a design target, not a limit of the
specification. Where a run has shown a budget to be wrong or missed, the
section says so and names the design note that records it.

1. Gain error after trim
========================

The single-point calibration turns any offset ahead of the decision into
gain error at -0.2 % per mV referred to the converter input, which is the
offset over the 0.5 V mid-scale difference. Comparator delay enters at
-0.25 % per 10 ns, and its nominal value is absorbed by the search
threshold.

The search residual follows the RC step at the landing code, about 2.6 %
near code 3.5 (ss_cold), 2.05 % near code 13.5 (tt) and 1.6 % near code 28
(ff_hot). With the search threshold 1.3 % above the target of 128 periods,
the residual lies between -1.3 and +1.3 % at ss_cold. The systematic terms
of a nominal part are budgeted in the following table.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Term
     - Budget
   * - Search residual at the coarsest step in use (ss_cold), centred
     - +-1.3 %
   * - Systematic offset at the converter input (sampler, auto-zero and
       reset release), at most 0.5 mV
     - +-0.1 %
   * - Comparator delay spread over the corners, at most +-4 ns
     - +-0.1 %
   * - OTA gain and output-swing nonlinearity
     - +-0.1 %
   * - Held-input droop and coupling nonlinearity
     - +-0.1 %
   * - Total, against the specification's +-2 %
     - +-1.7 %

Gain error is the slope error between the conversions at 0.2 and 1.0 V in
percent of full scale, from the real-valued codes (ramp time to the
preamplifier's crossing). The integer figure is printed beside it.

2. Random terms
===============

Mismatch and noise add random terms that the nominal rows do not see. They
add in quadrature with each other and linearly to the search residual.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Term
     - Budget
     - Gain term at 3 sigma
   * - Random offset at the converter input, sigma
     - 0.7 mV
     - +-0.4 %
   * - Decision noise at the converter input, rms
     - 0.15 mV
     - +-0.1 %

The offset budget keeps the specification's offset row (+-4 LSB at 3 sigma,
1 LSB = 3.906 mV) seven times inside. The noise budget counted the hold and
auto-zero kT/C and the 413 kOhm input resistors over a 4 us ramp. It left
out the preamplifier's own noise that the auto-zero freezes, which the noise
bench estimates at several times the budget (design notes, section 12).

Noise at the preamplifier inputs reaches the converter input through the
coupling of the held difference with the swap, 2a Cc/Ctot, which by design
equals Cr/Ctot. What the auto-zero freezes is the charge on the floating
inputs, not their voltage.

3. Block budgets
================

The first-cut values that the blocks started from are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Budget
   * - Sampler
     - Hold capacitors of 2 pF each. Transmission-gate on-resistance at
       most 20 kOhm from 0.1 to 1.1 V at 1.62 V and -40 C. Off leakage at
       most 100 pA at ff_hot, so that the droop stays below 0.5 mV in 9 us.
   * - OTA
     - 160 uA for both halves. Phase margin at least 60 deg in the
       integrator loop at codes 0 and 31. Incremental gain at least 256
       over the full-scale ramp (0 to 1 V differential) at 1.62 V and 85 C,
       because a constant gain A bows the transfer curve by about 64/A LSB
       after an end-point fit, and 256 keeps that bow at 0.25 LSB.
   * - Output swing
     - Each output carries 0.5 V of the full-scale ramp from the common
       mode, with at least 50 mV to spare at each end, at 1.62 V and 85 C
       at every process corner.
   * - CMFB
     - 30 uA, phase margin at least 45 deg, output common mode within
       10 mV of VCM.
   * - Capacitor bank
     - Unit of about 205 fF and a fixed part of 35.3 units, so that the
       centre code gives a step of 1.97 % and a span of +-30.5 % of the
       centre RC. RC target 4.0 us at code 12 at tt.
   * - Comparator
     - Preamplifier gain at least 25, so that the latch offset is divided
       below 0.3 mV. Delay about 10 ns, within +-4 ns over the corners.
       Coupling Cr = 2a Cc, so that 1 V of held difference is crossed by
       1 V of ramp within +-3 %.
   * - Reset
     - Reset resistors of about 6 kOhm with their switches, settled to
       0.1 % in 32 clock cycles.

The kit's MIM mismatch was budgeted at 0.28 % for a 10 x 10 um unit, which
puts the largest bank step at about 2.07 % at 3 sigma. The models that the
sign-off simulates give six times less (design notes, section 8.5).

4. Supply current and power-down
================================

The supply current while converting at tt is budgeted in the following
table, against the specification's 0.75 mA.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Block
     - Current
   * - OTA
     - 160 uA
   * - CMFB
     - 30 uA
   * - Preamplifier, StrongARM and SR latch at 32 MHz
     - 85 uA
   * - Bias master and mirrors
     - 30 uA
   * - Switch drivers
     - 10 uA
   * - Sequencer and counter at 32 MHz (VDDD)
     - 150 uA
   * - Total
     - 465 uA

The power-down current of VDDA at ff_hot is budgeted at 0.5 uA of
off-state leakage, against the specification's 1 uA, with CLK running and
IBIAS fed through a source with real compliance.

5. Wake-up timing
=================

A cold wake-up with a mid-scale input is budgeted in clock cycles of
31.25 ns in the following table, against the specification's 45 us.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Phase
     - Cycles
     - Time
   * - EN synchroniser
     - 2
     - 0.06 us
   * - Wake phase, bias start-up, integrator reset, auto-zero and tracking
     - 96
     - 3.00 us
   * - First calibration ramp with latency
     - 136
     - 4.25 us
   * - Four more steps, each with a 32-cycle reset
     - 672
     - 21.00 us
   * - Conversion with reset, tracking, ramp to code 128 and latency
     - 165
     - 5.16 us
   * - Output register
     - 1
     - 0.03 us
   * - Total
     - 1072
     - 33.5 us

A warm wake-up goes from the wake phase straight to a conversion, so a
full-scale code takes 359 cycles (11.2 us), against the stretch row's
12 us.
