.. ----------------------------------------------------------------------------
.. wakeup_output_dip.rst  outputs fall towards ground when the bias starts
.. ----------------------------------------------------------------------------

=====================================================
Outputs fall towards ground when the bias starts
=====================================================

1. Failure
==========

When pda falls (CLK edge 2 after PD falls) the outputs of every integrator
fall towards ground for about 1 us before the common-mode loop recovers. The
wakeup bench (PD released at 65 us after 40 us of a 1 kHz tone and 20 us of
PD) reads the lowest output from PD release onwards as follows.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_cold
     - ff_hot
   * - signoff sim, wakeup, first drawing of the core, extracted
     - 0.338 V
     - 0.109 V
     - 0.667 V
   * - CI run at commit a56d150, redrawn core, extracted
     - 0.383 V
     - 0.124 V
     - 0.704 V

The limit of the project's row wake_out_low is 0.5 V.

2. Cause
========

In PD the stage-2 driver gates are clamped to VSS, and CMC and VCMB are
pulled to VDD, so both halves of stage 2 are off. Through the closed output
chopper the clamp also holds the stage-1 outputs (D1A, D1B) at VSS, so the
stage-1 common-mode sense node (CMS), the stage-1 loads and the VCMB replica
are off as well. At pda the driver gates follow the stage-1 outputs directly,
while the loads' gates follow only through CMS, which lags behind the
0.9 MOhm sense resistors. The drivers therefore overshoot their operating
point and sink more than the sources can deliver, since CMC must also fall
about 1.1 V from VDD to VCMB through the CMFB's reset path. The reset
switches, fed from the 1 kOhm VCM source, cannot hold the outputs, and VCM
itself sags with them.

A scratch copy of the wakeup deck at ss_cold (schematic op-amp and CMFB,
circuit of commit 4e0ef63 with the hold line tied low, 100 us) shows the
sequence. 0.2 us after pda the driver gate G2P of int3 stood at 0.91 V while
CMS was at 0.43 V, G2P peaked at 1.16 V at 0.5 us, and OUTP fell to 0.185 V
and VCM to 0.45 V at 0.49 us after pda.

3. Attempts
===========

Attempts 1 to 3 were simulated at ss_cold on a scratch copy of the wakeup
deck (schematic core, 70 us to 78 us, PD released at 65 us, pda at 70.3 us).
Attempt 4 is the fix of section 4.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Lowest output
     - Observation
   * - 1. A fifth ctrl output, through a fifth level shifter, holds the
       driver clamps and the CMC pull-up for one period after pda, so the
       sources and drivers are released together one period later
     - 0.18 V (0.50 V at tt)
     - The clamp holds the stage-1 outputs low through the closed output
       chopper switches, so the stage-1 common mode, and with it the VCMB
       replica, stays off through the whole hold. VCMB sat at 3.15 V until
       the release, and the dip came 450 ns after it instead
   * - 2. As 1, with both chopper phases held low during the hold (a third
       input on each break-before-make NOR), so stage 1 runs free while the
       drivers are clamped
     - 0.39 V
     - The stage-1 outputs rose only to 0.57 V (0.90 V in operation), and
       VCMB still stayed at 3.0 V until the release
   * - 3. As 2, with 2 pF from VCMB to VSS, so that CMC reaches VCMB by
       charge sharing at the release
     - 0.34 V
     - VCMB held at VDD through the hold, so the reservoir only added charge
       to be removed at the release
   * - 4. The driver clamp to VSS acts in PD only, and from pda to CLK
       edge 3 a hold line ties each driver gate to CMS
     - 1.153 V
     - Stage 1, the replica, VCMB and CMC settle during the hold, and the
       drivers start from their operating point

4. Fix
======

The drivers and the sources are now started together from the stage-1
common mode. ctrl has an output hold, which pda sets asynchronously and the
first gated CLK rising edge (edge 3 after PD falls) clears, one period
before rst falls at edge 4. A fifth level shifter in clkgen (xshift_hold)
takes it to HOLD at VDD. In each op-amp two 1u/0.45u NMOS switches (M26 and
M27) tie G2P and G2N to CMS while HOLD is high, and the driver clamps (M22
and M23) stay on PDH, so they act in PD only.

During the hold, D1A, D1B, G2P, G2N and CMS are one node. The stage-1 loads
run as diodes, each driver mirrors them at its size ratio and cannot sink
more, and the replica and VCMB settle with them while CMC follows VCMB
through the reset path. The reset switches hold the outputs near VCM. At
edge 3 the op-amp's own loop takes over, with one period of CMFB precharge
left before rst falls.

The scratch deck of section 2 with the hold in place shows G2P and CMS
within 2 mV of each other through the hold. Both reached 0.83 V 0.2 us
after pda and settled at 0.900 V. VCMB came within 5 mV of its final
1.856 V at 0.65 us and CMC at 0.94 us. The lowest output, 1.153 V at 0.36 us
after pda, falls in the last part of CMC's descent, while the sources still
lag the drivers. The release of the hold at edge 3 moves the outputs from
1.473 V down to 1.385 V, well inside the rows.

The wakeup bench was run through ``signoff sim`` at each corner on the
circuit of commit 4e0ef63, with the op-amp and CMFB simulated from their
schematics, because the drawn core does not yet hold M26 and M27. The
figures are given in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - out_min_v (wake_out_low)
     - at least 0.5 V
     - 1.197 V
     - 1.153 V
     - 1.220 V
   * - out_max_v (wake_out_high)
     - at most 2.5 V
     - 1.770 V
     - 1.762 V
     - 1.775 V
   * - cm_rst_err_mv (wake_cm_at_reset)
     - at most 75 mV
     - 2.3 mV
     - 29.2 mV
     - 13.4 mV
   * - wake_us (wakeup)
     - at most 50 us
     - 7.8 us
     - 19.5 us
     - 15.6 us
   * - ready_margin_us (ready_after_wake)
     - at least 3.9 us
     - 28.8 us
     - 17.0 us
     - 20.9 us

The same bench was run at the six crossings of the ranges of the crossing
runs, with the same circuit and schematics. Five ran through, and every
wake-up row held at each of them, as the table below gives. At fast MOS
with worst-case passives (3.3 V, 27 C) ngspice stopped with "timestep too
small" at 23.45 us, in the active stretch ahead of PD while the hold line
was low. The stop falls 14 ns after an even CLK rising edge, the instant of
the chopper's update to CH1 given in the failure note "Whole filter stops at
one non-converged timepoint".

.. list-table::
   :header-rows: 1

   * - Crossing
     - out_min_v
     - out_max_v
     - cm_rst_err_mv
     - wake_us
   * - ss, 3.0 V, -40 C, typical passives
     - 1.153 V
     - 1.763 V
     - 29.2 mV
     - 19.5 us
   * - ff, 3.0 V, 85 C, best-case passives
     - 1.213 V
     - 1.768 V
     - 5.1 mV
     - 7.8 us
   * - sf, 3.0 V, -40 C
     - 1.173 V
     - 1.764 V
     - 19.4 mV
     - 15.6 us
   * - fs, 3.0 V, -40 C
     - 1.163 V
     - 1.763 V
     - 25.6 mV
     - 19.5 us
   * - ss, 3.3 V, 27 C, best-case passives
     - 1.183 V
     - 1.770 V
     - 6.7 mV
     - 7.8 us
   * - ff, 3.3 V, 27 C, worst-case passives
     - stopped
     - stopped
     - stopped
     - stopped

The clkgen bench, run through ``signoff sim`` at tt on the same commit,
reads clk_gap 59.5 ns, clk_lead 8.8 ns, clk_gap_lead 68.3 ns, chop_in_gap
4.4 ns and chop_missed 0, the figures of the CI run at commit 5f8cd97, so
the fifth level shifter leaves the phase and chopper timing as it was.

5. Status
=========

With the redrawn core, which holds M26 and M27, and the CM sense bypass,
the wakeup bench on the extracted op-amp and CMFB (signoff sim of the
wakeup bench at commit c2bc00d) reads the figures below, so wake_out_low is met
at every corner and leaves the pending list.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest output
     - Highest output
     - CM error at rst
     - Wake-up
   * - tt
     - 1.183 V
     - 1.773 V
     - 2.3 mV
     - 7.8 us
   * - ss_cold
     - 1.142 V
     - 1.762 V
     - 29.0 mV
     - 19.5 us
   * - ff_hot
     - 1.217 V
     - 1.782 V
     - 13.4 mV
     - 15.6 us
