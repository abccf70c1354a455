.. ----------------------------------------------------------------------------
.. cost_per_period.rst  trials on the CPU cost of a whole-filter clock period
.. ----------------------------------------------------------------------------

=====================================================
CPU cost of a whole-filter clock period
=====================================================

1. Failure
==========

The three long records of the sign-off configuration (response, fullscale and
mismatch, with ctrl co-simulated) cost about 8 to 10 s of CPU a clock period.
At the record lengths of the performance specification's benches (response
3 x 160 periods, fullscale 290, mismatch 8 x 140) that is about 1,890 periods,
or well over 250 CPU minutes before the short benches, against a whole-CI
budget of 300 CPU minutes.

2. Cause
========

Most timepoints lie in the 100 ns after each CLK edge, while the kit buffers,
level shifters and non-overlap stages switch (see the note on the
whole-filter clock period over its CPU budget). There the step is set by the
truncation-error estimate on the charges of the small switch and gate
capacitances, whose absolute floor chgtol (1e-14 C by default) is far below
the charge that matters at the sampling instants.

3. Trials
=========

Each trial changes one setting against the sign-off settings (method=gear
reltol=1e-4 itl4=100, xtrtol=7). All ran a scratch copy of the response deck
cut to 24 clock periods (93.75 us) at tt, schematic netlists, one ngspice
thread each; the times are wall seconds on an otherwise idle 8-core machine
with the stated number of runs at once, and wall time equals CPU time for a
single-threaded ngspice run.

.. list-table::
   :header-rows: 1

   * - Change
     - Runs at once
     - Time (s)
     - Result
   * - none (reference)
     - 2
     - 227
     - reference
   * - chgtol=1e-13 in [spice] options
     - 2
     - 120
     - taken, in the decks (below)
   * - chgtol=1e-13 in the deck's control block
     - 1
     - 102
     - same record as the line above, sample for sample
   * - xtrtol=12 instead of 7
     - 5
     - 180
     - not taken: less gain than chgtol, accuracy not compared
   * - KLU sparse solver
     - 5
     - 186
     - not taken: less gain than chgtol, accuracy not compared

The xtrtol=12 and KLU trials ran in a batch of five with the reference and a
chgtol=1e-14 run, which had not ended after about 200 s; their times are not
comparable one to one with the two-run lines.

With chgtol=1e-13 the differential output at phase 0.4 of each of the 24
clock periods differed from the reference by at most 1.2e-5 V at 0.19 V, 6e-5
of its value (0.0005 dB), and by less than 6e-8 V in the periods before the
tone reached the output; the output common mode moved by at most 0.33 mV.
The comparison was made by a scratch script on the two records; nothing
shorter than 24 periods or at another corner was compared.

4. Fix
======

The response, fullscale and mismatch decks set ``option chgtol=1e-13`` in
their control blocks. It is not set in the sign-off settings for every
bench: the supply bench, which holds ctrl as mapped standard cells, stopped
with "timestep too small" in the mapped logic when chgtol was raised there
(see the note on the whole-filter clock period over its CPU budget), and the
clkgen bench measures edge times. The cost a clock period of the signed-off
runs is given in the README.
