.. ----------------------------------------------------------------------------
.. wakeup_differential_kick.rst  mismatch samples ring after wake-up
.. ----------------------------------------------------------------------------

=====================================================
Mismatch samples ring after wake-up
=====================================================

1. Failure
==========

The mismatch bench at tt was run through ``signoff sim`` with samples 1
and 2 on the circuit of commit 18613ae, once with the supply tone starting
at clock period 12 and once at period 20, to find how short its lead-in
could be. On both samples the differential output left VCM within one clock
period of the wake-up. It ramped from 3 mV to 100 mV (sample 1) and to
42 mV (sample 2), then rang through the ladder's modes, swinging to
-104 mV and +240 mV before it decayed. The nominal circuit of the same
commit, in the response bench, stays within 0.004 mV over the same period.
The ringing falls inside the supply tone's window, where the mode fit of the
mismatch post script has to carry it.

2. Cause
========

ctrl released the hold line at CLK edge 3 after PD falls and rst at edge 4.
Between the two edges each op-amp's stage 2 was free while the reset
switches still tied both its summing junctions and both its outputs to VCM.
With no feedback around it, each op-amp amplified its own mismatch offset
into the 1u/0.45u reset switches, and the outputs moved apart by the
switches' drop. When rst fell the ladder started from that differential
state, and its modes rang from it. In the nominal circuit the offsets are
zero, so nothing moved.

3. Fix
======

The hold line now falls together with rst at edge 4 (HOLD_EDGES equal to
RESET_EDGES in baritone_ctrl), so each op-amp leaves the hold directly into
its own feedback loop. The logic bench's three testbenches check the new
order: hold and rst fall on the same CLK rising edge, two periods after pda.

The wakeup bench, run through ``signoff sim`` at each corner on commit
6e6be5f with the change applied (extracted op-amp and CMFB), met every row:

.. list-table::
   :header-rows: 1

   * - Corner
     - wake_us
     - cm_rst_err_mv
     - out_min_v
     - out_max_v
     - ready_margin_us
   * - tt
     - 7.8
     - 2.1
     - 1.183
     - 1.772
     - 28.8
   * - ss_cold
     - 19.5
     - 28.8
     - 1.142
     - 1.761
     - 17.0
   * - ff_hot
     - 15.6
     - 13.6
     - 1.217
     - 1.781
     - 20.9

The one-period hold that ended at edge 3 had been chosen in the failure note
"Outputs fall towards ground when the bias starts" to leave the CMFB one
period of precharge under the op-amp's own loop. The cm_rst_err_mv figures
above, within 0.5 mV of that note's, show that the precharge does not need
it.

4. Status
=========

The mismatch bench at tt was run once more through ``signoff sim`` with
samples 1 and 2, on the circuit with the hold falling at edge 4 and with the
supply tone from clock period 12 (KLU, extracted op-amp and CMFB). Over the
first 12 clock periods the differential output stayed within 4.8 mV
(sample 1) and 8.0 mV (sample 2) of zero, chopper ripple and switching spikes
included, against the 100 mV and 42 mV ramps and the swings to -104 mV and
+240 mV above. Both samples met every row: offset 0.092 and 0.057 mV, PSRR
from VDD 74.7 and 80.1 dB, from ground 82.2 and 81.9 dB, with fit spreads
below 0.03% and 0.0004 dB. The other six samples were not run on this
circuit outside the CI run that the README names.
