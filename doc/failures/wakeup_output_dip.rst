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
pulled to VDD, so both halves of stage 2 are off. At pda the drivers follow
the stage-1 outputs within tens of nanoseconds, while CMC must fall about
1.1 V from VDD to VCMB through the CMFB's reset path, and VCMB is pulled
down only by the few microamperes of its replica branch. The drivers
therefore sink current from the outputs before the sources deliver theirs,
and the reset switches, fed from the 1 kOhm VCM source, cannot hold the
outputs. VCM itself sags with them.

3. Attempts
===========

Each attempt was simulated at ss_cold on a scratch copy of the wakeup deck
(schematic core, 70 us to 78 us, PD released at 65 us, pda at 70.3 us).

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

4. Status
=========

None of the three attempts reaches 0.5 V, and each needs the replica that
sets VCMB to run while the drivers are held off, which the op-amp as drawn
cannot do: its replica takes its input from the stage-1 common mode, which
the driver clamp pulls down. The circuit is left as it was before the
attempts, and row wake_out_low stays pending with the figures of section 1.
A repair belongs in the op-amp and its layout together: a VCMB replica fed
from the bias rather than from the stage-1 outputs, or a driver clamp that
leaves the stage-1 outputs free.
