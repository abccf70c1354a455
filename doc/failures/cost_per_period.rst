.. ----------------------------------------------------------------------------
.. cost_per_period.rst  trials on the CPU cost of a whole-filter clock period
.. ----------------------------------------------------------------------------

=====================================================
CPU cost of a whole-filter clock period
=====================================================

1. Failure
==========

The three long records of the sign-off configuration (response, fullscale and
mismatch, with ctrl co-simulated) cost about 9.6 to 9.9 s of CPU a clock
period in the CI run at commit 4231956. At the record lengths of the
performance benches (response 3 x 160 periods, fullscale 290, mismatch
8 x 140) that came to about 375 CPU minutes for the whole CI run, against a
budget of 300.

2. Cause
========

Most timepoints lie in the 100 ns after each CLK edge, while the kit buffers,
level shifters and non-overlap stages switch (see the note on the
whole-filter clock period over its CPU budget). Every setting that lets the
step grow there brings the first failed Newton solve of a run sooner (see the
note on the whole filter stopping at one non-converged timepoint).

3. Trials
=========

Each trial changes one setting against the sign-off settings of the time
(method=gear reltol=1e-4 itl4=100, xtrtol=7, Sparse). The short trials ran a
scratch copy of the response deck cut to 24 clock periods (93.75 us) at tt,
extracted op-amp and CMFB, one ngspice thread each; wall time equals CPU
time for a single-threaded run, and the times are those of one batch, since
the same reference took 227 s with two runs at once and 185 s with four.

.. list-table::
   :header-rows: 1

   * - Change
     - Batch
     - Time (s)
     - Result
   * - none (reference)
     - two at once
     - 227
     - reference
   * - chgtol=1e-13
     - two at once
     - 120
     - not taken: ran the 24 periods, but the full records stopped (below)
   * - xtrtol=12 instead of 7
     - five at once, with a reference that had not ended after about 200 s
     - 180
     - not taken: not run on a full record, and the note on the stops found
       that a looser xtrtol brings a stop sooner
   * - none (reference)
     - four at once
     - 185
     - reference
   * - KLU in place of Sparse
     - four at once
     - 160
     - taken

With chgtol=1e-13 the 24-period record held 8,943 rows against 16,650 and
its differential output at phase 0.4 of each clock period lay within
1.2e-5 V of the reference. The full records did not run through: the
response deck at tt stopped at 164.08 us and mismatch sample 1 at tt at
191.42 us, both with "Timestep too small" and ngspice naming ibias_src,
the class of stop that the note on the stops describes. chgtol stays at its
default.

With KLU the 24-period record held 16,646 rows against 16,650 and its
differential output at phase 0.4 of each clock period lay within 0.1 uV of
the reference: the same timepoints, solved faster, about 13% less CPU in
that batch.

4. Fix
======

With KLU in the sign-off settings of the library, the supply bench's
macro deck ran through at tt, 27 C and 85 C (212 s and 206 s of CPU), but
its deck of ctrl alone, as mapped kit cells, had not ended after 13 minutes
of CPU on its 78 us record, where it took 86.5 s on Sparse in the run at tt
that followed. Why KLU slows that small deck was not looked into. So the sign-off settings stay on
Sparse, and the bench fixture that every deck of the whole filter includes
(response, fullscale, mismatch, wakeup, clkgen and the supply's macro deck)
sets ``.option klu``; the decks of ctrl alone do not include it.
The response record's lead-in was cut from 32 to 12 clock periods after its
window, read from period 12 on the recorded tt case, passed the fit check
with a spread of 9e-5 dB against a bound of 0.01 dB and agreed within
4e-5 dB with a window from period 128 (a scratch script; the bounds are
checked by tests/test_settling_fit.py). The
cost a clock period and the CPU of the whole CI run with both changes are
given in the README; the cost a clock period is still the limit, and a
2-core machine remains out of reach until it falls.
